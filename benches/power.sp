power testbench: standby from its DC state, enable, and supply-ramp start of rx_ichannel
.include cells/rx_ichannel.spice

* The first run starts from the DC operating point with pd high, which is the state after
* a standby of any length, and pd falls at tfall. The second ramps both supplies from 0 V
* with pd low, enters standby at trise and enables again at tfall.
.param tramp=2u tedge=100p
.param vstart={vdd} vdigstart={vdig} pdstart={vdig} trise=0.1u tfall=0.2u

xdut vcc_bias vcc_lna vcc_lo vcc_mix vcc_tia 0 vdig pd rf_in lo_p lo_n if_p if_n rx_ichannel

* supplies, one sense source a pin
vsup sup 0 pwl(0 {vstart} {tramp} {vdd})
vsense_bias sup vcc_bias 0
vsense_lna sup vcc_lna 0
vsense_lo sup vcc_lo 0
vsense_mix sup vcc_mix 0
vsense_tia sup vcc_tia 0
vdigsup digsup 0 pwl(0 {vdigstart} {tramp} {vdig})
vsense_dig digsup vdig 0

* pd: standby from trise, enable at tfall
vpd pdsrc 0 pwl(0 {pdstart} {trise} {pdstart} {trise+tedge} {vdig} {tfall} {vdig} {tfall+tedge} 0)
xrpd pdsrc pd 0 rppd w=1u l=3.6u b=0

* RF and LO off
xrrf rf_in 0 0 rsil w=1u l=7u b=0
xrlop lo_p 0 0 rsil w=1u l=3.5u b=0
xrlon lo_n 0 0 rsil w=1u l=3.5u b=0

* IF load
xrif if_p if_n 0 rppd w=1u l=37u b=0
xcifp if_p 0 cap_cmim w=36.5u l=36.5u
xcifn if_n 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.save i(vsense_bias) i(vsense_lna) i(vsense_lo) i(vsense_mix) i(vsense_tia) i(vsense_dig)
+ v(pd) v(vdig) v(xdut.xbias.eb) v(xdut.xcore.xmix_x) v(xdut.emit)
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

* enable from the DC standby state
* The record ends 8 us after pd falls, more than seven time constants of the hold (about
* 1.1 us at slow), the slowest node after enable.
let tfall = 0.2u
* Steps of at most 1 ns: with 5 ns the npn13G2 self-heating node stalled the solver
* ('timestep too small') in the bias cell's xqcd as the standby logic switched.
tran 0.5n 8.2u 0 1n
let isum = i(vsense_bias) + i(vsense_lna) + i(vsense_lo) + i(vsense_mix) + i(vsense_tia) + i(vsense_dig)
meas tran istandby_dc avg isum from=0 to=0.15u
meas tran eb_pd avg v(xdut.xbias.eb) from=8u to=8.2u
let gm_vce_t = v(xdut.xcore.xmix_x) - v(xdut.emit)
meas tran gm_vce avg gm_vce_t from=8u to=8.2u
let tlast = 0
foreach pin bias lna lo mix tia
  meas tran ifinal avg i(vsense_$pin) from=8u to=8.2u
  let outside = abs(i(vsense_$pin) - ifinal) gt 0.02 * abs(ifinal)
  let tbad = vecmax(time * outside * (time ge tfall))
  if tbad > tlast
    let tlast = tbad
  end
end
let settle_dc = (tlast - tfall) * 1e6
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
let vce_dc = vecmax(vce)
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
let vmos_dc = vecmax(vmos)
set dc_figures = ( $&istandby_dc $&eb_pd $&gm_vce $&settle_dc $&vce_dc $&vmos_dc )

* supply ramp from 0 V, standby, enable
* Final values are taken 8 us after pd falls, as in the first run. The ramp start is
* read just before pd rises.
alterparam vstart=0
alterparam vdigstart=0
alterparam pdstart=0
alterparam trise=6u
alterparam tfall=12.5u
reset
tran 0.5n 20.7u 0 1n uic
let trise = 6u
let tfall = 12.5u
let standby = time ge trise
let ramp = time lt trise
meas tran eb_ramp avg v(xdut.xbias.eb) from=5.8u to=6u
* power-on standby: the core reaches half its current this long after the ramp starts
let eb_half = dvbe / 2
meas tran bias_on when v(xdut.xbias.eb)=eb_half rise=1
let isum = i(vsense_bias) + i(vsense_lna) + i(vsense_lo) + i(vsense_mix) + i(vsense_tia) + i(vsense_dig)
meas tran istandby_ramp avg isum from=12.3u to=12.5u
let tlast = 0
foreach pin bias lna lo mix tia
  meas tran ifinal avg i(vsense_$pin) from=20.5u to=20.7u
  let outside = abs(i(vsense_$pin) - ifinal) gt 0.02 * abs(ifinal)
  let tbad = vecmax(time * outside * (time ge tfall))
  if tbad > tlast
    let tlast = tbad
  end
end
let settle_ramp = (tlast - tfall) * 1e6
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
let vce_ramp = vecmax(vce * ramp)
let vce_after_ramp = vecmax(vce * standby)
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
let vmos_ramp = vecmax(vmos * ramp)
let vmos_after_ramp = vecmax(vmos * standby)

* worst of both runs
let istandby_dc = $dc_figures[1]
let eb_pd = $dc_figures[2]
let gm_vce = $dc_figures[3]
let settle_dc = $dc_figures[4]
let vce_dc = $dc_figures[5]
let vmos_dc = $dc_figures[6]
let standby_ua = mx(istandby_dc, istandby_ramp) * 1e6
let vce_max = mx(vce_dc, vce_after_ramp)
let vmos_max = mx(vmos_dc, vmos_after_ramp)
let standby_dc_ua = istandby_dc * 1e6
let standby_ramp_ua = istandby_ramp * 1e6
echo "standby_dc_ua = $&standby_dc_ua"
echo "standby_ramp_ua = $&standby_ramp_ua"
echo "vce_dc_start_v = $&vce_dc"
echo "vce_after_ramp_v = $&vce_after_ramp"
echo "standby_ua = $&standby_ua"
echo "vce_max_v = $&vce_max"
echo "mos_v_max = $&vmos_max"
echo "vce_ramp_v = $&vce_ramp"
echo "mos_ramp_v = $&vmos_ramp"
echo "gm_vce_v = $&gm_vce"
let ratio_ramp = eb_ramp / dvbe
let ratio_pd = eb_pd / dvbe
echo "core_ramp_of_design = $&ratio_ramp"
let bias_on_us = bias_on * 1e6
echo "bias_on_after_ramp_start_us = $&bias_on_us"
echo "core_pd_of_design = $&ratio_pd"

* A dead core settles instantly and gives a ratio of one, so neither figure is printed
* unless both starts reach half of VT ln 8 across the core resistor.
if (ratio_ramp > 0.5) & (ratio_pd > 0.5)
  let startup_ratio = eb_ramp / eb_pd
  let settle_us = mx(settle_dc, settle_ramp)
  echo "settle_dc_us = $&settle_dc"
  echo "settle_ramp_us = $&settle_ramp"
  echo "startup_ratio = $&startup_ratio"
  echo "settle_us = $&settle_us"
else
  echo "dead core: no startup_ratio and no settle_us"
end
.endc
.end
