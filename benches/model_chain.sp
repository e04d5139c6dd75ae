model_chain: the chain's wanted tone alone, for the model's comparison
.include cells/rx_ichannel.spice
.include benches/rx_nodeset.inc

* -50 dBm available at 17.21 GHz, LO at 0 dBm, as in the chain testbench
.param arf=2m frf=17.21g alo=0.316 flo=8.6g

* supplies
vbias_pin vcc_bias 0 {vdd}
vlna_pin vcc_lna 0 {vdd}
vlo_pin vcc_lo 0 {vdd}
vmix_pin vcc_mix 0 {vdd}
vtia_pin vcc_tia 0 {vdd}
vdig_pin vdig 0 {vdig}
vpd pd_drive 0 0
rpd pd_drive pd 1k

* antenna port and bench balun
vrf rf_emf 0 dc 0 sin(0 {arf} {frf})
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

.options method=trap reltol=1e-3 gmin=1e-10 rshunt=1e10 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(if_p) v(if_n) v(xdut.rf) i(vbias_pin)

* operating point and transient as in the chain testbench
* 15 ns of settling, then half an IF period for the fit.
reset
optran 1 1 0 0.5n 4u 2u
tran 5p 65.1n 10n 5p
meas tran icc_bias avg i(vbias_pin) from=15n to=65n
if icc_bias > -0.2m
  echo "error: bias cell draws $&icc_bias A, the receiver is not biased"
  quit 1
end
let ifout = v(if_p) - v(if_n)
wrdata model_chain_tran.txt v(xdut.rf) ifout
.endc
.end
