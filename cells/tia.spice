* IF transimpedance amplifier

.subckt tia_amp vcc gnd vdig in_p in_n src_p src_n out_p out_n ib

* bias input
xrib ib bias gnd rppd w=0.5u l=6.2u b=0         ; 3 kohm lifts the ib pin above 0.6 V
xmib bias bias gnd gnd sg13_lv_nmos w=4u l=1u ng=2

* PMOS reference, cascoded by an HBT held at vdig
xmnref cascode bias gnd gnd sg13_lv_nmos w=4u l=1u ng=2
xqref load vdig cascode gnd npn13G2 Nx=2        ; keeps the NMOS below vdig in standby
xmpref load load vcc vcc sg13_lv_pmos w=10u l=0.5u ng=2

* input pair
xq1 out_p in_p tail gnd npn13G2 Nx=2            ; 0.3 mA each
xq2 out_n in_n tail gnd npn13G2 Nx=2
xmtail tail bias gnd gnd sg13_lv_nmos w=48u l=1u ng=12
xmload_p out_p load vcc vcc sg13_lv_pmos w=40u l=0.5u ng=8   ; 0.2 mA, Rf carries the rest
xmload_n out_n load vcc vcc sg13_lv_pmos w=40u l=0.5u ng=8

* common-mode reference, VBE plus a PTAT drop
xmpvref vref load vcc vcc sg13_lv_pmos w=10u l=0.5u ng=2
xrvref vref diode gnd rppd w=0.5u l=19u b=0     ; 9.7 kohm
xqvref diode diode dsw gnd npn13G2 Nx=1
* vref rests at vdig in standby and its switch closes about 50 ns after enable. Until
* then xq6 carries the tail, so its emitter stays one VBE under vdig while the quad is
* still pulling the inputs down.
xmvsw dsw vsw gnd gnd sg13_lv_nmos w=40u l=0.3u ng=4
xrvsw bias vsw gnd rppd w=0.5u l=190u b=0       ; 100 kohm
xcvsw vsw gnd cap_cmim w=14u l=14u              ; 0.3 pF
xrvhold vref vdig gnd rppd w=0.5u l=190u b=0    ; 100 kohm

* input common-mode sense
xrsense_p in_p sense gnd rppd w=0.5u l=96u b=0  ; 50 kohm
xrsense_n in_n sense gnd rppd w=0.5u l=96u b=0

* Standby holds go on the inputs, not on sense, so that their current
* never flows through the sense resistors and shifts the common mode.
xrhold_p in_p vdig gnd rppd w=0.5u l=315u b=0   ; 160 kohm
xrhold_n in_n vdig gnd rppd w=0.5u l=315u b=0

* error amplifier, degenerated so the loop crosses below the source pole
xq5 mirror sense error_p gnd npn13G2 Nx=1
xq6 gate vref error_n gnd npn13G2 Nx=1
xrdegen error_p error_n gnd rppd w=0.5u l=32u b=0   ; 16 kohm
xmerr_p error_p bias gnd gnd sg13_lv_nmos w=2u l=1u ng=1
xmerr_n error_n bias gnd gnd sg13_lv_nmos w=2u l=1u ng=1
xmmirror mirror mirror vcc vcc sg13_lv_pmos w=6u l=0.5u ng=1
xmgate gate mirror vcc vcc sg13_lv_pmos w=6u l=0.5u ng=1

* Both mirror nodes are pulled to vcc so that the sources stay off in standby.
* The twin resistor on the diode side cancels the offset of the one on the gate.
xrgate gate vcc gnd rppd w=0.5u l=315u b=0      ; 160 kohm
xrmirror mirror vcc gnd rppd w=0.5u l=315u b=0
xccomp_p gate src_p cap_cmim w=8u l=8u           ; 0.1 pF
xccomp_n gate src_n cap_cmim w=8u l=8u

* input current sources, quad DC plus the Rf share
xmsrc_p src_p gate vcc vcc sg13_lv_pmos w=60u l=0.5u ng=6
xmsrc_n src_n gate vcc vcc sg13_lv_pmos w=60u l=0.5u ng=6

.ends tia_amp


.subckt tia_feedback in_p in_n out_p out_n gnd
xrf_p in_p out_p gnd rppd w=1u l=7.5u b=0       ; 2 kohm
xrf_n in_n out_n gnd rppd w=1u l=7.5u b=0
xcf_p in_p out_p cap_cmim w=16u l=16u           ; 0.4 pF, pole near 200 MHz
xcf_n in_n out_n cap_cmim w=16u l=16u
.ends tia_feedback


.subckt tia vcc gnd vdig in_p in_n out_p out_n ib
xamp vcc gnd vdig in_p in_n in_p in_n out_p out_n ib tia_amp
xfb in_p in_n out_p out_n gnd tia_feedback
.ends tia
