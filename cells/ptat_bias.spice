* delta-VBE PTAT bias, four 50 uA outputs
.subckt ptat_bias vcc gnd vdig hold mid pd ib_lna ib_lo ib_mix ib_tia

* pd logic on vdig
* pdd and pk rise slowly and fall fast. Entering standby, the mirror gate must reach vcc first,
* then the cascodes close, then the clamps act, or a mirror PMOS briefly sees the whole supply.
xmi1p pdb pd vdig vdig sg13_lv_pmos w=0.3u l=0.5u
xmi1n pdb pd gnd gnd sg13_lv_nmos w=0.3u l=0.5u
xmi2p pdd pdb vdig vdig sg13_lv_pmos w=0.15u l=4u      ; weak, delays the clamps
xmi2n pdd pdb gnd gnd sg13_lv_nmos w=0.6u l=0.5u
xcdd pdd gnd cap_cmim w=20u l=20u                        ; 0.6 pF
xmi3p pk pdb vdig vdig sg13_lv_pmos w=0.15u l=4u       ; weak, about 0.5 uA when enabled
xmi3n pk pdb pkl gnd sg13_lv_nmos w=1u l=0.5u
xmkl pkl pkl gnd gnd sg13_lv_nmos w=0.3u l=3u          ; holds the cascode gates above ground
* When vcc falls with pd low, the cascode gates' capacitance drags pk under ground, where
* xmkl cannot hold it. xmpkc turns on a threshold under ground and holds it there.
xmpkc gnd gnd pkl gnd sg13_lv_nmos w=1u l=0.5u

* mirror reference
xmd pg pg vcc vcc sg13_lv_pmos w=8u l=1u
xqcd pg hold ed gnd npn13G2 Nx=4                        ; on the stack hold, so ed stays under 1.1 V in standby
xmnd ed ca ns gnd sg13_lv_nmos w=2u l=1u
xmen ns pdb gnd gnd sg13_lv_nmos w=2u l=1u             ; stack cuts the standby leakage of xmnd and xmst

* delta-VBE core
xma na pg vcc vcc sg13_lv_pmos w=8u l=1u
xmka ca pk na na sg13_lv_pmos w=4u l=0.5u
xqa ca vb gnd gnd npn13G2 Nx=1
xmb nb pg vcc vcc sg13_lv_pmos w=8u l=1u
xmkb vb pk nb nb sg13_lv_pmos w=4u l=0.5u
xqb vb vb eb gnd npn13G2 Nx=8
xrb eb gnd gnd rppd w=2u l=8.5u b=0                     ; VT ln 8 over 50 uA at 27 C
xcc ca gnd cap_cmim w=20u l=20u                          ; 0.6 pF, dominant pole of the core loop

* outputs
xmo1 no1 pg vcc vcc sg13_lv_pmos w=8u l=1u
xmko1 ib_lna pk no1 no1 sg13_lv_pmos w=4u l=0.5u
xmo2 no2 pg vcc vcc sg13_lv_pmos w=8u l=1u
xmko2 ib_lo pk no2 no2 sg13_lv_pmos w=4u l=0.5u
xmo3 no3 pg vcc vcc sg13_lv_pmos w=8u l=1u
xmko3 ib_mix pk no3 no3 sg13_lv_pmos w=4u l=0.5u
xmo4 no4 pg vcc vcc sg13_lv_pmos w=8u l=1u
xmko4 ib_tia pk no4 no4 sg13_lv_pmos w=4u l=0.5u

* start-up
xmpu st pk vdig vdig sg13_lv_pmos w=0.15u l=10u
xms2 st ca gnd gnd sg13_lv_nmos w=1u l=0.5u
xmst ed st ns gnd sg13_lv_nmos w=0.15u l=4u                       ; weak, under the PTAT current in the cold at ff
xcst st gnd cap_cmim w=4u l=4u                           ; holds st near ground at the enable edge

* standby clamps
xmsw1 vb pdd gnd gnd sg13_lv_nmos w=1u l=0.5u
xmsw2 ca pdd gnd gnd sg13_lv_nmos w=1u l=0.5u
xmsw3 st pdd gnd gnd sg13_lv_nmos w=0.3u l=0.5u

* core collector clamp
* When vdig is lost while enabled, the pd logic sags with it and cuts the reference
* branch before the clamps above can act, and the core loop then drove ca to 1.75 V.
* xmcl holds ca a threshold above the ladder's middle tap (half of vcc), which it never
* reaches when biased (0.74 V at tt).
xmcl gnd mid ca ca sg13_lv_pmos w=8u l=0.5u ng=2

.ends ptat_bias
