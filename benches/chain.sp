chain: 17.21 GHz and 8.61 GHz through the I channel to a 10 MHz IF
.include cells/rx_ichannel.spice
.include benches/rx_nodeset.inc

* -50 dBm available is 2 mV peak EMF; 0 dBm LO is 0.316 V peak per pin from 25 ohm
.param arf=2m frf=17.21g alo=0.316 flo=8.6g

* supplies, one sense source a pin
vbias_pin vcc_bias 0 {vdd}
vlna_pin vcc_lna 0 {vdd}
vlo_pin vcc_lo 0 {vdd}
vmix_pin vcc_mix 0 {vdd}
vtia_pin vcc_tia 0 {vdd}
vdig_pin vdig 0 {vdig}

* pd held low by the logic
vpd pd_drive 0 0
rpd pd_drive pd 1k

* antenna port and bench balun, off chip
* One generator, two tones in turn: the image tone at LO plus 10 MHz for 990 of its
* periods (114.98 ns), then the wanted tone. vimg_stop is vimg delayed by a whole
* number of periods and inverted, so the image tone ends exactly at tswitch with no
* DC step, and the wanted tone starts there from zero.
.param fimg=8.61g tswitch={990/fimg}
vimg rf_emf rf_a dc 0 sin(0 {arf} {fimg})
vimg_stop rf_a rf_b dc 0 sin(0 {-arf} {fimg} {tswitch})
vrf rf_b 0 dc 0 sin(0 {arf} {frf} {tswitch})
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

* small gmin and node shunts for the operating point
* KLU in place of Sparse: the same figures in about three quarters of the CPU time
* (CPU time, solver). Not in a .noise deck, where KLU is known to fail.
* Transient: trapezoidal steps of at most 5 ps (11 a period at 17.21 GHz). Against
* Gear steps of 2 ps and 30 ns of settling this moved conversion gain and the
* rejection of mismatch samples by 0.16 dB or less at tt and slow (CPU time, chain
* settings). Trapezoidal runs from 2 to 8 ps suggest that Gear's damping at 17 GHz had
* cost about 0.1 to 0.5 dB of those figures at 2 ps.
* One transient carries both tones (CPU time, chain settings): the image tone settles
* for 15 ns and its IF is read over one whole IF period ending at tswitch; the
* wanted tone settles for 10 ns and its IF is fitted over half an IF period
* (benches/ifdft.py). One operating point and 175 ns instead of two of each and 230 ns.
.options method=trap reltol=1e-3 gmin=1e-10 rshunt=1e10 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

save v(vcc_bias) v(vdig) v(if_p) v(if_n) i(vbias_pin) i(vlna_pin) i(vlo_pin) i(vmix_pin) i(vtia_pin) i(vdig_pin)
save v(xdut.xcore.lo0) v(xdut.xcore.lo90) v(xdut.xcore.lo180) v(xdut.xcore.lo270)
* probes begin: control-save
save v(if_n) v(if_p) v(pd) v(vcc_bias) v(vcc_lna) v(vcc_lo) v(vcc_mix) v(vcc_tia) v(vdig)
save v(xdut.hold) v(xdut.ib_lna) v(xdut.ib_lo) v(xdut.ib_mix) v(xdut.ib_tia) v(xdut.lob_n)
save v(xdut.lob_p) v(xdut.mid) v(xdut.pd_core) v(xdut.quad_n) v(xdut.quad_p) v(xdut.rf)
save v(xdut.vdig_on) v(xdut.xbias.ca) v(xdut.xbias.eb) v(xdut.xbias.ed) v(xdut.xbias.na)
save v(xdut.xbias.nb) v(xdut.xbias.no1) v(xdut.xbias.no2) v(xdut.xbias.no3) v(xdut.xbias.no4)
save v(xdut.xbias.ns) v(xdut.xbias.pdb) v(xdut.xbias.pdd) v(xdut.xbias.pg) v(xdut.xbias.pk)
save v(xdut.xbias.pkl) v(xdut.xbias.st) v(xdut.xbias.vb) v(xdut.xcore.vbias)
save v(xdut.xcore.xmix_bleed) v(xdut.xcore.xmix_csink) v(xdut.xcore.xmix_egm)
save v(xdut.xcore.xmix_eref) v(xdut.xcore.xmix_esink) v(xdut.xcore.xmix_pgate)
save v(xdut.xcore.xmix_rsw) v(xdut.xcore.xmix_rswg) v(xdut.xcore.xmix_x) v(xdut.xcore.xmix_xrep)
save v(xdut.xhold.clear) v(xdut.xhold.clearb) v(xdut.xhold.clearn) v(xdut.xhold.coren)
save v(xdut.xhold.d2) v(xdut.xhold.delayed) v(xdut.xhold.en) v(xdut.xhold.lost) v(xdut.xhold.lostb)
save v(xdut.xhold.lostr) v(xdut.xhold.nand) v(xdut.xhold.pdb) v(xdut.xhold.ready)
save v(xdut.xhold.request) v(xdut.xhold.requestb) v(xdut.xhold.rested) v(xdut.xhold.restedb)
save v(xdut.xhold.restedq) v(xdut.xhold.swm) v(xdut.xlna.b2) v(xdut.xlna.c1) v(xdut.xlna.e1)
save v(xdut.xlna.e4) v(xdut.xlna.ed) v(xdut.xlna.n0) v(xdut.xlna.n1) v(xdut.xlna.p1) v(xdut.xlna.p2)
save v(xdut.xlo.c_n) v(xdut.xlo.c_p) v(xdut.xlo.cs1) v(xdut.xlo.cs2) v(xdut.xlo.ecs_n)
save v(xdut.xlo.ecs_p) v(xdut.xlo.eref) v(xdut.xlo.es1) v(xdut.xlo.es2) v(xdut.xlo.pgate)
save v(xdut.xlo.top) v(xdut.xlo.vlob) v(xdut.xtia.xamp.cascode) v(xdut.xtia.xamp.diode)
save v(xdut.xtia.xamp.dsw) v(xdut.xtia.xamp.eerr_n) v(xdut.xtia.xamp.eerr_p) v(xdut.xtia.xamp.eib)
save v(xdut.xtia.xamp.enref) v(xdut.xtia.xamp.error_n) v(xdut.xtia.xamp.error_p)
save v(xdut.xtia.xamp.etail) v(xdut.xtia.xamp.gate) v(xdut.xtia.xamp.load) v(xdut.xtia.xamp.mirror)
save v(xdut.xtia.xamp.tail) v(xdut.xtia.xamp.vref) v(xdut.xtia.xamp.vsw)
* probes end

* operating point
* Newton starts from the receiver's guess (benches/rx_nodeset.inc), then gmin stepping,
* and where both fail a 2 us supply ramp lands on the biased state. Source stepping
* never found this operating point, so it is left out. optran comes after reset, which
* throws away its first three settings: in the other order this deck ran without Newton
* and with source stepping. The ramp's step is 0.5 ns: with 2 ns the ramp stopped on
* 'timestep too small' at fast and at one fast mismatch sample, and with 1 ns at another.
reset
optran 1 1 0 0.5n 4u 2u

* image tone, then the wanted tone
tran 5p 175n 10n 5p
let ifout = v(if_p) - v(if_n)
wrdata if_out.txt ifout
* the windows that benches/ifdft.py reads: the image's IF period ends at tswitch, the
* wanted tone's half period starts 10 ns after it
let image_stop = 990 / 8.61e9
let image_start = image_stop - 100e-9
let wanted_start = image_stop + 10e-9
let wanted_stop = wanted_start + 50e-9
echo "image_stop $&image_stop" > if_windows.txt
echo "wanted_start $&wanted_start" >> if_windows.txt
echo "wanted_stop $&wanted_stop" >> if_windows.txt

* supply currents with a -50 dBm tone on, over both tones after 15 ns of settling
meas tran icc_bias avg i(vbias_pin) from=15n to=175n
meas tran icc_lna avg i(vlna_pin) from=15n to=175n
meas tran icc_lo avg i(vlo_pin) from=15n to=175n
meas tran icc_mix avg i(vmix_pin) from=15n to=175n
meas tran icc_tia avg i(vtia_pin) from=15n to=175n
meas tran idig avg i(vdig_pin) from=15n to=175n
* a dead bias core would pass the device rows, so nothing is printed without it
if icc_bias > -0.2m
  echo "error: bias cell draws $&icc_bias A, the receiver is not biased"
  quit 1
end

* IF output offset, differential DC over the image tone's IF period, where the
* -50 dBm tone's IF is tens of dB under the wanted one's and averages out
meas tran if_offset avg ifout from=$&image_start to=$&image_stop
let if_offset_mv = 1e3 * if_offset
echo "if_offset_mv = $&if_offset_mv"

let vsupply = mean(v(vcc_bias))
let vlogic = mean(v(vdig))
let power = -1e3*(vsupply*(icc_bias + icc_lna + icc_lo + icc_mix + icc_tia) + vlogic*idig)
echo "power_mw = $&power"

* LO amplitude at the quad bases
let lo0 = (vecmax(v(xdut.xcore.lo0)) - vecmin(v(xdut.xcore.lo0)))/2
let lo90 = (vecmax(v(xdut.xcore.lo90)) - vecmin(v(xdut.xcore.lo90)))/2
let lo180 = (vecmax(v(xdut.xcore.lo180)) - vecmin(v(xdut.xcore.lo180)))/2
let lo270 = (vecmax(v(xdut.xcore.lo270)) - vecmin(v(xdut.xcore.lo270)))/2
compose loamps values $&lo0 $&lo90 $&lo180 $&lo270
let lomin = vecmin(loamps)
echo "lo_amp_min_v = $&lomin"

* device voltages over the whole record, both tones
define mx(a, b) (a + b + abs(a - b)) / 2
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
let mos_max = vecmax(vmos)
echo "vce_max_v = $&vce_max"
echo "mos_v_max = $&mos_max"

.endc
.end
