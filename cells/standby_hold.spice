* standby hold levels, vdig switched off while vcc is down, and power-on standby
.subckt standby_hold vcc gnd vdig pd vdig_on pd_core hold

* stack hold, a four-diode ladder from vcc
* hold sits one diode under vcc at every corner, so an upper HBT whose base rests on it
* sees one leakage VBE plus its own VBE at the enable edge, whatever vdig is, and the
* device below it at most three quarters of vcc. The ladder draws about 40 nA at 1.89 V
* and 85 C, and nothing from vdig.
xqtop vcc vcc hold gnd npn13G2 Nx=1
xqd1 hold hold d1 gnd npn13G2 Nx=1
xqd2 d1 d1 d2 gnd npn13G2 Nx=1
xqd3 d2 d2 gnd gnd npn13G2 Nx=1
* The ladder carries leakage-level current, so alone it lifts the hold only slowly after a
* fast supply ramp. xctop makes it a compensated divider: against the hold's loads, about
* 5 pF of holds, filters and bases in the slow power run, it lifts the hold to about 0.8
* of vcc while vcc ramps, and the diodes then settle it to three quarters.
xctop vcc ctop cap_cmim w=127u l=127u         ; 24 pF, about five times the loads
xrctop ctop hold gnd rppd w=0.5u l=19u b=0    ; 10 kohm, bounds the surge into the ladder at a supply edge

* vcc sense for the bias cell's switched vdig
* det sits one leakage VBE under vcc, so the inverter's NMOS gate stays under 1.65 V at
* 1.89 V. The reverse diode keeps the sense emitter within a VBE of vcc when vcc falls.
xqdet vcc vcc det gnd npn13G2 Nx=1
xqrev det det vcc gnd npn13G2 Nx=1

* inverter on vdig with a latching pull-down
* With vcc gone the sense node only drifts down through junctions, so en pulls it to
* ground once it crosses the threshold and the inverter draws nothing from vdig.
xminvp en det vdig vdig sg13_lv_pmos w=1u l=0.5u
xminvn en det gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xmlatch det en gnd gnd sg13_lv_nmos w=0.15u l=4u    ; weak, vcc takes det back within a VBE

* vdig switch
xmsw vdig_on en vdig vdig sg13_lv_pmos w=4u l=0.5u

* power-on standby
* The bias cell stays in standby for about a microsecond after vcc is sensed, so that a
* fast supply ramp has ended and the ladder has lifted the held bases before the bias
* starts. ready starts at ground with the supplies and charges through a starved PMOS.
xmrp ready en vdig_on vdig_on sg13_lv_pmos w=0.15u l=20u   ; about 0.3 uA into the 1 pF below
xmrn ready en gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xcready ready gnd cap_cmim w=26u l=26u

* pd_core = pd or not ready
xmip pdb pd vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmin pdb pd gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xmnp1 pd_core pdb vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmnp2 pd_core ready vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmnn1 pd_core pdb nand gnd sg13_lv_nmos w=0.6u l=0.5u
xmnn2 nand ready gnd gnd sg13_lv_nmos w=0.6u l=0.5u

.ends standby_hold
