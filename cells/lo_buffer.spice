* LO input step-up and emitter followers into the polyphase filter
.subckt lo_buffer vcc gnd vdig lo_p lo_n out_p out_n ib

* input step-up, 25 ohm per pin to about 0.35 V peak at the bases
xcblk_p lo_p in_p cap_cmim w=26u l=26u          ; 1 pF block
xcblk_n lo_n in_n cap_cmim w=26u l=26u
xlin_p in_p b_p coil l=0.6n
xlin_n in_n b_n coil l=0.6n
xcsh_p b_p gnd cap_cmim w=15u l=15u             ; 0.34 pF shunt arm
xcsh_n b_n gnd cap_cmim w=15u l=15u

* base feed from the tracking bias
xrbb_p vlob b_p gnd rppd w=0.5u l=3.8u b=0      ; 2 kohm
xrbb_n vlob b_n gnd rppd w=0.5u l=3.8u b=0

* followers, collectors kept one LO swing clear of saturation
xrc_p vcc c_p gnd rppd w=10u l=1.6u b=0         ; 50 ohm
xrc_n vcc c_n gnd rppd w=10u l=1.6u b=0
xqf_p c_p b_p out_p gnd npn13G2 Nx=2            ; 2.85 mA
xqf_n c_n b_n out_n gnd npn13G2 Nx=2

* follower current sources, 57:1 from ib
xqcs_p out_p ib ecs_p gnd npn13G2 Nx=4
xqcs_n out_n ib ecs_n gnd npn13G2 Nx=4
xrcs_p ecs_p gnd gnd rsil w=10u l=28u b=0       ; 20 ohm
xrcs_n ecs_n gnd gnd rsil w=10u l=28u b=0

* bias reference
xqref ib ib eref gnd npn13G2 Nx=1               ; 50 uA diode, ends the bias line
xreref eref gnd gnd rppd w=0.5u l=6.3u b=0      ; 3.2 kohm
xcref ib gnd cap_cmim w=20u l=20u               ; 0.6 pF

* PMOS reference
* The sinks are cascoded from vlob, which falls to vdig in standby. NMOS cascodes
* here would hold vcc from drain to bulk.
xqs1 cs1 ib es1 gnd npn13G2 Nx=1
xres1 es1 gnd gnd rppd w=0.5u l=6.3u b=0
xqcas1 pgate vlob cs1 gnd npn13G2 Nx=1
xmpref pgate pgate vcc vcc sg13_lv_pmos w=2u l=0.5u

* tracking bias: vlob sits as far below vcc as the collectors do
xmpsw top pgate vcc vcc sg13_lv_pmos w=20u l=0.5u ng=4  ; deep triode, opens in standby
xrtop top vlob gnd rppd w=0.5u l=5.1u b=0       ; 2.65 kohm
xqcas2 vlob vlob cs2 gnd npn13G2 Nx=1
xqs2 cs2 ib es2 gnd npn13G2 Nx=1
xres2 es2 gnd gnd rppd w=0.5u l=6.3u b=0
* 1.35 pF split three to one between vcc and ground, so that vlob tracks the hold's
* three quarters of vcc through a fast supply ramp
xcvlob vlob gnd cap_cmim w=15u l=15u            ; 0.34 pF
xcvlobv vcc vlob cap_cmim w=26u l=26u           ; 1 pF
xrhold vlob vdig gnd rppd w=0.5u l=190u b=0     ; 100 kohm standby hold

.ends lo_buffer
