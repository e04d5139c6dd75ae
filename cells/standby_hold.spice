* standby hold, standby logic supply, power-on and minimum standby
.subckt standby_hold vcc gnd vdig pd vdig_on pd_core hold mid

* stack hold, a four-element ladder from vcc
* hold sits one element under vcc at every corner, so an upper HBT whose base rests on it
* sees one leakage VBE plus its own VBE at the enable edge, whatever vdig is, and the
* device below it at most three quarters of vcc. The elements are diode-connected PMOS,
* each in its own well, run near their zero temperature coefficient: the ladder carries
* 4 nA (ss, 1.71 V) to 160 nA (ff, 1.89 V) at every temperature, against at most 0.6 nA
* pushed into the hold in the cold and 48 nA at 85 C. Diode-connected HBTs carried
* picoamperes at 0.47 V in the cold, where a nanoampere lifted the hold to 1.65 V.
xmtop hold hold vcc vcc sg13_lv_pmos w=0.3u l=5u
xmd1 mid mid hold hold sg13_lv_pmos w=0.3u l=5u
xmd2 d2 d2 mid mid sg13_lv_pmos w=0.3u l=5u
xmd3 gnd gnd d2 d2 sg13_lv_pmos w=0.3u l=5u
* mid, half of vcc, sets the bias cell's collector clamp. 2 pF split evenly keep it at
* half of vcc through a supply ramp and stiff against the clamp's own gate charge.
xcmidt vcc mid cap_cmim w=26u l=26u           ; 1 pF
xcmidb mid gnd cap_cmim w=26u l=26u           ; 1 pF
* The ladder carries tens of nanoamperes, so alone it lifts the hold only slowly after a
* fast supply ramp. xctop makes it a compensated divider: against the hold's loads, about
* 5 pF of holds, filters and bases in the slow power run, it lifts the hold to about 0.8
* of vcc while vcc ramps, and the ladder then settles it to three quarters.
xctop vcc ctop cap_cmim w=127u l=127u         ; 24 pF, about five times the loads
xrctop ctop hold gnd rppd w=0.5u l=19u b=0    ; 10 kohm, bounds the surge into the ladder at a supply edge

* vcc sense for the switched vdig
* The inverter reads the hold, which is never over 1.5 V, so neither of its devices is
* overstressed with vdig up or at 0 V, and the hold falls with vcc through the ladder and
* xctop, so the inverter draws nothing from vdig while vcc is down.
xminvp en hold vdig vdig sg13_lv_pmos w=1u l=0.5u
xminvn en hold gnd gnd sg13_lv_nmos w=0.3u l=0.5u

* vdig loss, sensed on the hold
* lostr rises to the hold while vdig is under 0.69 V (ss) to 0.88 V (ff), before the standby
* logic on vdig sags far enough to stop the bias cell unstaged. With vdig up it draws from
* the hold 2 nA at tt and up to 92 nA at ff, 85 C and vdig 1.08 V.
* lostb and lost square it up, because a partly raised level cleared ready through xmrl.
xmlp lostr vdig hold hold sg13_lv_pmos w=0.3u l=2u
xmln lostr vdig gnd gnd sg13_lv_nmos w=0.15u l=20u
xmlbp lostb lostr hold hold sg13_lv_pmos w=0.3u l=0.5u
xmlbn lostb lostr gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xmlcp lost lostb hold hold sg13_lv_pmos w=0.3u l=0.5u
xmlcn lost lostb gnd gnd sg13_lv_nmos w=0.3u l=0.5u

* vdig switch, open while vcc is down or vdig is lost
* The second device's well sits on vdig_on, so no junction conducts from the hold into
* a vdig pin at 0 V.
xmsw1 swm en vdig vdig sg13_lv_pmos w=4u l=0.5u
xmsw2 vdig_on lost swm vdig_on sg13_lv_pmos w=4u l=0.5u

* logic supply from the hold while vdig is lost
* The standby logic then keeps the bias cell and the mixer's X hold in standby, and
* draws only leakage from the hold.
xmhs vdig_on lostb hold hold sg13_lv_pmos w=1u l=0.5u

* power-on standby
* The bias cell stays in standby for a while after vcc is sensed and vdig is present,
* so that a fast supply ramp has ended and the ladder has lifted the held bases before
* the bias starts. ready starts at ground and charges from the vdig pin through a
* starved PMOS, and is cleared while vdig is lost.
xmrp ready en vdig vdig sg13_lv_pmos w=0.15u l=20u   ; about 0.3 uA into the 1 pF below
xmrn ready en gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xmrl ready lost gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xcready ready gnd cap_cmim w=26u l=26u

* standby request: pd or not ready
xmip pdb pd vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmin pdb pd gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xmnp1 request pdb vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmnp2 request ready vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmnn1 request pdb nand gnd sg13_lv_nmos w=0.6u l=0.5u
xmnn2 nand ready gnd gnd sg13_lv_nmos w=0.6u l=0.5u
xmrqp requestb request vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmrqn requestb request gnd gnd sg13_lv_nmos w=0.3u l=0.5u

* minimum standby
* A standby that ends before the blocks have reached their held state leaves the TIA's
* reference and the mixer's quad bias a VBE low, and the sinks then restart before the
* sources. Every rising request therefore clears the rest timer, and pd_core stays high
* until the timer has run again, about as long as the power-on standby. After a longer
* standby pd_core follows pd at once. The timer is cleared by an edge, not held by a
* latch, so the receiver has one DC state with pd low.
* pd_core = request or not rested
xmcp1 pd_core requestb vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmcp2 pd_core restedq vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmcn1 pd_core requestb coren gnd sg13_lv_nmos w=0.6u l=0.5u
xmcn2 coren restedq gnd gnd sg13_lv_nmos w=0.6u l=0.5u
xcpd_core pd_core gnd cap_cmim w=8u l=8u               ; 0.1 pF, about the line to the bias cell

* rest timer, charged always and cleared for about 30 ns as a request rises
xmtp rested gnd vdig_on vdig_on sg13_lv_pmos w=0.15u l=20u   ; about 0.3 uA into the 1 pF below
xmtn rested clear gnd gnd sg13_lv_nmos w=1u l=0.5u
xcrested rested gnd cap_cmim w=26u l=26u
xmrsp restedb rested vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmrsn restedb rested gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xmrqp2 restedq restedb vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmrqn2 restedq restedb gnd gnd sg13_lv_nmos w=0.3u l=0.5u

* clear = request and requestb delayed by 30 ns
xrdelay requestb delayed gnd rppd w=0.5u l=190u b=0  ; 100 kohm
xcdelay delayed gnd cap_cmim w=14u l=14u              ; 0.3 pF
xmclp1 clearb request vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmclp2 clearb delayed vdig_on vdig_on sg13_lv_pmos w=0.3u l=0.5u
xmcln1 clearb request clearn gnd sg13_lv_nmos w=0.6u l=0.5u
xmcln2 clearn delayed gnd gnd sg13_lv_nmos w=0.6u l=0.5u
xmcip clear clearb vdig_on vdig_on sg13_lv_pmos w=0.6u l=0.5u
xmcin clear clearb gnd gnd sg13_lv_nmos w=0.3u l=0.5u

.ends standby_hold
