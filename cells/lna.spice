* inductively degenerated cascode LNA, 17.2 GHz
.subckt lna vcc gnd vdig rf_in rf_out ib

* bias reference and Q1 mirror
* Rd sets the 60:1 ratio from its drop (I x Rd), which tracks the PTAT core resistor, so the ratio
* holds over temperature and resistor corner only while ptat_bias also uses rppd
xqd ib ib ed gnd npn13G2 Nx=1
xrd ed gnd gnd rppd w=1u l=9.3u b=0           ; 2.5 kohm
xcf ib gnd cap_cmim w=20u l=20u                ; 0.6 pF, filters bias noise
xrb ib b1 gnd rppd w=0.5u l=5.5u b=0          ; 3 kohm, keeps the input unloaded

* input match
xcin rf_in in1 cap_cmim w=20u l=20u            ; 0.6 pF DC block
xlb in1 b1 coil l=0.72n
xq1 c1 b1 e1 gnd npn13G2 Nx=4                  ; 3 mA, lowest NF at this current
xcex b1 e1 cap_cmim w=8u l=8u                  ; extra Cbe for noise and power match together
xle e1 gnd coil l=0.11n

* cascode and tank
xq2 rf_out b2 c1 gnd npn13G2 Nx=4
xlt vcc rf_out coil l=2.4n
xrl vcc rf_out gnd rppd w=2u l=1.8u b=0       ; 250 ohm, holds the gain near 20 dB

* 8.6 GHz trap
* At 17.2 GHz the trap looks like 2.4 nH, so it also tunes the tank together with xlt and the
* mixer input. It restores the rejection at half the RF that the heavily loaded tank lacks.
xltr rf_out tr coil l=3.2n
xctr tr gnd cap_cmim w=8.4u l=8.4u              ; 107 fF

* cascode base reference
* Q6 is a cascode with its base on b2, so the PMOS diode can sit at vcc in standby while Q4 and Q6
* each see about 1 V. It runs in soft saturation (VCE of 0.1 to 0.3 V), which only costs base current
* from b2.
xq4 p1 ib e4 gnd npn13G2 Nx=1
xr4 e4 gnd gnd rppd w=1u l=10u b=0            ; 40 uA
xq6 p2 b2 p1 gnd npn13G2 Nx=1
xmp1 p2 p2 vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1   ; narrow for a VSG near 0.86 V
xmp2 b2 p2 vcc vcc sg13_lv_pmos w=3u l=0.5u ng=1

* b2 stack, one VBE plus 0.7 V
* The switch gate follows the PMOS diode, so the stack opens in standby and draws nothing from vdig
* through the hold resistor. There is no dead state, since the switch is open until Q6 conducts.
xmsw n0 p2 b2 b2 sg13_lv_pmos w=16u l=0.5u ng=4
xr0 n0 n1 gnd rppd w=0.5u l=29u b=0           ; 15 kohm at 50 uA
xq5 n1 n1 gnd gnd npn13G2 Nx=1
* RF ground for the cascode base, 2 pF split three to one between vcc and ground so that
* b2 tracks the hold's three quarters of vcc through a fast supply ramp and draws no
* charge from the hold
xcb2 b2 gnd cap_cmim w=18u l=18u               ; 0.5 pF
xcb2v vcc b2 cap_cmim w=31u l=31u              ; 1.5 pF

* standby hold
xrh b2 vdig gnd rppd w=0.5u l=190u b=0        ; 100 kohm

.ends lna
