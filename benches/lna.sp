lna: noise figure and input match of the LNA loaded by the mixer core
.include cells/rx_ichannel.spice
.include benches/rx_nodeset.inc

* supplies, one source a pin
vbias_pin vcc_bias 0 {vdd}
vlna_pin vcc_lna 0 {vdd}
vlo_pin vcc_lo 0 {vdd}
vmix_pin vcc_mix 0 {vdd}
vtia_pin vcc_tia 0 {vdd}
vdig_pin vdig 0 {vdig}

* pd held low by the logic
vpd pd_drive 0 0
rpd pd_drive pd 1k

* LO off, bench balun
rlop lo_p 0 25
rlon lo_n 0 25

* antenna port
* The source resistor is kept noiseless so that NF is taken against a 290 K source at every
* temperature, not against the hot or cold bench resistor.
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50 noisy=0

xdut vcc_bias vcc_lna vcc_lo vcc_mix vcc_tia 0 vdig pd rf_in lo_p lo_n if_p if_n rx_ichannel

* IF load, 10 kohm and 2 pF a side
xrload if_p if_n 0 rppd w=0.5u l=19u b=0
xcload_p if_p 0 cap_cmim w=36.5u l=36.5u
xcload_n if_n 0 cap_cmim w=36.5u l=36.5u

.options method=gear reltol=1e-4 gmin=1e-10 rshunt=1e10 noopiter keepopinfo

.control
set num_threads=1
save v(rf_in) v(xdut.rf) i(vlna_pin)

* operating point
* Newton starts from the receiver's guess. Where it and the stepping fail, a 2 us
* supply ramp lands on the biased state. After such a ramp ngspice-45 leaves every
* source at 0 V for the next analysis, so each analysis starts from a reset and every
* operating point is checked. A ramp can also end on the right node voltages with
* every npn13G2's gpi and gmu many times too large for its base current (seen in the
* TIA testbench, where 1 ns and 2 ns ramp steps gave node voltages within 16 uV and
* gpi 88 times apart), so each analysis checks Q1's gpi against ib/VT on its own
* operating point and repeats with the next ramp step when it is off.

* ramp steps, in the order tried by both analyses below
set ramp_steps = ( 2n 1n 0.5n 4n 0.25n )

* input match and gain, 10 MHz steps from a 1 V source EMF
set ok = 0
foreach step $ramp_steps
  if $ok = 0
    reset
    optran 1 1 1 $step 4u 2u
    ac lin 21 17.1g 17.3g
    let ratio = @q.xdut.xlna.xq1.qnpn13g2[gpi] * 8.617e-5 * ($temp + 273.15) / @q.xdut.xlna.xq1.qnpn13g2[ib]
    if ratio > 0.5 and ratio < 4
      set ok = 1
      set ac_plot = $curplot
      setplot previous
      set ac_op = $curplot
    else
      echo "note: ac: Q1 gpi at $&ratio times ib/VT after the $step ramp, repeated"
    end
  end
end
if $ok = 0
  echo "error: ac: no operating point with Q1's gpi within 0.5 to 4 times ib/VT"
  quit 1
end
setplot $ac_plot
let s11 = db(2*v(rf_in) - 1)
let gain = db(v(xdut.rf)/0.5)
let s11_worst = vecmax(s11)
let gain_at = gain[11]
let fgain = real(frequency[11])
if abs(fgain - 17.21e9) > 1e6
  echo "error: gain point at $&fgain Hz, no figure"
  quit 1
end

set s11_text = "$&s11_worst"
set gain_text = "$&gain_at"

* noise figure at 17.2 GHz, the middle point
* .noise needs its vectors saved, so the save list above is widened first.
save all
set ok = 0
foreach step $ramp_steps
  if $ok = 0
    reset
    optran 1 1 1 $step 4u 2u
    noise v(xdut.rf) vrf lin 3 17.19g 17.21g
    let ratio = @q.xdut.xlna.xq1.qnpn13g2[gpi] * 8.617e-5 * ($temp + 273.15) / @q.xdut.xlna.xq1.qnpn13g2[ib]
    if ratio > 0.5 and ratio < 4
      set ok = 1
      setplot previous
      set noise_plot = $curplot
      setplot previous
      set noise_op = $curplot
    else
      echo "note: noise: Q1 gpi at $&ratio times ib/VT after the $step ramp, repeated"
    end
  end
end
if $ok = 0
  echo "error: noise: no operating point with Q1's gpi within 0.5 to 4 times ib/VT"
  quit 1
end

setplot $noise_plot
let nf = 10*log10(1 + inoise_spectrum[1]^2/(4*1.380649e-23*290*50))
let fnoise = frequency[1]
if abs(fnoise - 17.2e9) > 1e6
  echo "error: noise point at $&fnoise Hz, no figure"
  quit 1
end
set nf_text = "$&nf"

* LNA bias on the operating point of both analyses
foreach point $ac_op $noise_op
  setplot $point
  let ilna = -i(vlna_pin)
  if ilna < 1.5e-3 or ilna > 6e-3
    echo "error: LNA supply current $&ilna A at $point is off its bias, no figures"
    quit 1
  end
end

echo "s11_max_db = $s11_text"
echo "gain_db = $gain_text"
echo "nf_db = $nf_text"
.endc
.end
