* single-level subharmonic I mixer: transconductor, bleed, quad and its bias replica
.subckt mixer vcc gnd vdig hold rf lo0 lo90 lo180 lo270 emit if_p if_n ib vbias

* bias reference
xqref ib ib eref gnd npn13G2 Nx=1           ; 50 uA diode, ends the bias line
xribpd ib gnd gnd rppd w=0.5u l=385u b=0    ; 200 kohm, drains the bias cell's standby leakage
xreref eref gnd gnd rppd w=0.5u l=5.6u b=0  ; 2.9 kohm
xcref ib gnd cap_cmim w=25u l=25u           ; 0.9 pF, RF ground under the base resistor

* input high-pass and transconductor
xchp rf base cap_cmim w=6u l=6u             ; 54 fF series arm
xrb base ib gnd rppd w=0.5u l=0.95u b=0     ; 500 ohm shunt arm, also the DC feed
xqgm x base egm gnd npn13G2 Nx=2            ; 1.2 mA, emitter to the off-core coil

* DC degeneration, the sink's twin
* The sink runs at the transconductor's density and drop, so the bleed stays in ratio
* while ib collapses at pd. A sink that falls slower than the transconductor leaves the
* bleed to lift X towards vcc. The cap shorts the resistor at RF.
xregm egm emit gnd rppd w=10u l=1.13u b=0   ; 38 ohm
xcegm egm emit cap_cmim w=36u l=36u         ; 2 pF

* sink for the PMOS mirror
* The cascode base is vbias, which rests at the stack hold in standby, so the sink never sees
* the supply. An NMOS cascode here would hold vcc from drain to bulk.
xqsink csink ib esink gnd npn13G2 Nx=1      ; half the transconductor, same density
xresink esink gnd gnd rppd w=10u l=2.6u b=0 ; 76 ohm, twice the transconductor's
xqcas pgate vbias csink gnd npn13G2 Nx=1

* PMOS mirror for the bleed and the replica
xmpref pgate pgate vcc vcc sg13_lv_pmos w=28u l=0.2u ng=6
xmpbleed bleed pgate vcc vcc sg13_lv_pmos w=40u l=0.2u ng=8   ; 0.85 mA bleed

xmprep vbias pgate vcc vcc sg13_lv_pmos w=1.6u l=0.2u ng=1    ; 35 uA into the replica

* bleed resistor keeps the PMOS drain capacitance off X
xrbleed bleed x gnd rppd w=2u l=1.8u b=0    ; 250 ohm

* quad, 0 and 180 on if_p, 90 and 270 on if_n
xq0 if_p lo0 x gnd npn13G2 Nx=1
xq180 if_p lo180 x gnd npn13G2 Nx=1
xq90 if_n lo90 x gnd npn13G2 Nx=1
xq270 if_n lo270 x gnd npn13G2 Nx=1

* quad bias replica: X sits near 0.65 V with the LO off
xqrep vbias vbias xrep gnd npn13G2 Nx=1
xrrep xrep rsw gnd rppd w=0.5u l=45u b=0    ; 23.5 kohm
* The replica closes about 30 ns after ib rises. Closed at once, it pulled vbias a
* VBE under the hold before the mirror could lift it, and the sink cascode then
* saw 1.6 V at the end of a fast supply ramp.
xmrsw rsw rswg gnd gnd sg13_lv_nmos w=4u l=0.5u   ; opens the replica in standby
xrrswg ib rswg gnd rppd w=0.5u l=190u b=0   ; 100 kohm
xcrswg rswg gnd cap_cmim w=14u l=14u        ; 0.3 pF
xcrep vbias gnd cap_cmim w=26u l=26u        ; 1 pF, carries the quad base current at enable before the mirror is up

xrhold vbias hold gnd rppd w=0.5u l=190u b=0    ; 100 kohm standby hold
* The replica keeps pulling vbias down for a while after pd rises. The clamp stops it
* one VBE under the hold, which bounds the sink cascode's VCE.
xqclamp vcc hold vbias gnd npn13G2 Nx=1
* X is held from the switched vdig, not from the stack hold, because three quarters of
* vcc is too close to the transconductor's limit once the bleed's tail is added at pd.
xrxhold x vdig gnd rppd w=0.5u l=38u b=0        ; 20 kohm, holds X while the bleed dies away

.ends mixer
