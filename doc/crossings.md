# Crossings of the specification's ranges

The receiver must work from 1.71 to 1.89 V on vcc, 1.08 to 1.32 V on vdig and -20 to 85 C at every process corner. The three CI corners in signoff/rx.limits.toml pair the low supply with cold, slow parts (slow) and the high supply with hot, fast parts (fast), with tt in the middle. The other pairings are the crossings below. We ran each block's shortest testbench once at each of them, outside CI, to see whether the rows that hold at the CI corners also hold there.

## Corners

Crossing 3 uses the CI corners with `--at vdig` (slow at 1.32 V, fast at 1.08 V, tt at both). Every other crossing has a corner of its own in crossings/corners.toml and runs at both vdig ends (`--at vdig=1.08,1.32`). Best case (bcs) and worst case (wcs) apply to rppd, rsil, cap_cmim and the HBT together.

- fast_low (crossing 1): ff, bcs, 1.71 V, 85 C
- ss_bcs_cold and ss_bcs_hot (crossing 2): ss, bcs, 1.71 V, at -20 and 85 C
- ff_wcs_hot and ff_wcs_cold (crossing 2): ff, wcs, 1.89 V, at 85 and -20 C
- fast_cold (crossing 4): ff, bcs, 1.89 V, -20 C
- slow_hot (crossing 5): ss, wcs, 1.71 V, 85 C

crossings/crossings.toml includes these corners with signoff/rx.toml, and crossings/core.toml includes them with signoff/mixer_core.toml for the core testbench. Neither file is under signoff/, so CI does not run them.

Note that `signoff sim` runs a testbench at every temperature that one of its rows asks for. lna and tia always run at -20 and 85 C, whatever the corner's temperature, so ss_bcs_cold and ss_bcs_hot share one lna run and one tia run, as do ff_wcs_cold and ff_wcs_hot. For lna and tia, fast_cold is the fast corner itself, which CI runs at vdig 1.32 V and crossing 3 at 1.08 V. The power testbench adds a -20 C run to every corner, and that run of ss_bcs_hot and of ff_wcs_hot is the cold corner of the same pair. signoff judges the ramp rows only at the corner's own temperature, so we judged these -20 C figures against the rows by hand. They are marked "by hand" below.

## Running them

`make crossings` runs the whole set into build/crossings/, one `signoff sim` for each testbench and corner, and keeps each log there. It fails when a row is missed or a simulator log holds an error. `make ramp-slow` runs the slow supply ramp described below. Neither target is part of `make test`. The chain runs only at slow_hot with `--samples 0`, since one temperature of it costs about 12 CPU minutes.

## Results

The figures were made on commit b83455b, and the work tree had no uncommitted changes to cells, testbenches or signoff configurations while they ran. Every figure is from the schematic with the drawn mixer core extracted. Each command below was also given `-j 1` (the tt power run `-j 2`) and an output folder of its own. VCE is the largest npn13G2 collector to emitter voltage (limit 1.5 V) and MOS is the largest voltage across any pair of sg13_lv terminals (limit 1.65 V). In the power rows, "ramp" is the 2 us supply ramp with pd low, and the plain VCE and MOS are taken in standby and through enable.

| Crossing | Testbench | Figures | Rows | Command |
|---|---|---|---|---|
| 1, fast_low | power | 1.08 V: standby 0.400 uA, settling 0.31 us, start-up 1.000, VCE 1.354 V, MOS 1.382 V, ramp VCE 1.376 V, ramp MOS 1.395 V, transconductor VCE 0.736 V. 1.32 V: 0.406 uA, 0.26 us, 1.000, 1.354 V, 1.488 V, 1.408 V, 1.402 V, 0.738 V | all met | `signoff sim crossings/crossings.toml power --corner fast_low --at vdig=1.08,1.32` |
| 1, fast_low | sequence | 1.08 V: vdig current 0.0083 uA, VCE 1.345 V, MOS 1.416 V. 1.32 V: 0.0127 uA, 1.347 V, 1.439 V | all met | `signoff sim crossings/crossings.toml sequence --corner fast_low --at vdig=1.08,1.32` |
| 1, fast_low | lna | NF 1.71 to 2.38 dB, S11 -17.5 to -14.6 dB, gain 21.9 to 22.4 dB over -20 and 85 C at both vdig | all met | `signoff sim crossings/crossings.toml lna --corner fast_low --at vdig=1.08,1.32` |
| 1, fast_low | tia | DM phase margin 89.0 to 90.7 deg, CM phase margin 69.5 to 102.6 deg, transimpedance 3.14 to 3.27 kohm | all met | `signoff sim crossings/crossings.toml tia --corner fast_low --at vdig=1.08,1.32` |
| 1, fast_low | core | phase error 0.054 deg, imbalance 0.116 dB at both vdig | all met | `signoff sim crossings/core.toml core --corner fast_low --at vdig=1.08,1.32` |
| ff, bcs, 1.71 V, -20 C (the power run's -20 C half) | power | 1.08 V: standby 0.093 uA, settling 0.32 us, start-up 1.000, VCE 1.328 V, MOS 1.303 V, ramp VCE 1.589 V, ramp MOS 1.671 V, transconductor VCE 0.575 V. 1.32 V: no figures, 'timestep too small' at 2.34 us on the TIA's xqerr_n | ramp VCE and ramp MOS over their ratings at 1.08 V (by hand). No figures at 1.32 V | as fast_low above |
| 2, ss_bcs_cold | power (-20 C half of ss_bcs_hot) | 1.08 V: standby 0.092 uA, settling 0.47 us, start-up 1.000, VCE 1.216 V, MOS 1.386 V, ramp VCE 1.536 V, ramp MOS 1.617 V, transconductor VCE 0.558 V. 1.32 V: 0.091 uA, 0.34 us, 1.000, 1.322 V, 1.633 V, 1.573 V, 1.651 V, 0.560 V | hbt_vce_ramp missed at both vdig, mos_voltage_ramp missed at 1.32 V (by hand) | `signoff sim crossings/crossings.toml power --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ss_bcs_cold | sequence | 1.08 V: vdig current 0.00018 uA, VCE 1.527 V, MOS 1.607 V. 1.32 V: 0.00051 uA, 1.529 V, 1.621 V | hbt_vce_sequence missed at both vdig (at 1.32 V, the LO followers xqf_p and xqf_n at enable). vdig_current_vcc_off not judged, see below | `signoff sim crossings/crossings.toml sequence --corner ss_bcs_cold --at vdig=1.08,1.32` |
| 2, ss_bcs_cold | core | phase error 0.051 deg, imbalance 0.116 dB at both vdig | all met | `signoff sim crossings/core.toml core --corner ss_bcs_cold --at vdig=1.08,1.32` |
| 2, ss_bcs_hot | power | 1.08 V: standby 0.172 uA, settling 0.47 us, start-up 1.000, VCE 1.333 V, MOS 1.424 V, ramp VCE 1.244 V, ramp MOS 1.413 V, transconductor VCE 0.718 V. 1.32 V: 0.165 uA, 0.36 us, 1.000, 1.321 V, 1.525 V, 1.319 V, 1.412 V, 0.721 V | all met | `signoff sim crossings/crossings.toml power --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ss_bcs_hot | sequence | 1.08 V: vdig current 0.00061 uA, VCE 1.242 V, MOS 1.534 V. 1.32 V: 0.00098 uA, 1.321 V, 1.733 V | mos_voltage_sequence missed at 1.32 V (the bias cell's pd inverter, see below). vdig_current_vcc_off not judged | `signoff sim crossings/crossings.toml sequence --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ss_bcs_cold and ss_bcs_hot | lna | NF 1.71 to 2.38 dB, S11 -17.6 to -13.7 dB, gain 20.7 to 22.4 dB | all met | `signoff sim crossings/crossings.toml lna --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ss_bcs_cold and ss_bcs_hot | tia | DM phase margin 87.6 to 89.7 deg, CM phase margin 66.8 to 71.8 deg, transimpedance 3.24 to 3.26 kohm | all met | `signoff sim crossings/crossings.toml tia --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ss_bcs_hot | core | phase error 0.054 deg, imbalance 0.116 dB at both vdig | all met | `signoff sim crossings/core.toml core --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot | power | 1.08 V: standby 0.450 uA, settling 0.40 us, start-up 1.000, VCE 1.515 V, MOS 1.567 V, ramp VCE 1.440 V, ramp MOS 1.596 V, transconductor VCE 0.728 V. 1.32 V: 0.454 uA, 0.35 us, 1.000, 1.514 V, 1.524 V, 1.465 V, 1.581 V, 0.731 V | hbt_vce_standby missed at both vdig (mixer cascode xqcas as pd rises) | `signoff sim crossings/crossings.toml power --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot | sequence | 1.08 V: vdig current 0.0083 uA, VCE 1.420 V, MOS 1.602 V. 1.32 V: no figures, 'timestep too small' at 16.97 us on xqerr_n while vcc falls | met at 1.08 V. No figures at 1.32 V | `signoff sim crossings/crossings.toml sequence --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot and ff_wcs_cold | lna | NF 2.62 to 3.61 dB, S11 -17.6 to -14.4 dB, gain 18.9 to 20.5 dB | all met | `signoff sim crossings/crossings.toml lna --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot and ff_wcs_cold | tia | DM phase margin 88.2 to 91.9 deg, CM phase margin 63.9 to 123.3 deg, transimpedance 3.75 to 3.98 kohm | all met | `signoff sim crossings/crossings.toml tia --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot | core | phase error 0.488 deg, imbalance 0.076 dB at both vdig | all met | `signoff sim crossings/core.toml core --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_cold | power (-20 C half of ff_wcs_hot) | 1.08 V: standby 0.101 uA, settling 0.43 us, start-up 1.000, VCE 1.507 V, MOS 1.439 V, ramp VCE 1.641 V, ramp MOS 1.541 V, transconductor VCE 0.573 V. 1.32 V: 0.103 uA, 0.39 us, 1.000, 1.507 V, 1.547 V, 1.720 V, 1.552 V, 0.575 V | hbt_vce_standby and hbt_vce_standby_cold missed at both vdig (at 1.32 V, the mixer cascode xqcas as pd rises). hbt_vce_ramp missed at both vdig (at 1.32 V, the LO followers just after the ramp, by hand) | as ff_wcs_hot above |
| 2, ff_wcs_cold | sequence | 1.08 V: vdig current 0.0014 uA, VCE 1.580 V, MOS 1.519 V. 1.32 V: 0.0032 uA, 1.581 V, 1.525 V | hbt_vce_sequence missed at both vdig (at 1.32 V, the LO followers at enable) | `signoff sim crossings/crossings.toml sequence --corner ff_wcs_cold --at vdig=1.08,1.32` |
| 2, ff_wcs_cold | core | phase error 0.415 deg, imbalance 0.077 dB at both vdig | all met | `signoff sim crossings/core.toml core --corner ff_wcs_cold --at vdig=1.08,1.32` |
| 3, slow at vdig 1.32 V | power | standby 0.101 uA, settling 0.45 us, start-up 1.000, VCE 1.323 V, MOS 1.636 V, ramp VCE 1.613 V, ramp MOS 1.676 V, transconductor VCE 0.512 V | hbt_vce_ramp (LO followers) and mos_voltage_ramp (mixer bleed PMOS) missed, as at slow with 1.08 V | `signoff sim crossings/crossings.toml power --corner slow --at vdig=1.32` |
| 3, slow at vdig 1.32 V | sequence | vdig current 0.00050 uA, VCE 1.574 V, MOS 1.660 V | hbt_vce_sequence and mos_voltage_sequence missed. vdig_current_vcc_off not judged | `signoff sim crossings/crossings.toml sequence --corner slow --at vdig=1.32` |
| 3, slow at vdig 1.32 V | lna | -20 C: NF 2.63 dB, S11 -17.3 dB, gain 20.4 dB. 85 C: 3.56 dB, -14.2 dB, 19.4 dB | all met | `signoff sim crossings/crossings.toml lna --corner slow --at vdig=1.32` |
| 3, slow at vdig 1.32 V | tia | -20 C: DM phase margin 88.8 deg, CM phase margin 75.7 deg, transimpedance 3.88 kohm. 85 C: no figures, the CM loop gain never reaches unity. The DM loop gain is only 1.29 at 10 kHz and the transimpedance 2.36 kohm | the TIA stops working at 85 C. tia_dm_phase_margin and tia_cm_phase_margin missed there | `signoff sim crossings/crossings.toml tia --corner slow --at vdig=1.32` |
| 3, fast at vdig 1.08 V | power | 85 C: standby 0.424 uA, settling 0.31 us, start-up 1.000, VCE 1.498 V, MOS 1.562 V, ramp VCE 1.374 V, ramp MOS 1.574 V, transconductor VCE 0.832 V. The -20 C half is in the fast_cold row | all met | `signoff sim crossings/crossings.toml power --corner fast --at vdig=1.08` |
| 3, fast at vdig 1.08 V | sequence | no figures, 'timestep too small' at 17.24 us on xqerr_n while vcc falls | no figures | `signoff sim crossings/crossings.toml sequence --corner fast --at vdig=1.08` |
| 3, fast at vdig 1.08 V | lna | -20 C: NF 1.70 dB, S11 -14.3 dB, gain 22.5 dB. 85 C: 2.38 dB, -17.0 dB, 21.8 dB | all met | `signoff sim crossings/crossings.toml lna --corner fast --at vdig=1.08` |
| 3, fast at vdig 1.08 V | tia | -20 C: DM phase margin 88.5 deg, CM phase margin 79.7 deg, transimpedance 3.21 kohm. 85 C: no figures, the operating point failed ('timestep too small' in the supply ramp, on xhold.xqtop) | met at -20 C. No figures at 85 C | `signoff sim crossings/crossings.toml tia --corner fast --at vdig=1.08` |
| 3, tt at both vdig | power | 1.08 V: standby 0.139 uA, settling 0.42 us, start-up 1.000, VCE 1.370 V, MOS 1.369 V, ramp VCE 1.463 V, ramp MOS 1.443 V, transconductor VCE 0.655 V. 1.32 V: 0.138 uA, 0.34 us, 1.000, 1.369 V, 1.547 V, 1.505 V, 1.456 V, 0.657 V. At -20 C, ramp VCE 1.578 and 1.635 V, ramp MOS 1.561 and 1.615 V | hbt_vce_ramp missed at 1.32 V. At -20 C ramp VCE is over its rating at both vdig (by hand) | `signoff sim crossings/crossings.toml power --corner tt --at vdig=1.08,1.32` |
| 3, tt at both vdig | sequence | 1.08 V: vdig current 0.0008 uA, VCE 1.460 V, MOS 1.570 V. 1.32 V: 0.0016 uA, 1.457 V, 1.703 V | mos_voltage_sequence missed at 1.32 V (the bias cell's pd inverter) | `signoff sim crossings/crossings.toml sequence --corner tt --at vdig=1.08,1.32` |
| 3, tt at both vdig | lna | NF 2.10 to 2.92 dB, S11 -30.9 to -28.7 dB, gain 20.4 to 21.5 dB | all met | `signoff sim crossings/crossings.toml lna --corner tt --at vdig=1.08,1.32` |
| 3, tt at both vdig | tia | DM phase margin 88.6 to 91.1 deg, CM phase margin 73.7 to 91.2 deg, transimpedance 3.53 to 3.60 kohm | all met | `signoff sim crossings/crossings.toml tia --corner tt --at vdig=1.08,1.32` |
| 4, fast_cold | power | 1.08 V: standby 0.101 uA, settling 0.32 us, start-up 1.000, VCE 1.493 V, MOS 1.435 V, ramp VCE 1.596 V, ramp MOS 1.521 V, transconductor VCE 0.626 V. 1.32 V: 0.104 uA, 0.28 us, 1.000, 1.493 V, 1.546 V, 1.665 V, 1.523 V, 0.627 V | hbt_vce_ramp missed at both vdig | `signoff sim crossings/crossings.toml power --corner fast_cold --at vdig=1.08,1.32` |
| 4, fast_cold | sequence | 1.08 V: vdig current 0.0014 uA, VCE 1.553 V, MOS 1.601 V. 1.32 V: 0.0032 uA, 1.547 V, 1.686 V | hbt_vce_sequence missed at both vdig (at 1.32 V, the mixer cascode xqcas and the LO followers at enable). mos_voltage_sequence missed at 1.32 V (the bias cell's pd inverter) | `signoff sim crossings/crossings.toml sequence --corner fast_cold --at vdig=1.08,1.32` |
| 4, fast_cold | core | phase error 0.050 deg, imbalance 0.116 dB at both vdig | all met | `signoff sim crossings/core.toml core --corner fast_cold --at vdig=1.08,1.32` |
| 5, slow_hot | chain | 1.08 V: conversion gain 36.5 dB, LO rejection 78.1 dB, power 15.44 mW, LO amplitude 0.142 V, VCE 1.342 V, MOS 1.331 V, IF offset -9.13 mV. 1.32 V: 36.4 dB, 79.3 dB, 15.46 mW, 0.142 V, 1.342 V, 1.331 V, -9.16 mV | all met | `signoff sim crossings/crossings.toml chain --corner slow_hot --samples 0 --at vdig=1.08,1.32` |
| 5, slow_hot | chain, -20 C half (the slow corner at both vdig) | 1.08 V: conversion gain 38.9 dB, LO rejection 97.5 dB, power 13.95 mW, LO amplitude 0.146 V, VCE 1.350 V, MOS 1.112 V, IF offset -7.26 mV. 1.32 V: 38.7 dB, 100.4 dB, 13.96 mW, 0.146 V, 1.350 V, 1.320 V, -7.35 mV | all met | as above |
| Slow ramp, slow | ramp_slow | start-up 1.0004, ramp VCE 1.368 V (at 161 us), ramp MOS 1.346 V, VCE 1.249 V, MOS 1.383 V, standby 0.096 uA, settling 0.60 us | all met | `signoff sim crossings/crossings.toml ramp_slow --corner slow` |
| Slow ramp, fast | ramp_slow | start-up 1.0000, ramp VCE 1.060 V (at 200 us), ramp MOS 1.485 V (at 206 us), VCE 1.498 V, MOS 1.518 V, standby 0.430 uA, settling 0.27 us | all met | `signoff sim crossings/crossings.toml ramp_slow --corner fast` |
| Slow ramp, slow_hot | ramp_slow | start-up 0.9997, ramp VCE 1.140 V (at 142 us), ramp MOS 1.399 V (at 206 us), VCE 1.250 V, MOS 1.409 V, standby 0.188 uA, settling 0.57 us | all met | `signoff sim crossings/crossings.toml ramp_slow --corner slow_hot` |

## What the misses are

Most misses are device voltages at the cold crossings and at vdig 1.32 V. To find the devices, we reran the runs in question from the decks that signoff wrote, dumped every probed node and compared the terminal pairs of each device. The devices were found in the runs at vdig 1.32 V and, for ff_wcs_hot, at 1.08 V as well. The misses come from three places.

- At -20 C the LO followers (xlo.xqf_p and xqf_n) see up to 1.72 V from collector to emitter, with the quad, the mixer cascode (xcore.xmix_xqcas) and the TIA's xq5 close behind. This happens just after the 2 us ramp in the power testbench and at the enable edge in the sequence testbench. CI runs power at tt and fast at -20 C as well, but judges only hbt_vce_standby_cold there, so it sees the ramp figure only at slow, where hbt_vce_ramp is pending. At fast and -20 C with vdig 1.32 V, which CI runs, the ramp VCE is 1.665 V.
- When vcc falls under vdig at 1.32 V, node pk of the bias cell is pulled to about -0.46 V while pdb stays at vdig_on (1.24 V). The pd inverter (xbias.xmi3p and xmi3n) and xmpu then see 1.69 to 1.73 V at tt, ss_bcs_hot and fast_cold.
- At ff with worst-case passives, the mixer cascode sees 1.51 V as pd rises into standby, at both temperatures.

The sequence testbench prints the vdig current in uA. Below 0.001 uA, signoff takes it for a figure without its unit prefix and does not judge vdig_current_vcc_off. Every such value is far inside the 1 uA limit. The row needs `as_printed = ["vdig_off_ua"]` on the sequence bench in signoff/rx.toml before CI can judge it at a cold corner.

The TIA stops working at slow with vdig 1.32 V at 85 C, although its operating point passes the testbench's bias check (inputs at 1.31 V). At fast with vdig 1.08 V and 85 C the testbench found no operating point. In a scratch copy with an optran step of 1 ns instead of 2 ns, the operating point was biased (core at 1.05 of VT ln 8, inputs at 1.34 V) and the DM phase margin was 95.5 deg, but the CM loop gain never reached unity there either. So that crossing is a TIA failure as well, not only a solver one.

## 'timestep too small'

The run at ss, 1.71 V and 85 C that stopped on the TIA's xq6 in an earlier review did not stop at this commit. The slow ramp at slow_hot ran to the end with no NaN message. The same failure stopped three other runs. We reran each of them from the deck that signoff wrote, changing one thing at a time.

- sequence, fast at vdig 1.08 V, stops at 17.24 us on xtia.xamp.xqerr_n while vcc falls. It runs through with self-heating off on that device (`selft=0`), with self-heating off on every HBT, and with a 1 ns maximum step. With method=trap it stops at 17.25 us.
- power, ff with best-case passives, 1.71 V, -20 C and vdig 1.32 V, stops at 2.34 us on xqerr_n, just after the ramp. With self-heating off on xqerr_n it stops on xqerr_p, with it off on every HBT it stops on the mixer's xqcas, and with method=trap it stops at the same instant. It runs through with a 1 ns maximum step.
- tia, fast at vdig 1.08 V and 85 C, stops in the supply ramp of optran on xhold.xqtop, with or without self-heating on that device and with method=trap. It runs through with an optran step of 1 ns.

These are solver failures, not the circuit. At the failing instant xqerr_n carries almost no current. In the sequence run it is saturated at 25 mV with a few microamps, and in the power run its base is at 2.7 mV, so self-heating cannot move its temperature. The runs that went through follow the failed ones up to the failing instant. With a 1 ns maximum step the sequence run gave a vdig current of 0.0083 uA, VCE 1.346 V and MOS 1.588 V, all met. The power run gave standby 0.097 uA, start-up 1.000, VCE 1.328 V, MOS 1.543 V, ramp VCE 1.646 V and ramp MOS 1.683 V, so both ramp rows are missed there as at the other cold crossings. These figures come from changed decks and are not in the table.

## Slow supply ramp

benches/ramp_slow.sp is the power testbench with vcc and vdig ramped together over 200 us with pd low, and with its windows moved to follow the ramp. The biased state is read 6 us after the ramp ends and compared with the state after pd falls again (start-up). The device voltages are taken over the ramp and until pd rises (ramp VCE and ramp MOS), then in standby and through enable. The deck also prints when the largest ramp voltages occur (vce_ramp_us, mos_ramp_us). `make ramp-slow` runs it at slow, fast and slow_hot against the rows in crossings/crossings.toml.

All three corners end in the biased state with every device inside its ratings. At slow the largest VCE falls from 1.66 V with the 2 us ramp (a pending row) to 1.37 V with 200 us, so the slow end of the range is safe at these corners. The README says that any ramp of 2 us or longer is safe. Only 2 us and 200 us have been simulated, and the 2 us ramp is itself over the VCE rating at slow and at every -20 C crossing above.

## CPU time

The 38 commands above ran 99 simulations in 11,915 s of user CPU time (3 h 19 min). The chain took 4,837 s for its four runs, tia 4,706 s for 20 runs, lna 965 s for 20, ramp_slow 587 s for 3, power 398 s for 24, sequence 368 s for 16 and core 53 s for 12. Other simulations shared the machine, so these times are longer than on an idle one (a chain run took about 20 CPU minutes against 12). The scratch reruns for the solver failures and the device searches took another 1,161 s.
