pulse testbench: short standby pulses on pd, from the DC standby state of rx_ichannel
.include cells/rx_ichannel.spice

* The receiver starts from the DC operating point with pd high and is enabled at 0.2 us.
* Each pin's final current is its mean over the last microsecond of the 8 us that follow,
* as in the power testbench. pd then rises for 50 ns, 200 ns and 1 us, each pulse 4 us after
* the last edge, and the supply currents must settle again after every pulse.
.param tedge=100p
xdut vcc_bias vcc_lna vcc_lo vcc_mix vcc_tia 0 vdig pd rf_in lo_p lo_n if_p if_n rx_ichannel

* supplies, one sense source a pin
vsup sup 0 {vdd}
vsense_bias sup vcc_bias 0
vsense_lna sup vcc_lna 0
vsense_lo sup vcc_lo 0
vsense_mix sup vcc_mix 0
vsense_tia sup vcc_tia 0
vdigsup digsup 0 {vdig}
vsense_dig digsup vdig 0

* pd: high until 0.2 us, then pulses of 50 ns, 200 ns and 1 us, 4 us apart
vpd pdsrc 0 pwl(0 {vdig} 0.2u {vdig} {0.2u+tedge} 0
+ 8.2u 0 {8.2u+tedge} {vdig} 8.25u {vdig} {8.25u+tedge} 0
+ 12.25u 0 {12.25u+tedge} {vdig} 12.45u {vdig} {12.45u+tedge} 0
+ 16.45u 0 {16.45u+tedge} {vdig} 17.45u {vdig} {17.45u+tedge} 0)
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
.save v(xdut.pd_core) i(vsense_bias) i(vsense_lna) i(vsense_lo) i(vsense_mix) i(vsense_tia) i(vsense_dig)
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
* Steps of at most 1 ns, as in the power testbench
tran 0.5n 21.45u 0 1n

* biased before the pulses and after the last one
meas tran eb_before avg v(xdut.xbias.eb) from=8u to=8.2u
meas tran eb_after avg v(xdut.xbias.eb) from=21.25u to=21.45u
let ratio_before = eb_before / dvbe
let ratio_after = eb_after / dvbe
echo "core_before_of_design = $&ratio_before"
echo "core_after_of_design = $&ratio_after"

* settling after each pulse: the time from pd falling until every supply pin's current,
* vdig's included, stays within 2% of its final value. A pin still outside at the end of
* the 4 us window gives the whole window.
foreach pin bias lna lo mix tia dig
  meas tran ifinal_$pin avg i(vsense_$pin) from=7.2u to=8.2u
end
set settle_figures = ( )
foreach tend 8.25e-6 12.45e-6 17.45e-6
  let tend = $tend
  let window = (time ge tend) * (time le tend + 4u)
  let tlast = tend
  foreach pin bias lna lo mix tia dig
    let ifinal = ifinal_$pin
    let outside = abs(i(vsense_$pin) - ifinal) gt 0.02 * abs(ifinal)
    let tbad = vecmax(time * outside * window)
    if tbad > tlast
      let tlast = tbad
    end
  end
  let settle = (tlast - tend) * 1e6
  set settle_figures = ( $settle_figures $&settle )
end
let settle_50n = $settle_figures[1]
let settle_200n = $settle_figures[2]
let settle_1u = $settle_figures[3]
let settle_us = mx(settle_50n, mx(settle_200n, settle_1u))

* largest npn13G2 VCE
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

* largest sg13_lv terminal pair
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

if (ratio_before > 0.5) & (ratio_after > 0.5)
  echo "settle_50n_us = $&settle_50n"
  echo "settle_200n_us = $&settle_200n"
  echo "settle_1u_us = $&settle_1u"
  echo "settle_us = $&settle_us"
  echo "vce_max_v = $&vce_max"
  echo "mos_v_max = $&vmos_max"
else
  echo "the receiver was not biased before and after the pulses: no figures"
end
.endc
.end
