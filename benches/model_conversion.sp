model_conversion: mixer core and TIA as one conversion stage, from the LNA's output node to the IF

* supplies and bias
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}
vpd pd_drive 0 0
rpd pd_drive pd 1k
vbias_pin vcc vcc_bias 0
xhold vcc_bias 0 vdig pd vdig_on pd_core hold mid standby_hold
xbias vcc_bias 0 vdig_on hold mid pd_core ib_lna ib_lo ib_mix ib_tia ptat_bias

* the LNA loads its bias output as in the receiver, its own output on its tank
rlna_in lna_in 0 50
xlna vcc 0 hold lna_in lna_out ib_lna lna

* LO from the bench balun, 0 dBm
.param alo=0.316 flo=8.6g
vlop lo_emf_p 0 dc 0 sin(0 {alo} {flo})
vlon lo_emf_n 0 dc 0 sin(0 {-alo} {flo})
rlop lo_emf_p lo_p 25
rlon lo_emf_n lo_n 25
xlo vcc 0 hold lo_p lo_n lob_p lob_n ib_lo lo_buffer

* RF into the mixer input from 50 ohm at vcc, the LNA output's DC level
* 5 mV EMF for 1119 RF periods (65.02 ns), then 20 mV. vsense reads the current into
* the mixer input and its wire load, which is the LNA's load in the model.
.param frf=17.21g tstep={1119/frf}
vrf rf_emf rf_mid dc {vdd} ac 1 sin({vdd} 5m {frf})
vrf_step rf_mid 0 dc 0 sin(0 15m {frf} {tstep})
rrf rf_emf rf_src 50 noisy=0
vsense rf_src rf 0

* mixer core, TIA and the wire loads of the receiver
xcore vcc 0 vdig_on hold rf lob_p lob_n emit quad_p quad_n ib_mix mixer_core
xle emit 0 coil l=0.25n
xtia vcc 0 hold quad_p quad_n if_p if_n ib_tia tia
xw_rf rf 0 cparasitic c=15f
xw_lob_p lob_p 0 cparasitic c=10f
xw_lob_n lob_n 0 cparasitic c=10f
xw_quad_p quad_p 0 cparasitic c=20f
xw_quad_n quad_n 0 cparasitic c=20f

* IF load, 10 kohm and 2 pF a side
xrload if_p if_n 0 rppd w=0.5u l=19u b=0
xcload_p if_p 0 cap_cmim w=36.5u l=36.5u
xcload_n if_n 0 cap_cmim w=36.5u l=36.5u

.options method=trap reltol=1e-3 gmin=1e-10 rshunt=1e10 noopiter keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save rf if_p if_n vsense#branch vbias_pin#branch

* conversion gain, input impedance and compression
* Steps and settling as in the chain testbench.
reset
optran 1 1 1 0.5n 4u 2u
tran 5p 125.1n 10n 5p
* a dead bias core would still convert a little, so nothing is written without it
meas tran icc_bias avg i(vbias_pin) from=15n to=125n
if icc_bias < 0.2m
  echo "error: bias cell draws $&icc_bias A, the stage is not biased"
  quit 1
end
let ifout = v(if_p) - v(if_n)
wrdata model_conversion_tran.txt v(rf) i(vsense) ifout
let tone_step = 1119 / 17.21e9
echo "tone_step $&tone_step" > model_conversion_windows.txt

* IF noise with the LO held off
* ngspice has no periodic noise analysis, so the clocked stage's IF noise is estimated
* from .noise at a frozen LO. The LO reaches the quad through the LO buffer's inputs and
* the polyphase network's capacitors, so the only state that DC at the pins can hold
* is the balanced one, with the four quad devices sharing the current.
save all
reset
optran 1 1 1 0.5n 4u 2u
noise v(if_p, if_n) vrf lin 1 10meg 10meg
let onoise = onoise_spectrum
echo "onoise_balanced = $&onoise"
setplot previous
let icc_bias = i(vbias_pin)
if icc_bias < 0.2m
  echo "error: noise: bias cell draws $&icc_bias A, the stage is not biased"
  quit 1
end
.endc
.end
