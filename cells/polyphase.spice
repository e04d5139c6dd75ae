* two-stage RC polyphase filter, 0/90/180/270 degree LO phases
.subckt polyphase in_p in_n lo0 lo90 lo180 lo270 vbias gnd

* input coupling, the followers sit far below the quad bias
xcin_p in_p a0 cap_cmim w=14u l=14u     ; 0.3 pF, 60 ohm at 8.6 GHz
xcin_n in_n a2 cap_cmim w=14u l=14u

* stage one, pole near 7.2 GHz
xr1_0 a0 m0 gnd rppd w=1u l=2.1u b=0    ; about 600 ohm
xr1_1 a0 m1 gnd rppd w=1u l=2.1u b=0
xr1_2 a2 m2 gnd rppd w=1u l=2.1u b=0
xr1_3 a2 m3 gnd rppd w=1u l=2.1u b=0
xc1_0 a0 m3 cap_cmim w=4.95u l=4.95u    ; 37 fF
xc1_1 a0 m0 cap_cmim w=4.95u l=4.95u
xc1_2 a2 m1 cap_cmim w=4.95u l=4.95u
xc1_3 a2 m2 cap_cmim w=4.95u l=4.95u

* stage two, pole near 10.2 GHz
xr2_0 m0 lo0 gnd rppd w=1u l=2.1u b=0
xr2_1 m1 lo90 gnd rppd w=1u l=2.1u b=0
xr2_2 m2 lo180 gnd rppd w=1u l=2.1u b=0
xr2_3 m3 lo270 gnd rppd w=1u l=2.1u b=0
xc2_0 m0 lo270 cap_cmim w=4.15u l=4.15u ; 26 fF
xc2_1 m1 lo0 cap_cmim w=4.15u l=4.15u
xc2_2 m2 lo90 cap_cmim w=4.15u l=4.15u
xc2_3 m3 lo180 cap_cmim w=4.15u l=4.15u

* quad base bias, high enough not to load the filter
xrb0 lo0 vbias gnd rppd w=0.5u l=19u b=0    ; 10 kohm
xrb1 lo90 vbias gnd rppd w=0.5u l=19u b=0
xrb2 lo180 vbias gnd rppd w=0.5u l=19u b=0
xrb3 lo270 vbias gnd rppd w=0.5u l=19u b=0

.ends polyphase
