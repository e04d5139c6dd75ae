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

Run X5 repeats the power, sequence and pulse testbenches at every crossing, and the tia
testbench at three, on the final cells of commit 25ce6a6 (`signoff sim crossings/crossings.toml
BENCH --corner C --at vdig=1.08,1.32 --samples 0 -j 2 --out DIR`, one folder a command,
three commands at a time, 97 CPU minutes in all). The power testbench adds a -20 C run to
every corner and the pulse testbench runs at -20 and 85 C, so ss_bcs_hot, ff_wcs_hot and
fast also give ss_bcs_cold, ff_wcs_cold and fast_cold there. Every figure comes from the
blocks' netlists with the drawn mixer core extracted. VCE is the largest npn13G2 collector
to emitter voltage (limit 1.5 V) and MOS the largest voltage across any two sg13_lv
terminals (limit 1.65 V). For power they are taken from the DC standby state, through
enable and through a standby after a 2 us ramp, and "ramp" is the ramp itself.

| Crossing | Testbench | Figures at vdig 1.08 V, then 1.32 V | Rows |
|---|---|---|---|
| tt | power | standby 0.195 and 0.171 uA, settling 0.44 and 0.36 us, VCE 1.354 and 1.355 V, MOS 1.462 and 1.539 V, ramp VCE 1.296 and 1.317 V; at -20 C VCE 1.400 and 1.396 V, MOS 1.454 and 1.584 V | all met |
| slow at 1.32 V | power | standby 0.111 uA, settling 0.47 us, VCE 1.322 V, MOS 1.628 V, ramp VCE 1.337 V, ramp MOS 1.387 V | all met |
| fast at 1.08 V | power | standby 0.592 uA, settling 0.33 us, VCE 1.445 V, MOS 1.564 V, ramp MOS 1.581 V; at -20 C VCE 1.484 V, MOS 1.512 V | all met |
| fast_low | power | standby 0.516 and 0.531 uA, VCE 1.358 and 1.367 V, MOS 1.436 and 1.447 V; at -20 C VCE 1.319 and 1.321 V, MOS 1.418 and 1.536 V | all met |
| ss_bcs_hot, ss_bcs_cold | power | 85 C: standby 0.217 and 0.180 uA, VCE 1.338 and 1.335 V, MOS 1.427 and 1.520 V; -20 C: VCE 1.292 and 1.322 V, MOS 1.410 and 1.627 V | all met |
| ff_wcs_hot, ff_wcs_cold | power | 85 C: standby 0.635 and 0.628 uA, VCE 1.473 and 1.470 V, MOS 1.569 and 1.525 V, ramp MOS 1.591 and 1.544 V; -20 C: VCE 1.505 and 1.502 V, MOS 1.500 and 1.538 V | VCE missed at -20 C, the TIA error pair entering standby after the ramp |
| slow_hot | power | standby 0.288 and 0.241 uA, settling 0.60 and 0.47 us, VCE 1.320 and 1.321 V, MOS 1.398 and 1.521 V | all met |
| tt | sequence | vcc with vdig off 0.132 and 0.132 uA, VCE 1.359 and 1.360 V, MOS 1.488 and 1.488 V | all met |
| slow at 1.32 V | sequence | 0.063 uA, VCE 1.333 V, MOS 1.533 V | all met |
| fast at 1.08 V | sequence | 0.527 uA, VCE 1.483 V, MOS 1.579 V | all met |
| fast_low | sequence | 0.456 and 0.456 uA, VCE 1.324 and 1.322 V, MOS 1.429 and 1.440 V | all met |
| ss_bcs_hot | sequence | 0.109 and 0.110 uA, VCE 1.364 and 1.360 V, MOS 1.436 and 1.473 V | all met |
| ss_bcs_cold | sequence | 0.055 and 0.056 uA, VCE 1.311 and 1.323 V, MOS 1.547 and 1.544 V | all met |
| ff_wcs_hot | sequence | 0.540 and 0.539 uA, VCE 1.502 and 1.499 V, MOS 1.588 and 1.541 V | VCE missed at 1.08 V |
| ff_wcs_cold | sequence | 0.214 and 0.214 uA, VCE 1.531 and 1.531 V, MOS 1.507 and 1.527 V | VCE missed |
| fast_cold | sequence | 0.201 and 0.201 uA, VCE 1.512 and 1.511 V, MOS 1.503 and 1.522 V | VCE missed |
| slow_hot | sequence | 0.126 and 0.127 uA, VCE 1.300 and 1.321 V, MOS 1.433 and 1.459 V | all met |
| tt | pulses | VCE 1.401 V and MOS 1.588 V at worst over both temperatures and vdig ends | all met |
| slow at 1.32 V | pulses | -20 C: VCE 1.322 V, MOS 1.634 V; 85 C: 1.321 V, 1.520 V | all met |
| fast at 1.08 V | pulses | -20 C: VCE 1.489 V, MOS 1.508 V; 85 C: 1.490 V, 1.564 V | all met |
| fast_low | pulses | VCE 1.324 to 1.367 V, MOS 1.412 to 1.538 V | all met |
| ss_bcs_hot, ss_bcs_cold | pulses | VCE 1.292 to 1.338 V, MOS 1.407 to 1.632 V | all met |
| ff_wcs_hot, ff_wcs_cold | pulses | -20 C: VCE 1.515 and 1.585 V, MOS 1.492 and 1.543 V; 85 C: VCE 1.475 and 1.510 V, MOS 1.586 and 1.525 V | VCE missed at -20 C and at 85 C with 1.32 V |
| slow_hot | pulses | VCE 1.316 to 1.322 V, MOS 1.385 to 1.634 V (slow_hot at -20 C is the slow corner) | all met |
| fast_low | tia | DM 87.5 to 89.8 deg, CM 66.1 to 76.9 deg, 3.25 to 3.27 kohm; the -20 C run at 1.08 V stopped once in a retried ramp | met where measured |
| ff_wcs_hot, ff_wcs_cold | tia | DM 87.7 to 89.3 deg, CM 67.6 to 75.5 deg, 3.91 to 3.96 kohm | all met |
| ss_bcs_hot, ss_bcs_cold | tia | DM 87.4 to 89.5 deg, CM 64.8 to 70.9 deg, 3.24 to 3.26 kohm | all met |

Every miss in run X5 is the same device and the same event. At ff with 1.89 V, mostly at
-20 C, the TIA error pair sees 1.50 to 1.59 V from collector to emitter as the receiver
enters standby, or when it leaves a standby that the rest timer ended before the TIA's
vref had come back (doc/notes, 'Short standby pulses'). They stand on signoff/pending.

The lna, core and chain testbenches and the 200 us ramp were not rerun on the final cells.
Their crossings below are from runs X0 and X4, on the cells of commits b83455b and fb57c9a,
before the standby rework, which changed the hold, the standby logic and the bias cell's
collector clamp but no enabled block.

| Crossing | Testbench | Figures | Rows | Run | Command |
|---|---|---|---|---|---|
| 1, fast_low | lna | NF 1.71 to 2.38 dB, S11 -17.4 to -14.6 dB, gain 21.8 to 22.4 dB over -20 and 85 C at both vdig | all met | X4 | `signoff sim crossings/crossings.toml lna --corner fast_low --at vdig=1.08,1.32` |
| 2, ss_bcs_cold and ss_bcs_hot | lna | NF 1.71 to 2.42 dB, S11 -17.5 to -14.6 dB, gain 21.5 to 22.4 dB over -20 and 85 C at both vdig | all met | X4 | `signoff sim crossings/crossings.toml lna --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot and ff_wcs_cold | lna | NF 2.62 to 3.54 dB, S11 -17.6 to -14.4 dB, gain 19.5 to 20.5 dB over -20 and 85 C at both vdig | all met | X4 | `signoff sim crossings/crossings.toml lna --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 3, slow at vdig 1.32 V | lna | NF 2.63 to 3.58 dB, S11 -17.3 to -14.3 dB, gain 19.2 to 20.4 dB over -20 and 85 C | all met | X4 | `signoff sim crossings/crossings.toml lna --corner slow --at vdig=1.32` |
| 3, fast at vdig 1.08 V | lna | NF 1.70 to 2.38 dB, S11 -17.0 to -14.3 dB, gain 21.8 to 22.5 dB over -20 and 85 C | all met | X4 | `signoff sim crossings/crossings.toml lna --corner fast --at vdig=1.08` |
| 3, tt at both vdig | lna | NF 2.10 to 2.88 dB, S11 -30.9 to -28.7 dB, gain 20.8 to 21.5 dB over -20 and 85 C at both vdig | all met | X4 | `signoff sim crossings/crossings.toml lna --corner tt --at vdig=1.08,1.32` |
| 1, fast_low | core | phase error 0.054 deg, imbalance 0.116 dB at both vdig | all met | X0 | `signoff sim crossings/core.toml core --corner fast_low --at vdig=1.08,1.32` |
| 2, ss_bcs_cold | core | phase error 0.051 deg, imbalance 0.116 dB at both vdig | all met | X0 | `signoff sim crossings/core.toml core --corner ss_bcs_cold --at vdig=1.08,1.32` |
| 2, ss_bcs_hot | core | phase error 0.054 deg, imbalance 0.116 dB at both vdig | all met | X0 | `signoff sim crossings/core.toml core --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot | core | phase error 0.488 deg, imbalance 0.076 dB at both vdig | all met | X0 | `signoff sim crossings/core.toml core --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_cold | core | phase error 0.415 deg, imbalance 0.077 dB at both vdig | all met | X0 | `signoff sim crossings/core.toml core --corner ff_wcs_cold --at vdig=1.08,1.32` |
| 4, fast_cold | core | phase error 0.050 deg, imbalance 0.116 dB at both vdig | all met | X0 | `signoff sim crossings/core.toml core --corner fast_cold --at vdig=1.08,1.32` |
| 5, slow_hot | chain | 1.08 V: conversion gain 36.5 dB, LO rejection 73.2 dB, power 15.41 mW, LO amplitude 0.143 V, VCE 1.340 V, MOS 1.331 V, IF offset -9.33 mV. 1.32 V: 36.5 dB, 72.3 dB, 15.46 mW, 0.143 V, 1.340 V, 1.331 V, -9.24 mV | all met | X4 | `signoff sim crossings/crossings.toml chain --corner slow_hot --samples 0 --at vdig=1.08,1.32` (`-j 4`) |
| 5, slow_hot | chain, -20 C half (the slow corner at both vdig) | 1.08 V: conversion gain 39.0 dB, LO rejection 85.2 dB, power 13.96 mW, LO amplitude 0.147 V, VCE 1.349 V, MOS 1.112 V, IF offset -7.34 mV. 1.32 V: 38.8 dB, 85.0 dB, 13.96 mW, 0.147 V, 1.349 V, 1.320 V, -7.46 mV | all met | X4 | as above |
| Slow ramp, slow | ramp_slow | start-up 1.0004, ramp VCE 1.096 V (at 206 us), ramp MOS 1.204 V (at 206 us), VCE 1.311 V, MOS 1.382 V, standby 0.075 uA, settling 0.61 us | all met | X4 | `signoff sim crossings/crossings.toml ramp_slow --corner slow,fast,slow_hot -j 3` (`make ramp-slow`) |
| Slow ramp, fast | ramp_slow | start-up 1.0000, ramp VCE 1.058 V (at 206 us), ramp MOS 1.485 V (at 206 us), VCE 1.433 V, MOS 1.518 V, standby 0.401 uA, settling 0.28 us | all met | X4 | as above |
| Slow ramp, slow_hot | ramp_slow | start-up 0.9997, ramp VCE 1.136 V (at 141 us), ramp MOS 1.399 V (at 206 us), VCE 1.201 V, MOS 1.409 V, standby 0.129 uA, settling 0.58 us | all met | X4 | as above |

## Run X6: ss at 1.89 V and -20 C

ss_top_cold (ss transistors with worst-case passives and HBT, 1.89 V, -20 C) was added to crossings/corners.toml with the sequence testbench's vcc return and the pulse testbench's settling rows. These are `signoff sim crossings/crossings.toml BENCH --corner C --at vdig=...` runs on the cells and testbenches of commit 0d3e388 (labelled run X6); the rest of `make crossings` was not rerun.

| Corner | Testbench | Figures | Rows | Run |
|---|---|---|---|---|
| ss_top_cold | sequence, vdig 1.32 V | VCE 1.529 V (xq5, as vcc comes back over 1 us with vdig up and pd low; 1.500 V as vdig is lost while enabled), MOS 1.620 V, currents with a supply at 0 V 0.090 uA or less | hbt_vce_sequence missed | X6 |
| fast_cold | sequence, vdig 1.32 V | VCE 1.511 V (as vdig is lost while enabled; 1.442 V as vcc comes back), MOS 1.541 V | hbt_vce_sequence missed | X6 |
| ss_top_cold | power, vdig 1.08 and 1.32 V | standby 0.12 to 0.17 uA, settling 0.47 to 0.63 us, start-up 0.9998, VCE 1.475 to 1.480 V, MOS 1.492 to 1.631 V, ramp VCE 1.374 to 1.381 V | all met | X6 |
| ss_top_cold | pulses, vdig 1.08 and 1.32 V, -20 and 85 C | VCE 1.437 to 1.482 V, MOS 1.500 to 1.631 V, settling after the pulses 2.32 us to more than the 4 us window | bias_settling_pulses missed | X6 |

## Run X7: vcc first, then vdig with pd low

The sequence testbench's third run ramps vcc from 0 V and vdig 5 us later with pd low. It was run at fast_cold with vdig 1.32 V by `signoff sim crossings/crossings.toml sequence --corner fast_cold --at vdig=1.32` on commit 812ddcd (labelled run X7), with the blocks simulated from their schematics and the mixer core extracted; no other crossing was rerun.

| Corner | Testbench | Figures | Rows | Run |
|---|---|---|---|---|
| fast_cold | sequence, vdig 1.32 V | VCE 1.521 V (xqcas, the third run), 1.511 V as vdig is lost while enabled, 1.443 V in the vdig-first run, MOS 1.541 V, currents with a supply at 0 V 0.20 uA or less | hbt_vce_sequence missed | X7 |

## 'timestep too small'

In run X5 one run stopped on 'timestep too small' in an npn13G2: one retried ramp of the tia testbench at fast_low, -20 C and vdig 1.08 V, whose next ramp step gave the figures in the table. signoff voids such a run, so its row counts as not measured there. What follows describes the earlier runs.


No X4 run stopped. This section describes the earlier runs, whose stops moved from crossing to crossing with small changes to the netlist; in a scratch run before the bias cell's pk clamp, the sequence run at ff with worst-case passives, 1.89 V, 85 C and vdig 1.32 V stopped at 16.97 us on xqerr_n while vcc fell, and ran through with a 2 ns maximum step (VCE 1.353 V, MOS 1.541 V).

This section describes run X0. In run X1 only the power run at ff, best-case passives, 1.71 V, -20 C and vdig 1.32 V still stopped, at the same instant on xqerr_n. The run at ss, 1.71 V and 85 C that stopped on the TIA's xq6 in an earlier review did not stop at this commit. The slow ramp at slow_hot ran to the end with no NaN message. The same failure stopped three other runs. We reran each of them from the deck that signoff wrote, changing one thing at a time.

- sequence, fast at vdig 1.08 V, stops at 17.24 us on xtia.xamp.xqerr_n while vcc falls. It runs through with self-heating off on that device (`selft=0`), with self-heating off on every HBT, and with a 1 ns maximum step. With method=trap it stops at 17.25 us.
- power, ff with best-case passives, 1.71 V, -20 C and vdig 1.32 V, stops at 2.34 us on xqerr_n, just after the ramp. With self-heating off on xqerr_n it stops on xqerr_p, with it off on every HBT it stops on the mixer's xqcas, and with method=trap it stops at the same instant. It runs through with a 1 ns maximum step.
- tia, fast at vdig 1.08 V and 85 C, stops in the supply ramp of optran on xhold.xqtop, with or without self-heating on that device and with method=trap. It runs through with an optran step of 1 ns.

These are solver failures, not the circuit. At the failing instant xqerr_n carries almost no current. In the sequence run it is saturated at 25 mV with a few microamps, and in the power run its base is at 2.7 mV, so self-heating cannot move its temperature. The runs that went through follow the failed ones up to the failing instant. With a 1 ns maximum step the sequence run gave a vdig current of 0.0083 uA, VCE 1.346 V and MOS 1.588 V, all met. The power run gave standby 0.097 uA, start-up 1.000, VCE 1.328 V, MOS 1.543 V, ramp VCE 1.646 V and ramp MOS 1.683 V, so both ramp rows are missed there as at the other cold crossings. These figures come from changed decks and are not in the table.

## Slow supply ramp

benches/ramp_slow.sp is the power testbench with vcc and vdig ramped together over 200 us with pd low, and with its windows moved to follow the ramp. The biased state is read 6 us after the ramp ends and compared with the state after pd falls again (start-up). The device voltages are taken over the ramp and until pd rises (ramp VCE and ramp MOS), then in standby and through enable. The deck also prints when the largest ramp voltages occur (vce_ramp_us, mos_ramp_us). `make ramp-slow` runs it at slow, fast and slow_hot against the rows in crossings/crossings.toml.

All three corners end in the biased state with every device inside its ratings (run X4: largest ramp VCE 1.136 V at slow_hot, ramp MOS 1.485 V at fast). Before the compensated ladder, the largest VCE at slow fell from 1.66 V with the 2 us ramp to 1.37 V with 200 us (runs X0 and X2). Since the compensated ladder both the 2 us and the 200 us ramp meet every rating at the CI corners, and the 2 us ramp at every crossing above. The integration rules make 2 us the shortest allowed ramp.

## CPU time

In run X0 the 38 commands ran 99 simulations in 11,915 s of user CPU time (3 h 19 min). The chain took 4,837 s for its four runs, tia 4,706 s for 20 runs, lna 965 s for 20, ramp_slow 587 s for 3, power 398 s for 24, sequence 368 s for 16 and core 53 s for 12. Other simulations shared the machine, so these times are longer than on an idle one (a chain run took about 20 CPU minutes against 12). The scratch reruns for the solver failures and the device searches took another 1,161 s.
