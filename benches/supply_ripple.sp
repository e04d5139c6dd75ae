supply_ripple: vcc ripple into the enabled I channel, five vcc pins tied
.include cells/rx_ichannel.spice
.include benches/rx_nodeset.inc

* lo_check = 1 adds a record with the LO on at 0 dBm, which is 0.316 V peak a pin
* from 25 ohm
.param lo_check=0 fripple=20meg aripple=10m alo=0 flo=8.6g
.csparam lo_on={lo_check}

* supply behind 1 ohm, one sense source a pin
vsupply supply_emf 0 dc {vdd} sin({vdd} {aripple} {fripple})
xrsupply supply_emf vcc 0 rsil w=20u l=1.6u b=0
vbias_pin vcc vcc_bias 0
vlna_pin vcc vcc_lna 0
vlo_pin vcc vcc_lo 0
vmix_pin vcc vcc_mix 0
vtia_pin vcc vcc_tia 0
vdig_pin vdig 0 {vdig}

* pd held low
xrpd pd 0 0 rppd w=1u l=3.6u b=0

* antenna port with no signal, LO from 25 ohm a pin, both off chip
xrrf rf_in 0 0 rsil w=1u l=6u b=0
vlop lo_emf_p 0 dc 0 sin(0 {alo} {flo})
vlon lo_emf_n 0 dc 0 sin(0 {-alo} {flo})
xrlop lo_emf_p lo_p 0 rsil w=2u l=6u b=0
xrlon lo_emf_n lo_n 0 rsil w=2u l=6u b=0

xdut vcc_bias vcc_lna vcc_lo vcc_mix vcc_tia 0 vdig pd rf_in lo_p lo_n if_p if_n rx_ichannel

* IF load, 10 kohm and 2 pF a side
xrload if_p if_n 0 rppd w=0.5u l=19u b=0
xcload_p if_p 0 cap_cmim w=36.5u l=36.5u
xcload_n if_n 0 cap_cmim w=36.5u l=36.5u

.options method=gear reltol=1e-4 gmin=1e-10 rshunt=1e10 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9 noinit

* what the transfers need
* Each ib line ends in a diode whose emitter returns to ground through an rppd, and
* the PTAT core's current flows in xrb, so each of these currents is read as the drop
* across its resistor.
set currents = ( i(vbias_pin) i(vlna_pin) i(vlo_pin) i(vmix_pin) i(vtia_pin) )
set emitters = ( v(xdut.xlna.ed) v(xdut.xlo.eref) v(xdut.xcore.xmix_eref) v(xdut.xtia.xamp.eib) v(xdut.xbias.eb) )
save v(vcc) v(if_p) v(if_n) v(xdut.hold) $currents $emitters v(xdut.xbias.st)
save v(xdut.xcore.lo0) v(xdut.xcore.lo90) v(xdut.xcore.lo180) v(xdut.xcore.lo270)

* frozen transfers, one ripple tone a record with the LO off
* ngspice's ac analysis drops the self-heating of every npn13G2 from its small-signal
* model, which moves the bias and supply currents' transfers by up to 8 dB at 1 MHz,
* so each tone is a transient (doc/notes, 'ac analysis and self-heating'). A record
* is three periods at 100 steps a period: one to settle, two for the fit. Records of
* eight periods moved no transfer by more than 0.1 dB at tt.
* Each operating point is found afresh, by Newton from the receiver's guess or else
* by a 2 us supply ramp. ngspice-45 leaves every source at 0 V for the analysis after
* such a ramp, hence a reset before each record.
set tones = ( 10k 20k 50k 100k 200k 500k 1meg 2meg 5meg 10meg 20meg )
echo "" > tones.txt
let index = 0
foreach tone $tones
  alterparam fripple = $tone
  reset
  optran 1 1 1 0.5n 4u 2u
  option method=gear reltol=1e-4
  let index = index + 1
  let period = 1 / $tone
  let step = period / 100
  let stop = 3 * period
  tran $&step $&stop 0 $&step

  * bias check at the start of the record
  * A dead core leaves the IF near the hold through the TIA's standby holds, so the
  * core drop, the start-up node and every pin's current are checked.
  let vt = 8.617e-5 * ($temp + 273.15)
  let core = v(xdut.xbias.eb)[0] / (vt * log(8))
  let startup = v(xdut.xbias.st)[0]
  let icc = vector(5)
  let icc[0] = i(vbias_pin)[0]
  let icc[1] = i(vlna_pin)[0]
  let icc[2] = i(vlo_pin)[0]
  let icc[3] = i(vmix_pin)[0]
  let icc[4] = i(vtia_pin)[0]
  let icc_min = vecmin(icc)
  if core < 0.95 or core > 1.15 or startup > 0.3 or icc_min < 0.2e-3
    echo "error: at $tone Hz the receiver is not biased (core at $&core of VT ln 8, start-up at $&startup V, least pin current $&icc_min A), no figures"
    quit 1
  end
  wrdata tran{$&index}.txt v(vcc) v(if_p) v(if_n) v(xdut.hold) $currents $emitters
  echo "$&index $tone" >> tones.txt
end
let pins = v(vcc)[0]
let icc_total = mean(icc) * 5
echo "operating point: pins at $&pins V drawing $&icc_total A, least pin current $&icc_min A"

* LO on, 20 MHz tone
* The chain's trapezoidal steps of at most 5 ps over 150 ns: 50 ns for the LO to
* settle, then the same two periods as the LO-off record at 20 MHz.
if lo_on > 0
  alterparam fripple = 20meg
  alterparam alo = 0.316
  reset
  optran 1 1 1 0.5n 4u 2u
  option method=trap reltol=1e-3
  tran 5p 150n 0 5p
  let icc_bias = mean(i(vbias_pin))
  if icc_bias < 0.2e-3
    echo "error: the bias pin draws $&icc_bias A with the LO on, the receiver is not biased"
    quit 1
  end
  wrdata tran_lo.txt v(vcc) v(if_p) v(if_n) v(xdut.hold) $currents $emitters
  let lo0 = (vecmax(v(xdut.xcore.lo0)) - vecmin(v(xdut.xcore.lo0))) / 2
  let lo90 = (vecmax(v(xdut.xcore.lo90)) - vecmin(v(xdut.xcore.lo90))) / 2
  let lo180 = (vecmax(v(xdut.xcore.lo180)) - vecmin(v(xdut.xcore.lo180))) / 2
  let lo270 = (vecmax(v(xdut.xcore.lo270)) - vecmin(v(xdut.xcore.lo270))) / 2
  compose loamps values $&lo0 $&lo90 $&lo180 $&lo270
  let lomin = vecmin(loamps)
  echo "lo_amp_min_v = $&lomin"
end
.endc
.end
