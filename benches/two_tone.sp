two_tone: two RF tones through the I channel for the third-order product at the IF
.include cells/rx_ichannel.spice
.include benches/rx_nodeset.inc

* -40 dBm available a tone (6.32 mV peak EMF each), LO at 0 dBm
* tools/two_tone.py rewrites arf1, arf2, frf1 and frf2 for each run.
.param arf1=6.32m arf2=6.32m frf1=17.23g frf2=17.25g alo=0.316 flo=8.6g

* supplies
vbias_pin vcc_bias 0 {vdd}
vlna_pin vcc_lna 0 {vdd}
vlo_pin vcc_lo 0 {vdd}
vmix_pin vcc_mix 0 {vdd}
vtia_pin vcc_tia 0 {vdd}
vdig_pin vdig 0 {vdig}
vpd pd_drive 0 0
rpd pd_drive pd 1k

* antenna port, two generators in series, and bench balun
vrf1 rf_emf rf_mid dc 0 sin(0 {arf1} {frf1})
vrf2 rf_mid 0 dc 0 sin(0 {arf2} {frf2})
rrf rf_emf rf_in 50
vlop lo_emf_p 0 dc 0 sin(0 {alo} {flo})
vlon lo_emf_n 0 dc 0 sin(0 {-alo} {flo})
rlop lo_emf_p lo_p 25
rlon lo_emf_n lo_n 25

xdut vcc_bias vcc_lna vcc_lo vcc_mix vcc_tia 0 vdig pd rf_in lo_p lo_n if_p if_n rx_ichannel

* IF load, 10 kohm and 2 pF a side
xrload if_p if_n 0 rppd w=0.5u l=19u b=0
xcload_p if_p 0 cap_cmim w=36.5u l=36.5u
xcload_n if_n 0 cap_cmim w=36.5u l=36.5u

.options method=trap reltol=1e-3 gmin=1e-10 rshunt=1e10 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(if_p) v(if_n) i(vbias_pin)

* operating point as in the chain testbench
optran 1 1 1 0.5n 4u 2u
reset

* 15 ns of settling, then 100 ns
* Every RF tone, LO harmonic and IF product of the plan is a multiple of 10 MHz, so the
* 100 ns window holds whole periods of all of them.
tran 5p 115.1n 10n 5p
meas tran icc_bias avg i(vbias_pin) from=15n to=115n
if icc_bias > -0.2m
  echo "error: bias cell draws $&icc_bias A, the receiver is not biased"
  quit 1
end
let ifout = v(if_p) - v(if_n)
wrdata two_tone_if.txt ifout
.endc
.end
