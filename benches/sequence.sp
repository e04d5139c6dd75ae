sequence testbench: every supply order, from vdig first to vdig lost under vcc
.include cells/rx_ichannel.spice

* The first run ramps vdig first while vcc stays at 0 V with pd low, then high. vcc then
* rises with pd high, the receiver is enabled, vcc falls over 1 us with vdig up, stays at
* 0 V for 14 us and comes back over 1 us with pd low, so the receiver starts by itself.
* The second run starts from the DC state with vcc up and vdig at 0 V, which can last as
* long as the node sleeps. vdig then rises with pd high, the receiver is enabled, vdig
* falls over 1 us while enabled, stays at 0 V for 11 us and comes back with pd low.
.param tramp=2u tedge=100p
* vcc0 and vccend are fractions of vdd
.param tvcc=8u tdown=16u vcc0=0 vccend=0 tfall=1u tback=31u
.param dig0=0 tdig1=1n tdig2=2u tdig3=30u tdig4=31u digoff={vdig} tdig5=32u tdig6=33u
.param tpd1=5u tpd2={5u+tedge} tpd3=12u tpd4={12u+tedge}

xdut vcc_bias vcc_lna vcc_lo vcc_mix vcc_tia 0 vdig pd rf_in lo_p lo_n if_p if_n rx_ichannel

* supplies, one sense source a pin
vsup sup 0 pwl(0 {vcc0*vdd} {tvcc} {vcc0*vdd} {tvcc+tramp} {vdd} {tdown} {vdd} {tdown+tfall} {vccend*vdd}
+ {tback} {vccend*vdd} {tback+tfall} {vdd})
vsense_bias sup vcc_bias 0
vsense_lna sup vcc_lna 0
vsense_lo sup vcc_lo 0
vsense_mix sup vcc_mix 0
vsense_tia sup vcc_tia 0
vdigsup digsup 0 pwl(0 {dig0} {tdig1} {dig0} {tdig2} {vdig} {tdig3} {vdig} {tdig4} {digoff}
+ {tdig5} {digoff} {tdig6} {vdig})
vsense_dig digsup vdig 0

* pd: high from tpd1 to tpd3
vpd pdsrc 0 pwl(0 0 {tpd1} 0 {tpd2} {vdig} {tpd3} {vdig} {tpd4} 0)
xrpd pdsrc pd 0 rppd w=1u l=3.6u b=0

* RF and LO off
xrrf rf_in 0 0 rsil w=1u l=7u b=0
xrlop lo_p 0 0 rsil w=1u l=3.5u b=0
xrlon lo_n 0 0 rsil w=1u l=3.5u b=0

* IF load
xrif if_p if_n 0 rppd w=1u l=37u b=0
xcifp if_p 0 cap_cmim w=36.5u l=36.5u
xcifn if_n 0 cap_cmim w=36.5u l=36.5u

* gmin of 10 pS: at 1 pS the solver stalled ('timestep too small') on npn13G2 devices
* carrying no current after vdig was lost, at fast and at ss with best-case passives.
.option method=gear reltol=1e-4 gmin=1e-11
.save i(vsense_dig) i(vsense_bias) i(vsense_lna) i(vsense_lo) i(vsense_mix) i(vsense_tia)
+ v(vcc_bias) v(xdut.xbias.eb)
* probes begin: netlist-save
.save v(if_n) v(if_p) v(pd) v(vcc_bias) v(vcc_lna) v(vcc_lo) v(vcc_mix) v(vcc_tia) v(vdig)
+ v(xdut.hold) v(xdut.ib_lna) v(xdut.ib_lo) v(xdut.ib_mix) v(xdut.ib_tia) v(xdut.lob_n)
+ v(xdut.lob_p) v(xdut.mid) v(xdut.pd_core) v(xdut.quad_n) v(xdut.quad_p) v(xdut.rf) v(xdut.vdig_on)
+ v(xdut.xbias.ca) v(xdut.xbias.eb) v(xdut.xbias.ed) v(xdut.xbias.na) v(xdut.xbias.nb)
+ v(xdut.xbias.no1) v(xdut.xbias.no2) v(xdut.xbias.no3) v(xdut.xbias.no4) v(xdut.xbias.ns)
+ v(xdut.xbias.pdb) v(xdut.xbias.pdd) v(xdut.xbias.pg) v(xdut.xbias.pk) v(xdut.xbias.pkl)
+ v(xdut.xbias.st) v(xdut.xbias.vb) v(xdut.xcore.vbias) v(xdut.xcore.xmix_bleed)
+ v(xdut.xcore.xmix_csink) v(xdut.xcore.xmix_egm) v(xdut.xcore.xmix_eref) v(xdut.xcore.xmix_esink)
+ v(xdut.xcore.xmix_pgate) v(xdut.xcore.xmix_rsw) v(xdut.xcore.xmix_rswg) v(xdut.xcore.xmix_x)
+ v(xdut.xcore.xmix_xrep) v(xdut.xhold.clear) v(xdut.xhold.clearb) v(xdut.xhold.clearn)
+ v(xdut.xhold.coren) v(xdut.xhold.d2) v(xdut.xhold.delayed) v(xdut.xhold.en) v(xdut.xhold.lost)
+ v(xdut.xhold.lostb) v(xdut.xhold.lostr) v(xdut.xhold.nand) v(xdut.xhold.pdb) v(xdut.xhold.ready)
+ v(xdut.xhold.request) v(xdut.xhold.requestb) v(xdut.xhold.rested) v(xdut.xhold.restedb)
+ v(xdut.xhold.restedq) v(xdut.xhold.swm) v(xdut.xlna.b2) v(xdut.xlna.c1) v(xdut.xlna.e1)
+ v(xdut.xlna.e4) v(xdut.xlna.ed) v(xdut.xlna.n0) v(xdut.xlna.n1) v(xdut.xlna.p1) v(xdut.xlna.p2)
+ v(xdut.xlo.c_n) v(xdut.xlo.c_p) v(xdut.xlo.cs1) v(xdut.xlo.cs2) v(xdut.xlo.ecs_n)
+ v(xdut.xlo.ecs_p) v(xdut.xlo.eref) v(xdut.xlo.es1) v(xdut.xlo.es2) v(xdut.xlo.pgate)
+ v(xdut.xlo.top) v(xdut.xlo.vlob) v(xdut.xtia.xamp.cascode) v(xdut.xtia.xamp.diode)
+ v(xdut.xtia.xamp.dsw) v(xdut.xtia.xamp.eerr_n) v(xdut.xtia.xamp.eerr_p) v(xdut.xtia.xamp.eib)
+ v(xdut.xtia.xamp.enref) v(xdut.xtia.xamp.error_n) v(xdut.xtia.xamp.error_p)
+ v(xdut.xtia.xamp.etail) v(xdut.xtia.xamp.gate) v(xdut.xtia.xamp.load) v(xdut.xtia.xamp.mirror)
+ v(xdut.xtia.xamp.tail) v(xdut.xtia.xamp.vref) v(xdut.xtia.xamp.vsw)
* probes end

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b)) / 2
let dvbe = 8.617e-5 * ($temp + 273.15) * log(8)

* vdig first
tran 0.5n 40u 0 1n uic

* vdig current with vcc at 0 V: pd low, pd high, and 13.6 us after vcc has fallen
meas tran idig_low avg i(vsense_dig) from=4.6u to=4.8u
meas tran idig_high avg i(vsense_dig) from=7.6u to=7.8u
meas tran idig_after avg i(vsense_dig) from=30.6u to=30.8u
let idig = mx(abs(idig_low), mx(abs(idig_high), abs(idig_after)))
let vdig_off_ua = idig * 1e6

* the receiver must really have been enabled between the two vcc edges, and again after vcc
* came back with pd low
meas tran eb_on avg v(xdut.xbias.eb) from=15.6u to=15.8u
meas tran eb_back avg v(xdut.xbias.eb) from=39.6u to=39.8u
let ratio_on = eb_on / dvbe
let ratio_back = eb_back / dvbe
echo "core_on_of_design = $&ratio_on"
echo "core_on_vcc_back_of_design = $&ratio_back"

* probes begin: hbt
let vce = 0 * time
let vce = mx(vce, abs(v(xdut.xbias.pg)-v(xdut.xbias.ed)))
let vce = mx(vce, abs(v(xdut.xbias.ca)))
let vce = mx(vce, abs(v(xdut.xbias.vb)-v(xdut.xbias.eb)))
let vce = mx(vce, abs(v(xdut.ib_lna)-v(xdut.xlna.ed)))
let vce = mx(vce, abs(v(xdut.xlna.c1)-v(xdut.xlna.e1)))
let vce = mx(vce, abs(v(xdut.rf)-v(xdut.xlna.c1)))
let vce = mx(vce, abs(v(xdut.xlna.p1)-v(xdut.xlna.e4)))
let vce = mx(vce, abs(v(xdut.xlna.p2)-v(xdut.xlna.p1)))
let vce = mx(vce, abs(v(xdut.xlna.n1)))
let vce = mx(vce, abs(v(xdut.xlo.c_p)-v(xdut.lob_p)))
let vce = mx(vce, abs(v(xdut.xlo.c_n)-v(xdut.lob_n)))
let vce = mx(vce, abs(v(xdut.lob_p)-v(xdut.xlo.ecs_p)))
let vce = mx(vce, abs(v(xdut.lob_n)-v(xdut.xlo.ecs_n)))
let vce = mx(vce, abs(v(xdut.ib_lo)-v(xdut.xlo.eref)))
let vce = mx(vce, abs(v(xdut.xlo.cs1)-v(xdut.xlo.es1)))
let vce = mx(vce, abs(v(xdut.xlo.pgate)-v(xdut.xlo.cs1)))
let vce = mx(vce, abs(v(xdut.xlo.vlob)-v(xdut.xlo.cs2)))
let vce = mx(vce, abs(v(xdut.xlo.cs2)-v(xdut.xlo.es2)))
let vce = mx(vce, abs(v(xdut.ib_mix)-v(xdut.xcore.xmix_eref)))
let vce = mx(vce, abs(v(xdut.xcore.xmix_x)-v(xdut.xcore.xmix_egm)))
let vce = mx(vce, abs(v(xdut.xcore.xmix_csink)-v(xdut.xcore.xmix_esink)))
let vce = mx(vce, abs(v(xdut.xcore.xmix_pgate)-v(xdut.xcore.xmix_csink)))
let vce = mx(vce, abs(v(xdut.quad_p)-v(xdut.xcore.xmix_x)))
let vce = mx(vce, abs(v(xdut.quad_p)-v(xdut.xcore.xmix_x)))
let vce = mx(vce, abs(v(xdut.quad_n)-v(xdut.xcore.xmix_x)))
let vce = mx(vce, abs(v(xdut.quad_n)-v(xdut.xcore.xmix_x)))
let vce = mx(vce, abs(v(xdut.xcore.vbias)-v(xdut.xcore.xmix_xrep)))
let vce = mx(vce, abs(v(vcc_mix)-v(xdut.xcore.vbias)))
let vce = mx(vce, abs(v(xdut.ib_tia)-v(xdut.xtia.xamp.eib)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.cascode)-v(xdut.xtia.xamp.enref)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.load)-v(xdut.xtia.xamp.cascode)))
let vce = mx(vce, abs(v(if_p)-v(xdut.xtia.xamp.tail)))
let vce = mx(vce, abs(v(if_n)-v(xdut.xtia.xamp.tail)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.tail)-v(xdut.xtia.xamp.etail)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.diode)-v(xdut.xtia.xamp.dsw)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.mirror)-v(xdut.xtia.xamp.error_p)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.gate)-v(xdut.xtia.xamp.error_n)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.error_p)-v(xdut.xtia.xamp.eerr_p)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.error_n)-v(xdut.xtia.xamp.eerr_n)))
* probes end
let vce_max = vecmax(vce)
* probes begin: mos
let vmos = 0 * time
let vmos = mx(vmos, abs(v(xdut.hold)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.mid)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.d2)-v(xdut.mid)))
let vmos = mx(vmos, abs(v(xdut.xhold.d2)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.hold)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(vdig)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)))
let vmos = mx(vmos, abs(v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.xhold.lostr)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.xhold.lostr)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)-v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)-v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.xhold.swm)-v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.xhold.swm)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)-v(xdut.xhold.lost)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)-v(xdut.xhold.swm)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)-v(xdut.xhold.swm)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)-v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(xdut.xhold.lost)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(pd)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(pd)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(pd)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)))
let vmos = mx(vmos, abs(v(pd)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.pdb)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.pdb)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.nand)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(xdut.xhold.nand)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)))
let vmos = mx(vmos, abs(v(xdut.xhold.nand)))
let vmos = mx(vmos, abs(v(xdut.xhold.nand)-v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.nand)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.xhold.requestb)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.xhold.restedq)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.xhold.requestb)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.xhold.coren)))
let vmos = mx(vmos, abs(v(xdut.pd_core)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.xhold.coren)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)))
let vmos = mx(vmos, abs(v(xdut.xhold.coren)))
let vmos = mx(vmos, abs(v(xdut.xhold.coren)-v(xdut.xhold.restedq)))
let vmos = mx(vmos, abs(v(xdut.xhold.coren)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)-v(xdut.xhold.clear)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)-v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)-v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)-v(xdut.xhold.restedb)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)-v(xdut.xhold.restedb)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.xhold.delayed)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.delayed)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.xhold.clearn)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.clearn)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearn)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearn)-v(xdut.xhold.delayed)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearn)))
let vmos = mx(vmos, abs(v(xdut.xhold.delayed)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)-v(xdut.xhold.clearb)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)-v(xdut.xhold.clearb)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.pd_core)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.pd_core)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.pd_core)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)-v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)-v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)-v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.ns)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.na)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.na)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)-v(xdut.xbias.na)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.na)))
let vmos = mx(vmos, abs(v(xdut.xbias.nb)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.nb)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.vb)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.xbias.vb)-v(xdut.xbias.nb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.nb)))
let vmos = mx(vmos, abs(v(xdut.xbias.no1)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.no1)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.ib_lna)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.ib_lna)-v(xdut.xbias.no1)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.no1)))
let vmos = mx(vmos, abs(v(xdut.xbias.no2)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.no2)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.ib_lo)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.ib_lo)-v(xdut.xbias.no2)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.no2)))
let vmos = mx(vmos, abs(v(xdut.xbias.no3)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.no3)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.ib_mix)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.ib_mix)-v(xdut.xbias.no3)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.no3)))
let vmos = mx(vmos, abs(v(xdut.xbias.no4)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.no4)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.ib_tia)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.ib_tia)-v(xdut.xbias.no4)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.no4)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)-v(xdut.xbias.st)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)-v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)))
let vmos = mx(vmos, abs(v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.vb)-v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.vb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)-v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.mid)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.mid)-v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xlna.p2)-v(vcc_lna)))
let vmos = mx(vmos, abs(v(xdut.xlna.b2)-v(xdut.xlna.p2)))
let vmos = mx(vmos, abs(v(xdut.xlna.b2)-v(vcc_lna)))
let vmos = mx(vmos, abs(v(xdut.xlna.p2)-v(vcc_lna)))
let vmos = mx(vmos, abs(v(xdut.xlna.n0)-v(xdut.xlna.p2)))
let vmos = mx(vmos, abs(v(xdut.xlna.n0)-v(xdut.xlna.b2)))
let vmos = mx(vmos, abs(v(xdut.xlna.p2)-v(xdut.xlna.b2)))
let vmos = mx(vmos, abs(v(xdut.xlo.pgate)-v(vcc_lo)))
let vmos = mx(vmos, abs(v(xdut.xlo.top)-v(xdut.xlo.pgate)))
let vmos = mx(vmos, abs(v(xdut.xlo.top)-v(vcc_lo)))
let vmos = mx(vmos, abs(v(xdut.xlo.pgate)-v(vcc_lo)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_pgate)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_bleed)-v(xdut.xcore.xmix_pgate)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_bleed)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_pgate)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.vbias)-v(xdut.xcore.xmix_pgate)))
let vmos = mx(vmos, abs(v(xdut.xcore.vbias)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_pgate)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_rsw)-v(xdut.xcore.xmix_rswg)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_rsw)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_rswg)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.load)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(if_p)-v(xdut.xtia.xamp.load)))
let vmos = mx(vmos, abs(v(if_p)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.load)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(if_n)-v(xdut.xtia.xamp.load)))
let vmos = mx(vmos, abs(v(if_n)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.load)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.vref)-v(xdut.xtia.xamp.load)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.vref)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.load)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.dsw)-v(xdut.xtia.xamp.vsw)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.dsw)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.vsw)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.mirror)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.gate)-v(xdut.xtia.xamp.mirror)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.gate)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.mirror)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.quad_p)-v(xdut.xtia.xamp.gate)))
let vmos = mx(vmos, abs(v(xdut.quad_p)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.gate)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.quad_n)-v(xdut.xtia.xamp.gate)))
let vmos = mx(vmos, abs(v(xdut.quad_n)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.gate)-v(vcc_tia)))
* probes end
let vmos_max = vecmax(vmos)
set first_figures = ( $&vdig_off_ua $&ratio_on $&vce_max $&vmos_max $&ratio_back )

* vcc first, then vdig lost while enabled
alterparam vcc0=1
alterparam vccend=1
alterparam tdig1=0.5u
alterparam tdig2=2.5u
alterparam tdig3=11u
alterparam tdig4=12u
alterparam digoff=0
alterparam tdig5=23u
alterparam tdig6=25u
alterparam tpd1=0.5u
alterparam tpd2=2.5u
alterparam tpd3=6u
alterparam tpd4=6.1u
reset
* Steps of at most 1 ns, as in the power testbench
tran 0.5n 32u 0 1n

* supply currents with vdig at 0 V: from the DC state, and 10.6 us after vdig reached 0 V
let ivcc = -(i(vsense_bias) + i(vsense_lna) + i(vsense_lo) + i(vsense_mix) + i(vsense_tia))
meas tran ivcc_dc avg ivcc from=0.1u to=0.4u
meas tran ivcc_lost avg ivcc from=22.6u to=22.9u
meas tran idig_dc avg i(vsense_dig) from=0.1u to=0.4u
meas tran idig_lost avg i(vsense_dig) from=22.6u to=22.9u
let vcc_vdig_off_ua = mx(abs(ivcc_dc), abs(ivcc_lost)) * 1e6
let vdig_pin_off_ua = mx(abs(idig_dc), abs(idig_lost)) * 1e6

* enabled after vdig came up with pd high, and again after it came back with pd low
meas tran eb_on1 avg v(xdut.xbias.eb) from=10.6u to=10.9u
meas tran eb_on2 avg v(xdut.xbias.eb) from=31.6u to=31.9u
let ratio_on1 = eb_on1 / dvbe
let ratio_on2 = eb_on2 / dvbe
echo "core_on_vdig_first_of_design = $first_figures[2]"
echo "core_on_vcc_first_of_design = $&ratio_on1"
echo "core_on_vdig_back_of_design = $&ratio_on2"

* probes begin: hbt
let vce = 0 * time
let vce = mx(vce, abs(v(xdut.xbias.pg)-v(xdut.xbias.ed)))
let vce = mx(vce, abs(v(xdut.xbias.ca)))
let vce = mx(vce, abs(v(xdut.xbias.vb)-v(xdut.xbias.eb)))
let vce = mx(vce, abs(v(xdut.ib_lna)-v(xdut.xlna.ed)))
let vce = mx(vce, abs(v(xdut.xlna.c1)-v(xdut.xlna.e1)))
let vce = mx(vce, abs(v(xdut.rf)-v(xdut.xlna.c1)))
let vce = mx(vce, abs(v(xdut.xlna.p1)-v(xdut.xlna.e4)))
let vce = mx(vce, abs(v(xdut.xlna.p2)-v(xdut.xlna.p1)))
let vce = mx(vce, abs(v(xdut.xlna.n1)))
let vce = mx(vce, abs(v(xdut.xlo.c_p)-v(xdut.lob_p)))
let vce = mx(vce, abs(v(xdut.xlo.c_n)-v(xdut.lob_n)))
let vce = mx(vce, abs(v(xdut.lob_p)-v(xdut.xlo.ecs_p)))
let vce = mx(vce, abs(v(xdut.lob_n)-v(xdut.xlo.ecs_n)))
let vce = mx(vce, abs(v(xdut.ib_lo)-v(xdut.xlo.eref)))
let vce = mx(vce, abs(v(xdut.xlo.cs1)-v(xdut.xlo.es1)))
let vce = mx(vce, abs(v(xdut.xlo.pgate)-v(xdut.xlo.cs1)))
let vce = mx(vce, abs(v(xdut.xlo.vlob)-v(xdut.xlo.cs2)))
let vce = mx(vce, abs(v(xdut.xlo.cs2)-v(xdut.xlo.es2)))
let vce = mx(vce, abs(v(xdut.ib_mix)-v(xdut.xcore.xmix_eref)))
let vce = mx(vce, abs(v(xdut.xcore.xmix_x)-v(xdut.xcore.xmix_egm)))
let vce = mx(vce, abs(v(xdut.xcore.xmix_csink)-v(xdut.xcore.xmix_esink)))
let vce = mx(vce, abs(v(xdut.xcore.xmix_pgate)-v(xdut.xcore.xmix_csink)))
let vce = mx(vce, abs(v(xdut.quad_p)-v(xdut.xcore.xmix_x)))
let vce = mx(vce, abs(v(xdut.quad_p)-v(xdut.xcore.xmix_x)))
let vce = mx(vce, abs(v(xdut.quad_n)-v(xdut.xcore.xmix_x)))
let vce = mx(vce, abs(v(xdut.quad_n)-v(xdut.xcore.xmix_x)))
let vce = mx(vce, abs(v(xdut.xcore.vbias)-v(xdut.xcore.xmix_xrep)))
let vce = mx(vce, abs(v(vcc_mix)-v(xdut.xcore.vbias)))
let vce = mx(vce, abs(v(xdut.ib_tia)-v(xdut.xtia.xamp.eib)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.cascode)-v(xdut.xtia.xamp.enref)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.load)-v(xdut.xtia.xamp.cascode)))
let vce = mx(vce, abs(v(if_p)-v(xdut.xtia.xamp.tail)))
let vce = mx(vce, abs(v(if_n)-v(xdut.xtia.xamp.tail)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.tail)-v(xdut.xtia.xamp.etail)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.diode)-v(xdut.xtia.xamp.dsw)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.mirror)-v(xdut.xtia.xamp.error_p)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.gate)-v(xdut.xtia.xamp.error_n)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.error_p)-v(xdut.xtia.xamp.eerr_p)))
let vce = mx(vce, abs(v(xdut.xtia.xamp.error_n)-v(xdut.xtia.xamp.eerr_n)))
* probes end
let vce_vcc_first = vecmax(vce)
* probes begin: mos
let vmos = 0 * time
let vmos = mx(vmos, abs(v(xdut.hold)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.mid)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.d2)-v(xdut.mid)))
let vmos = mx(vmos, abs(v(xdut.xhold.d2)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.hold)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(vdig)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)))
let vmos = mx(vmos, abs(v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.xhold.lostr)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.xhold.lostr)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostr)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)-v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)-v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.xhold.swm)-v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.xhold.swm)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)-v(xdut.xhold.lost)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)-v(xdut.xhold.swm)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)-v(xdut.xhold.swm)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)-v(xdut.xhold.lostb)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.lostb)-v(xdut.hold)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)-v(vdig)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.en)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(xdut.xhold.lost)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.lost)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(pd)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(pd)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(pd)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)))
let vmos = mx(vmos, abs(v(pd)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.pdb)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.pdb)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.nand)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)-v(xdut.xhold.nand)))
let vmos = mx(vmos, abs(v(xdut.xhold.pdb)))
let vmos = mx(vmos, abs(v(xdut.xhold.nand)))
let vmos = mx(vmos, abs(v(xdut.xhold.nand)-v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.nand)))
let vmos = mx(vmos, abs(v(xdut.xhold.ready)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.xhold.requestb)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.xhold.restedq)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.xhold.requestb)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.xhold.coren)))
let vmos = mx(vmos, abs(v(xdut.pd_core)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)-v(xdut.xhold.coren)))
let vmos = mx(vmos, abs(v(xdut.xhold.requestb)))
let vmos = mx(vmos, abs(v(xdut.xhold.coren)))
let vmos = mx(vmos, abs(v(xdut.xhold.coren)-v(xdut.xhold.restedq)))
let vmos = mx(vmos, abs(v(xdut.xhold.coren)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)-v(xdut.xhold.clear)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)-v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)-v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)))
let vmos = mx(vmos, abs(v(xdut.xhold.rested)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)-v(xdut.xhold.restedb)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)-v(xdut.xhold.restedb)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedq)))
let vmos = mx(vmos, abs(v(xdut.xhold.restedb)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.xhold.delayed)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.delayed)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.xhold.clearn)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)-v(xdut.xhold.clearn)))
let vmos = mx(vmos, abs(v(xdut.xhold.request)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearn)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearn)-v(xdut.xhold.delayed)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearn)))
let vmos = mx(vmos, abs(v(xdut.xhold.delayed)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)-v(xdut.xhold.clearb)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)-v(xdut.xhold.clearb)))
let vmos = mx(vmos, abs(v(xdut.xhold.clear)))
let vmos = mx(vmos, abs(v(xdut.xhold.clearb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.pd_core)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.pd_core)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.pd_core)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.pd_core)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)-v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pkl)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)-v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)-v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)-v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.ns)-v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdb)))
let vmos = mx(vmos, abs(v(xdut.xbias.na)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.na)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)-v(xdut.xbias.na)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.na)))
let vmos = mx(vmos, abs(v(xdut.xbias.nb)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.nb)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.vb)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.xbias.vb)-v(xdut.xbias.nb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.nb)))
let vmos = mx(vmos, abs(v(xdut.xbias.no1)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.no1)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.ib_lna)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.ib_lna)-v(xdut.xbias.no1)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.no1)))
let vmos = mx(vmos, abs(v(xdut.xbias.no2)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.no2)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.ib_lo)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.ib_lo)-v(xdut.xbias.no2)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.no2)))
let vmos = mx(vmos, abs(v(xdut.xbias.no3)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.no3)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.ib_mix)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.ib_mix)-v(xdut.xbias.no3)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.no3)))
let vmos = mx(vmos, abs(v(xdut.xbias.no4)-v(xdut.xbias.pg)))
let vmos = mx(vmos, abs(v(xdut.xbias.no4)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.xbias.pg)-v(vcc_bias)))
let vmos = mx(vmos, abs(v(xdut.ib_tia)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.ib_tia)-v(xdut.xbias.no4)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.xbias.no4)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.xbias.pk)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.pk)-v(xdut.vdig_on)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)-v(xdut.xbias.st)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)-v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.ed)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)))
let vmos = mx(vmos, abs(v(xdut.xbias.ns)))
let vmos = mx(vmos, abs(v(xdut.xbias.vb)-v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.vb)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)-v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)-v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.xbias.st)))
let vmos = mx(vmos, abs(v(xdut.xbias.pdd)))
let vmos = mx(vmos, abs(v(xdut.mid)))
let vmos = mx(vmos, abs(v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.mid)-v(xdut.xbias.ca)))
let vmos = mx(vmos, abs(v(xdut.xlna.p2)-v(vcc_lna)))
let vmos = mx(vmos, abs(v(xdut.xlna.b2)-v(xdut.xlna.p2)))
let vmos = mx(vmos, abs(v(xdut.xlna.b2)-v(vcc_lna)))
let vmos = mx(vmos, abs(v(xdut.xlna.p2)-v(vcc_lna)))
let vmos = mx(vmos, abs(v(xdut.xlna.n0)-v(xdut.xlna.p2)))
let vmos = mx(vmos, abs(v(xdut.xlna.n0)-v(xdut.xlna.b2)))
let vmos = mx(vmos, abs(v(xdut.xlna.p2)-v(xdut.xlna.b2)))
let vmos = mx(vmos, abs(v(xdut.xlo.pgate)-v(vcc_lo)))
let vmos = mx(vmos, abs(v(xdut.xlo.top)-v(xdut.xlo.pgate)))
let vmos = mx(vmos, abs(v(xdut.xlo.top)-v(vcc_lo)))
let vmos = mx(vmos, abs(v(xdut.xlo.pgate)-v(vcc_lo)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_pgate)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_bleed)-v(xdut.xcore.xmix_pgate)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_bleed)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_pgate)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.vbias)-v(xdut.xcore.xmix_pgate)))
let vmos = mx(vmos, abs(v(xdut.xcore.vbias)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_pgate)-v(vcc_mix)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_rsw)-v(xdut.xcore.xmix_rswg)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_rsw)))
let vmos = mx(vmos, abs(v(xdut.xcore.xmix_rswg)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.load)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(if_p)-v(xdut.xtia.xamp.load)))
let vmos = mx(vmos, abs(v(if_p)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.load)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(if_n)-v(xdut.xtia.xamp.load)))
let vmos = mx(vmos, abs(v(if_n)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.load)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.vref)-v(xdut.xtia.xamp.load)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.vref)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.load)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.dsw)-v(xdut.xtia.xamp.vsw)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.dsw)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.vsw)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.mirror)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.gate)-v(xdut.xtia.xamp.mirror)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.gate)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.mirror)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.quad_p)-v(xdut.xtia.xamp.gate)))
let vmos = mx(vmos, abs(v(xdut.quad_p)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.gate)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.quad_n)-v(xdut.xtia.xamp.gate)))
let vmos = mx(vmos, abs(v(xdut.quad_n)-v(vcc_tia)))
let vmos = mx(vmos, abs(v(xdut.xtia.xamp.gate)-v(vcc_tia)))
* probes end
let vmos_vcc_first = vecmax(vmos)

* worst of both runs
let vdig_off_ua = $first_figures[1]
let ratio_on = $first_figures[2]
let ratio_back = $first_figures[5]
let vce_vdig_first = $first_figures[3]
let vmos_vdig_first = $first_figures[4]
let vce_max = mx(vce_vdig_first, vce_vcc_first)
let vmos_max = mx(vmos_vdig_first, vmos_vcc_first)
echo "vce_vdig_first_v = $&vce_vdig_first"
echo "vce_vcc_first_v = $&vce_vcc_first"
echo "mos_vdig_first_v = $&vmos_vdig_first"
echo "mos_vcc_first_v = $&vmos_vcc_first"
let vcc_dc_ua = abs(ivcc_dc) * 1e6
let vcc_lost_ua = abs(ivcc_lost) * 1e6
echo "vcc_vdig_dc_ua = $&vcc_dc_ua"
echo "vcc_vdig_lost_ua = $&vcc_lost_ua"

* figures only where the receiver really came up in every enabled spell
if (ratio_on > 0.5) & (ratio_back > 0.5) & (ratio_on1 > 0.5) & (ratio_on2 > 0.5)
  echo "vdig_off_ua = $&vdig_off_ua"
  echo "vcc_vdig_off_ua = $&vcc_vdig_off_ua"
  echo "vdig_pin_off_ua = $&vdig_pin_off_ua"
  echo "vce_max_v = $&vce_max"
  echo "mos_v_max = $&vmos_max"
else
  echo "the receiver did not come up in every enabled spell: no figures"
end
.endc
.end
