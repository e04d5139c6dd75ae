* IF transimpedance amplifier

.subckt tia_amp vcc gnd vdig in_p in_n src_p src_n out_p out_n ib

* bias input
* npn mirrors throughout, because an NMOS tail of this width leaks about 0.7 uA at ff and
* 85 C in standby. The pull-down drains the bias cell's own standby leakage off ib, which
* the 12:1 tail would otherwise multiply.
xqib ib ib eib gnd npn13G2 Nx=1
xreib eib gnd gnd rppd w=0.5u l=1.9u b=0        ; 1.1 kohm
xribpd ib gnd gnd rppd w=0.5u l=770u b=0        ; 400 kohm
xcib ib gnd cap_cmim w=14u l=14u                ; 0.3 pF

* PMOS reference, cascoded by an HBT held at vdig
xqnref cascode ib enref gnd npn13G2 Nx=1
xrenref enref gnd gnd rppd w=0.5u l=1.9u b=0
xqref load vdig cascode gnd npn13G2 Nx=2        ; keeps the sink below vdig in standby
xmpref load load vcc vcc sg13_lv_pmos w=10u l=0.5u ng=2
xrload load vcc gnd rppd w=0.5u l=315u b=0      ; 160 kohm, keeps the PMOS mirrors shut in standby

* input pair
xq1 out_p in_p tail gnd npn13G2 Nx=2            ; 0.3 mA each
xq2 out_n in_n tail gnd npn13G2 Nx=2
xqtail tail ib etail gnd npn13G2 Nx=6 m=2       ; 0.6 mA, 12:1
xretail etail gnd gnd rppd w=10u l=3.3u b=0     ; 90 ohm, a small drop for headroom at slow
xmload_p out_p load vcc vcc sg13_lv_pmos w=40u l=0.5u ng=8   ; 0.2 mA, Rf carries the rest
xmload_n out_n load vcc vcc sg13_lv_pmos w=40u l=0.5u ng=8

* common-mode reference, VBE plus a PTAT drop
xmpvref vref load vcc vcc sg13_lv_pmos w=10u l=0.5u ng=2
xrvref vref diode gnd rppd w=0.5u l=19u b=0     ; 9.7 kohm
xqvref diode diode dsw gnd npn13G2 Nx=1
* vref rests at the hold in standby and its switch closes about 50 ns after enable.
* Until then xq6 carries the error tail with its emitter a VBE under the hold, so it
* sees the hold's own drop from vcc plus a VBE while the source gate is still at vcc.
* The switch is a narrow NMOS, rated 1.65 V, because its drain rests near the hold at
* 85 C. Its gate comes from ib, well above threshold, so 2 um will do and it leaks
* about 30 nA at ff and 85 C.
xmvsw dsw vsw gnd gnd sg13_lv_nmos w=2u l=0.5u
xrvsw ib vsw gnd rppd w=0.5u l=190u b=0         ; 100 kohm
xcvsw vsw gnd cap_cmim w=26u l=26u              ; 1 pF
xrvhold vref vdig gnd rppd w=0.5u l=190u b=0    ; 100 kohm

* input common-mode sense
xrsense_p in_p sense gnd rppd w=0.5u l=96u b=0  ; 50 kohm
xrsense_n in_n sense gnd rppd w=0.5u l=96u b=0

* Standby holds go on the inputs, not on sense, so that their current
* never flows through the sense resistors and shifts the common mode. They
* return to vref, which rests at the hold in standby and is the loop's target
* when enabled, so they carry almost no current then. Returned to the hold, they
* let the input common mode move the hold, which is high impedance when enabled,
* and through the bias cell's cascodes ib and vref with it: at ff and 85 C that
* cancelled all but 1.6 of the common-mode loop gain at 10 kHz.
xrhold_p in_p vref gnd rppd w=0.5u l=315u b=0   ; 160 kohm
xrhold_n in_n vref gnd rppd w=0.5u l=315u b=0

* error amplifier, degenerated so the loop crosses below the source pole
xq5 mirror sense error_p gnd npn13G2 Nx=1
xq6 gate vref error_n gnd npn13G2 Nx=1
xrdegen error_p error_n gnd rppd w=0.5u l=32u b=0   ; 16 kohm
xqerr_p error_p ib eerr_p gnd npn13G2 Nx=1      ; 25 uA
xqerr_n error_n ib eerr_n gnd npn13G2 Nx=1
xreerr_p eerr_p gnd gnd rppd w=0.5u l=4u b=0    ; 2.2 kohm
xreerr_n eerr_n gnd gnd rppd w=0.5u l=4u b=0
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
