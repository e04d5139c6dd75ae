# streamreceiver: 17.2 GHz subharmonic receive front-end, I channel

A direct-conversion receive front-end for duty-cycled sensor nodes in IHP SG13G2,
running from 1.71 to 1.89 V over -20 to 85 C. A 17.21 GHz tone at the antenna pin
comes out as a 10 MHz differential IF, with the LO at 8.6 GHz, half the RF, so LO
self-mixing lands away from DC. The circuits are hand-written ngspice subcircuits on
the kit's npn13G2, sg13_lv MOS, rppd, rsil and cap_cmim, with coils as a lumped model
of Q 15. The mixer core is drawn by a klayout.db script and simulated from its
extracted netlist. Only the I channel is built in this release.

```
 rf_in ──[lna]── rf ──┐                                   ┌── if_p
                      ├─[mixer_core: polyphase + mixer]─[tia]
 lo_p/lo_n ─[lo_buffer]┘      (drawn, extracted)          └── if_n
 pd, vdig ──[standby_hold]── hold, vdig_on, pd_core ──[ptat_bias]── ib to every block
```

| Block | File | What it does |
|---|---|---|
| standby_hold | cells/standby_hold.spice | the stack hold (a four-diode ladder at three quarters of vcc), vdig switched off while vcc is down, power-on standby for the bias cell |
| ptat_bias | cells/ptat_bias.spice | Delta-VBE PTAT core with start-up, 50 uA PTAT into each block's ib pin, pd high for standby |
| lna | cells/lna.spice | inductively degenerated cascode, coil tank with an 8.6 GHz trap, low-impedance cascode bias |
| lo_buffer | cells/lo_buffer.spice | series-L shunt-C step-up at each LO pin, emitter followers whose base bias tracks their collectors |
| polyphase | cells/polyphase.spice | two 600 ohm RC stages (poles near 7.2 and 10.2 GHz), AC coupled, biased from the mixer's replica |
| mixer | cells/mixer.spice | high-pass into a CE transconductor, PMOS-mirror bleed into X, quad at twice the LO, quad-bias replica |
| mixer_core | cells/mixer_core.spice, layout/mixer_core.py | polyphase and mixer, the drawn core |
| tia | cells/tia.spice | tia_amp (HBT pair on npn mirrors, input current sources, common-mode loop), tia_feedback (2 kohm, 0.4 pF), joined by tia |
| coil | cells/coil.spice | L in series with R, Q of 15 at 17.2 GHz |
| rx_ichannel | cells/rx_ichannel.spice | the top: one vcc pin a block, the off-core degeneration coil, estimated wire loads between the blocks |

doc/datasheet.md is the datasheet for the engineer who integrates the block. The design
reasoning, block by block, is in the cell files. doc/design_review.rst keeps
the review of the plan and of the first circuits, and doc/notes/ holds each design
failure met on the way, with its cause and fix. doc/cpu_time.md holds the CPU time of CI
and the simulator settings chosen to keep it within budget.

## Standby and supplies

In standby every HBT stack rests on `hold`, the second node of a four-diode ladder from
vcc, at three quarters of vcc (1.28 to 1.42 V). An upper device then sees a quarter of
vcc plus its own VBE at the enable edge whatever vdig is, and the device below it at most
three quarters of vcc. The ladder draws about 40 nA at 1.89 V and 85 C. vdig supplies only
the bias cell's pd logic and the mixer's X hold, through a switch that opens while vcc is
sensed to be down, so vdig draws about 1 nA with vcc at 0 V. The bias cell also stays in
standby for about a microsecond after vcc is sensed, so that a fast supply ramp has ended
before the bias starts. The ladder alone carries too little current to follow a fast
ramp, so 24 pF from vcc to the hold through 10 kohm make it a compensated divider, and
the largest filter capacitors on held nodes divide vcc three to one themselves (doc/notes,
'Enable after a fast supply ramp'). The TIA's tail, reference and error sinks are npn mirrors, because
the NMOS tail they replace leaked 0.76 uA at ff and 85 C. The TIA's input holds return to
its common-mode reference, which rests on the hold in standby: returned to the hold itself,
they let the input common mode move the hold, which is high impedance when enabled, and
through it the bias current, so that the common-mode loop lost almost all its gain at the
fast corner and 85 C (doc/notes, 'TIA common-mode loop through the hold').

## Results

Every figure below is from run O, the CI run (`bash .ci/run`, which calls
`signoff run signoff/mixer_core.toml` and `signoff run signoff/rx.toml`) in a fresh clone
of commit fb57c9a on 2026-12-21, on this 8-core machine with nothing else running. Both
configurations ended in SIGNOFF PASS. All
blocks are simulated from their SPICE netlists, with the drawn mixer core extracted
(capacitance only) in every testbench that holds it; signoff's status words "on the
schematic" refer to the blocks that are not drawn. Worst is the worst value over the
corners, temperatures and samples that the row runs, and the range is over the same runs.
The rows down to model_rx_nf are the specification's, the rest the project's own.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| conversion_gain | at least 30 dB | 38.967 dB | slow | 38.967 to 41.06 | met |
| conversion_gain_typical | at least 30 dB | 40.418 dB | tt | 40.418 to 40.418 | met |
| lo_rejection | at least 25 dB | 85.175 dB | slow | 85.175 to 89.579 | met |
| lo_rejection_mismatch | at least 25 dB | 41.795 dB | tt sample 8 | 41.795 to 65.229 | met |
| lna_noise_figure | at most 5.5 dB | 3.5548 dB | slow temp=85 | 1.7046 to 3.5548 | met |
| input_match | at most -8 dB | -14.134 dB | slow temp=85 | -30.924 to -14.134 | met |
| total_power | at most 24 mW | 19.804 mW | tt | 19.804 to 19.804 | met |
| standby_current | at most 1 uA | 0.40168 uA | fast | 0.080685 to 0.40168 | met |
| bias_settling | at most 1 us | 0.61232 us | slow | 0.27639 to 0.61232 | met |
| bias_startup | at least 0.98, at most 1.02  | 0.99996 | slow | 0.99996 to 1 | met |
| hbt_vce_active | at most 1.5 V | 1.3489 V | slow | 1.2741 to 1.3489 | met |
| hbt_vce_standby | at most 1.5 V | 1.4338 V | fast | 1.3118 to 1.4338 | met |
| tia_dm_phase_margin | at least 45 deg | 87.377 deg | fast temp=-20 | 87.377 to 94.113 | met |
| tia_cm_phase_margin | at least 45 deg | 67.222 deg | fast temp=85 | 67.222 to 118.87 | met |
| model_agreement | at most 1.5 dB | 0.072028 dB | tt | 0.049318 to 0.072028 | met |
| model_iip3 | at least -30 dBm | -30.426 dBm | slow | -30.426 to -29.565 | missed at slow (stretch, gates nothing) |
| model_rx_nf | at most 12 dB | 4.4714 dB | fast | 3.7868 to 4.4714 | met (stretch) |
| hbt_vce_active_cold | at most 1.5 V | 1.2909 V | fast temp=-20 | 1.2909 to 1.2909 | met |
| lo_rejection_mismatch_corners | at least 25 dB | 37.157 dB | fast sample 4 | 37.157 to 68.971 | met |
| mos_voltage_active | at most 1.65 V | 1.4777 V | fast | 1.1122 to 1.4777 | met |
| mos_voltage_standby | at most 1.65 V | 1.5178 V | fast | 1.3872 to 1.5178 | met |
| transconductor_vce | at least 0.4 V | 0.51629 V | slow | 0.51629 to 0.83921 | met |
| lo_amplitude | at least 0.12 V | 0.14267 V | fast | 0.14267 to 0.14652 | met |
| hbt_vce_ramp | at most 1.5 V | 1.3429 V | fast | 1.2904 to 1.3429 | met |
| mos_voltage_ramp | at most 1.65 V | 1.5181 V | fast | 1.3162 to 1.5181 | met |
| vdig_current_vcc_off | at most 1 uA | 0.012682 uA | fast | 0.00020538 to 0.012682 | met |
| hbt_vce_sequence | at most 1.5 V | 1.3429 V | fast | 1.2941 to 1.3429 | met |
| mos_voltage_sequence | at most 1.65 V | 1.5306 V | fast | 1.316 to 1.5306 | met |
| hbt_vce_standby_cold | at most 1.5 V | 1.4774 V | fast temp=-20 | 1.4774 to 1.4774 | met |

Over the eight fixed-seed mismatch samples, conversion gain was 38.72 to 42.17 dB at tt,
36.41 to 41.27 dB at slow and 39.86 to 42.23 dB at fast, and the rejection 41.8 to 65.2 dB
at tt, 39.0 to 69.0 dB at slow and 37.2 to 54.9 dB at fast (run O). The samples differ
from those of run K although the seeds are the same, because the new devices of this
commit (the hold capacitor and its resistor, the split capacitors and the bias cell's pk
clamp) change the sequence of mismatch draws. The nominal rejection at every corner, 85 to
90 dB, is the floor of a symmetric netlist and shows nothing about the trap or the
high-pass; the mismatch rows are the ones that can fail. The IF output's differential DC
offset, taken over the image tone's IF period, was -1.89 mV at tt, -7.34 mV at slow and
+4.38 mV at fast without mismatch, and over the samples -18.7 to +33.3 mV at tt, -21.2 to
+21.7 mV at slow and -24.2 to +56.5 mV at fast (run O, chain.if_offset_mv). Power was
19.80 mW at tt, the corner its limit applies to, 13.96 mW at slow and 28.77 mW at fast.
The planted start-up fault (tests/faults/startup_off.patch, the start-up device's gate
tied to ground) was caught by bias_startup in run O: at two of the three corners the power
testbench saw a dead core and printed no start-up ratio. The planted LNA fault
(tests/faults/lna_degeneration.patch, section Model) was caught by input_match in the
same run (-1.88 dB at worst). The planted layout fault (tests/faults/layout_if_riser.patch)
was caught in the mixer_core sign-off of the same run.

The chain, lna and tia testbenches fall back on a supply-ramp transient (ngspice's optran)
where Newton and the stepping fail, which signoff notes. Every chain run checks that the
bias cell draws its current before it prints a figure; the tia and lna testbenches check
the bias and the small-signal state of every analysis' operating point. What the
starting guess and the ramp could hide is in doc/notes ('Operating point of the whole
receiver' and 'Small-signal parameters after the supply-ramp operating point').

## Crossings

The receiver must work from 1.71 to 1.89 V on vcc, 1.08 to 1.32 V on vdig and -20 to 85 C
at every process corner. The three CI corners pair the low supply with cold, slow parts
(slow) and the high supply with hot, fast parts (fast), with tt between. Each block's
shortest testbench was run once, outside CI, at the other pairings:

- fast_low (crossing 1): ff, best-case passives, 1.71 V, 85 C
- ss_bcs_cold and ss_bcs_hot (crossing 2): ss with best-case rppd, rsil, cap_cmim and HBT, 1.71 V, -20 and 85 C
- ff_wcs_hot and ff_wcs_cold (crossing 2): ff with worst-case passives, 1.89 V, 85 and -20 C
- crossing 3: the CI corners with vdig at the other end (slow at 1.32 V, fast at 1.08 V, tt at both)
- fast_cold (crossing 4): ff, best-case passives, 1.89 V, -20 C
- slow_hot (crossing 5, the lowest-gain crossing): ss, worst-case passives, 1.71 V, 85 C

The corners are in crossings/corners.toml; crossings/crossings.toml and crossings/core.toml
include them with the CI configurations, outside signoff/, so CI does not run them.
`make crossings` runs the whole set. `signoff sim` runs lna and tia at -20 and 85 C
whatever the corner's temperature, and power adds a -20 C run to every corner; signoff
judges the ramp rows only at a corner's own temperature, so those -20 C figures were held
to the rows by reading them, marked "by hand". VCE is the largest npn13G2 collector to
emitter voltage (limit 1.5 V), MOS the largest voltage across any two sg13_lv terminals
(limit 1.65 V); "ramp" is the 2 us supply ramp with pd low, and the plain VCE and MOS are
taken in standby and through enable. Every figure is from the blocks' netlists with the
drawn mixer core extracted. Each command was also given `--samples 0`, `-j 1` unless said
below (ramp_slow `-j 3`) and an output folder of its own. The runs:

- X0: the core commands at commit b83455b. The core cells and the core testbench are
  unchanged since.
- X4: the power, sequence, lna, tia, ramp_slow and chain commands, each power, sequence,
  lna and tia command with `-j 2`, on the working tree of the commit that brings the compensated
  hold ladder, the bias cell's pk clamp and the tia testbench's 4 ns first ramp step, so
  on this release's cells and testbenches.

Each crossing that misses a row is on signoff/pending (the crossing_* rows, or the row
itself where CI also misses it).

| Crossing | Testbench | Figures | Rows | Run | Command |
|---|---|---|---|---|---|
| 1, fast_low | power | 1.08 V: standby 0.340 uA, settling 0.32 us, start-up 1.000, VCE 1.298 V, MOS 1.383 V, ramp VCE 1.240 V, ramp MOS 1.391 V, transconductor VCE 0.738 V. 1.32 V: 0.346 uA, 0.27 us, 1.000, 1.322 V, 1.489 V, 1.318 V, 1.412 V, 0.740 V | all met | X4 | `signoff sim crossings/crossings.toml power --corner fast_low --at vdig=1.08,1.32` |
| 1, fast_low | sequence | 1.08 V: vdig current 0.0083 uA, VCE 1.235 V, MOS 1.399 V. 1.32 V: 0.013 uA, 1.321 V, 1.439 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner fast_low --at vdig=1.08,1.32` |
| ff, bcs, 1.71 V, -20 C (the -20 C half of fast_low) | power | 1.08 V: standby 0.070 uA, settling 0.33 us, start-up 1.000, VCE 1.315 V, MOS 1.303 V, ramp VCE 1.343 V, ramp MOS 1.316 V, transconductor VCE 0.582 V. 1.32 V: 0.073 uA, 0.29 us, 1.000, 1.322 V, 1.542 V, 1.338 V, 1.351 V, 0.584 V | all met (ramp rows by hand) | X4 | as fast_low above |
| 2, ss_bcs_cold (the -20 C half of ss_bcs_hot) | power | 1.08 V: standby 0.068 uA, settling 0.48 us, start-up 1.000, VCE 1.287 V, MOS 1.387 V, ramp VCE 1.310 V, ramp MOS 1.303 V, transconductor VCE 0.566 V. 1.32 V: 0.067 uA, 0.34 us, 1.000, 1.321 V, 1.633 V, 1.319 V, 1.372 V, 0.567 V | all met (ramp rows by hand) | X4 | `signoff sim crossings/crossings.toml power --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ss_bcs_cold | sequence | 1.08 V: vdig current 0.00025 uA, VCE 1.311 V, MOS 1.304 V. 1.32 V: 0.00051 uA, 1.323 V, 1.529 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner ss_bcs_cold --at vdig=1.08,1.32` |
| 2, ss_bcs_hot | power | 1.08 V: standby 0.129 uA, settling 0.47 us, start-up 1.000, VCE 1.333 V, MOS 1.424 V, ramp VCE 1.218 V, ramp MOS 1.413 V, transconductor VCE 0.720 V. 1.32 V: 0.122 uA, 0.37 us, 1.000, 1.321 V, 1.525 V, 1.319 V, 1.412 V, 0.722 V | all met | X4 | `signoff sim crossings/crossings.toml power --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ss_bcs_hot | sequence | 1.08 V: vdig current 0.00061 uA, VCE 1.218 V, MOS 1.416 V. 1.32 V: 0.00098 uA, 1.320 V, 1.465 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot | power | 1.08 V: standby 0.419 uA, settling 0.42 us, start-up 1.000, VCE 1.469 V, MOS 1.568 V, ramp VCE 1.353 V, ramp MOS 1.579 V, transconductor VCE 0.733 V. 1.32 V: 0.421 uA, 0.37 us, 1.000, 1.468 V, 1.524 V, 1.353 V, 1.528 V, 0.735 V | all met | X4 | `signoff sim crossings/crossings.toml power --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_hot | sequence | 1.08 V: vdig current 0.0083 uA, VCE 1.353 V, MOS 1.587 V. 1.32 V: 0.013 uA, 1.353 V, 1.539 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 2, ff_wcs_cold (the -20 C half of ff_wcs_hot) | power | 1.08 V: standby 0.074 uA, settling 0.45 us, start-up 1.000, VCE 1.501 V, MOS 1.437 V, ramp VCE 1.412 V, ramp MOS 1.476 V, transconductor VCE 0.582 V. 1.32 V: 0.077 uA, 0.40 us, 1.000, 1.499 V, 1.546 V, 1.464 V, 1.451 V, 0.584 V | hbt_vce_standby_cold missed at 1.08 V (the TIA error pair entering standby); ramp rows met (by hand) | X4 | as ff_wcs_hot above |
| 2, ff_wcs_cold | sequence | 1.08 V: vdig current 0.0014 uA, VCE 1.419 V, MOS 1.480 V. 1.32 V: 0.0032 uA, 1.415 V, 1.459 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner ff_wcs_cold --at vdig=1.08,1.32` |
| 3, slow at vdig 1.32 V | power | standby 0.077 uA, settling 0.46 us, start-up 1.000, VCE 1.322 V, MOS 1.635 V, ramp VCE 1.335 V, ramp MOS 1.369 V, transconductor VCE 0.519 V | all met | X4 | `signoff sim crossings/crossings.toml power --corner slow --at vdig=1.32` |
| 3, slow at vdig 1.32 V | sequence | vdig current 0.0005 uA, VCE 1.341 V, MOS 1.466 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner slow --at vdig=1.32` |
| 3, fast at vdig 1.08 V | power | 85 C: standby 0.396 uA, settling 0.32 us, start-up 1.000, VCE 1.435 V, MOS 1.563 V, ramp VCE 1.343 V, ramp MOS 1.570 V, transconductor VCE 0.837 V. The -20 C half is in the fast_cold row | all met | X4 | `signoff sim crossings/crossings.toml power --corner fast --at vdig=1.08` |
| 3, fast at vdig 1.08 V | sequence | vdig current 0.0083 uA, VCE 1.343 V, MOS 1.579 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner fast --at vdig=1.08` |
| 3, tt at both vdig | power | 1.08 V: standby 0.093 uA, settling 0.43 us, start-up 1.000, VCE 1.333 V, MOS 1.367 V, ramp VCE 1.292 V, ramp MOS 1.400 V, transconductor VCE 0.662 V. 1.32 V: 0.091 uA, 0.35 us, 1.000, 1.328 V, 1.546 V, 1.319 V, 1.416 V, 0.663 V. -20 C: 1.08 V: standby 0.071 uA, settling 0.44 us, start-up 1.000, VCE 1.396 V, MOS 1.347 V, ramp VCE 1.364 V, ramp MOS 1.355 V, transconductor VCE 0.577 V. 1.32 V: 0.071 uA, 0.36 us, 1.000, 1.393 V, 1.591 V, 1.356 V, 1.413 V, 0.579 V | all met (the -20 C ramp rows by hand) | X4 | `signoff sim crossings/crossings.toml power --corner tt --at vdig=1.08,1.32` |
| 3, tt at both vdig | sequence | 1.08 V: vdig current 0.0008 uA, VCE 1.294 V, MOS 1.402 V. 1.32 V: 0.0016 uA, 1.323 V, 1.462 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner tt --at vdig=1.08,1.32` |
| 4, fast_cold | power | 1.08 V: standby 0.067 uA, settling 0.34 us, start-up 1.000, VCE 1.479 V, MOS 1.434 V, ramp VCE 1.389 V, ramp MOS 1.477 V, transconductor VCE 0.637 V. 1.32 V: 0.070 uA, 0.29 us, 1.000, 1.477 V, 1.545 V, 1.383 V, 1.451 V, 0.638 V | all met | X4 | `signoff sim crossings/crossings.toml power --corner fast_cold --at vdig=1.08,1.32` |
| 4, fast_cold | sequence | 1.08 V: vdig current 0.0014 uA, VCE 1.395 V, MOS 1.479 V. 1.32 V: 0.0032 uA, 1.393 V, 1.458 V | all met | X4 | `signoff sim crossings/crossings.toml sequence --corner fast_cold --at vdig=1.08,1.32` |
| 1, fast_low | tia | 1.08 V: -20 C: DM 87.4 deg, CM 65.1 deg, 3.26 kohm. 85 C: DM 88.9 deg, CM 68.0 deg, 3.28 kohm. 1.32 V: -20 C: DM 87.6 deg, CM 68.1 deg, 3.25 kohm. 85 C: DM 89.0 deg, CM 69.2 deg, 3.28 kohm | all met | X4 | `signoff sim crossings/crossings.toml tia --corner fast_low --at vdig=1.08,1.32` |
| 2, ff_wcs_hot and ff_wcs_cold | tia | 1.08 V: -20 C: DM 87.8 deg, CM 68.0 deg, 3.92 kohm. 85 C: DM 88.7 deg, CM 69.4 deg, 3.96 kohm. 1.32 V: -20 C: DM 88.0 deg, CM 70.6 deg, 3.91 kohm. 85 C: DM 90.9 deg, CM 90.5 deg, 3.86 kohm | all met | X4 | `signoff sim crossings/crossings.toml tia --corner ff_wcs_hot --at vdig=1.08,1.32` |
| 3, slow at vdig 1.32 V | tia | 1.32 V: -20 C: DM 88.1 deg, CM 68.8 deg, 3.91 kohm. 85 C: DM 89.5 deg, CM 70.7 deg, 3.94 kohm | all met | X4 | `signoff sim crossings/crossings.toml tia --corner slow --at vdig=1.32` |
| 3, tt at both vdig | tia | 1.08 V: -20 C: DM 87.8 deg, CM 69.6 deg, 3.58 kohm. 85 C: DM 89.1 deg, CM 74.2 deg, 3.60 kohm. 1.32 V: -20 C: DM 87.6 deg, CM 67.7 deg, 3.59 kohm. 85 C: DM 88.8 deg, CM 70.8 deg, 3.62 kohm | all met | X4 | `signoff sim crossings/crossings.toml tia --corner tt --at vdig=1.08,1.32` |
| 2, ss_bcs_cold and ss_bcs_hot | tia | 1.08 V: -20 C: DM 87.6 deg, CM 67.1 deg, 3.25 kohm. 85 C: DM 89.8 deg, CM 73.8 deg, 3.25 kohm. 1.32 V: -20 C: DM 87.4 deg, CM 65.1 deg, 3.25 kohm. 85 C: DM 89.2 deg, CM 67.7 deg, 3.27 kohm | all met | X4 | `signoff sim crossings/crossings.toml tia --corner ss_bcs_hot --at vdig=1.08,1.32` |
| 3, fast at vdig 1.08 V | tia | 1.08 V: -20 C: DM 87.8 deg, CM 72.5 deg, 3.24 kohm. 85 C: DM 88.2 deg, CM 70.0 deg, 3.29 kohm | all met | X4 | `signoff sim crossings/crossings.toml tia --corner fast --at vdig=1.08` |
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

What the misses were, which devices they fell on and which solver stops were the
simulator's rather than the circuit's is written up in doc/, 'Crossings of the
specification's ranges'. In run X4 one row misses: entering standby at ff with
worst-case passives, 1.89 V, -20 C and vdig 1.08 V, the TIA error pair sees 1.501 V
(signoff/pending, crossing_standby_ff_wcs). The earlier misses are closed: the cold
crossings and tt overstressed the upper HBTs just after a 2 us supply ramp and at the
enable edge of the sequence testbench while the ladder hold had not settled, which the
compensated ladder mends, and the bias cell's pd inverter saw 1.69 to 1.73 V when vcc
fell under vdig at 1.32 V, which the clamp on its cascode gate line mends. No X4 run
stopped on 'timestep too small', and the tia testbench found a sound operating point at
every crossing.

## CPU time

CI's user CPU time must stay at 160 CPU minutes or less, because CI may run on a 2-core
machine with a 120-minute limit. Run P, the CI run before the chain's operating point and
solver were reworked, took 196 CPU minutes, 86% of them in the chain. Every time below is
the user time of runs made with other simulations sharing the machine, as in CI. How each
was measured, the figures before and after, and the history of the CI runs and of the
chain and tia settings are in the document CPU time (doc/).

| Testbench | CPU time | Runs in CI | Run |
|---|---|---|---|
| chain | 89 s a run on average (129 s before) | 28: tt, slow and fast, 8 samples at each, fast at -20 C | C2 (C0) |
| model | 193 s a corner at tt | 3 | M0 |
| tia | 81 s for both temperatures at tt | 6 | T0 |
| lna | 84 s for the six runs | 6 | L1 |
| power | about 21 s a run | 4, and 3 for the planted fault | commit 53ea0e8 |
| sequence | about 20 s a run | 3 | commit 53ea0e8 |

With the chain at 0.70 of its former time, run P would take about 146 CPU minutes. No CI
run was made on this change.

## Model

model/receiver.py cascades the receiver from two stages. The LNA is a two-port: its
Z-parameters at 50 ohm come from two ac runs of benches/model_lna.sp (a source at the
input with the output open, and a current into the output with the input on 50 ohm),
converted to S-parameters with scikit-rf, and its noise figure from .noise against a
noiseless 50 ohm source. The conversion stage (mixer core and TIA, benches/model_conversion.sp)
is driven at the mixer's input from 50 ohm with the LO on. Its gain is the IF over the
voltage at that input, its input impedance (the LNA's load) is that voltage over the
current into it, and its third-order coefficient comes from its compression between
4.6 and 18 mV at the input. Its noise is an estimate from .noise with the LO held off,
the balanced state of the quad, because ngspice has no periodic noise analysis and the
LO reaches the quad through capacitors. Then

- conversion gain is the LNA's voltage gain into the stage's impedance, S21 (1 + GL) /
  (1 - S22 GL) from a 50 ohm source, times the stage's gain;
- receiver noise figure is Friis's, with the LNA's available gain and the stage's double
  sideband noise factor against 50 ohm;
- IIP3 is the cascade of the two stages' input IP3, the stage's referred through the
  LNA's voltage gain.

The model testbench (`python3 -m model.bench`, the command bench model in
signoff/rx.toml) runs the two block decks and benches/model_chain.sp, the chain's wanted
tone alone, through the corner's header and netlist, so every parameter comes from the
same corner and the extracted core, and it fails when a deck or a figure fails. It
prints cg_error_db against that chain run, iip3_dbm and nf_db, with the stage figures
beside them. A corner took 8 to 12 minutes in run O, most of it in the conversion stage's
transient (CPU time, where the time goes).

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| conversion gain, model | 40.54 dB | 39.05 dB | 41.16 dB | O |
| conversion gain, chain's wanted tone | 40.47 dB | 39.00 dB | 41.10 dB | O |
| model_agreement (at most 1.5 dB) | 0.07 dB | 0.05 dB | 0.06 dB | O |
| LNA voltage gain into the stage, model / chain | 21.24 / 21.20 dB | 20.30 / 20.25 dB | 21.96 / 21.93 dB | O |
| stage gain | 19.30 dB | 18.75 dB | 19.21 dB | O |
| LNA noise figure, 50 ohm two-port | 2.40 dB | 2.59 dB | 2.34 dB | O |
| stage noise figure, DSB | 10.46 dB | 10.59 dB | 13.43 dB | O |
| model_rx_nf, estimate (at most 12 dB, stretch) | 3.79 dB | 4.27 dB | 4.47 dB | O |
| model_iip3 (at least -30 dBm, stretch) | -29.7 dBm | -30.4 dBm | -29.6 dBm | O |

Run O is the CI run of commit fb57c9a (section Results). In run K (commit 0fcef12) the
model's LNA at tt gave 20.72 dB against the chain's 21.20 dB, so model_agreement was
0.45 dB there and the model's IIP3 read 0.5 dB higher (-29.2 dBm); in run O the two LNA
figures agree within 0.04 dB at every corner. Why run K's LNA figure at tt differed was not found; a scratch run of the model at tt on the files of commit fb57c9a with the hold capacitor and its resistor removed gives the same 21.24 dB. The receiver noise estimate is 0.3 to 0.8 dB lower than in run K, and that is the hold capacitor: it shunts the ladder's and the hold resistors' noise, which reached the stage through the bases on the hold. At tt the stage's noise figure is 10.46 dB with it and 12.12 dB in that scratch run (receiver 3.79 against 4.35 dB). The model's IIP3 misses its
goal at slow, and a two-tone run of the chain at tt (`make iip3-check`,
doc/two_tone_tt.txt, made on commit 4f626b9 with the model's files uncommitted, whose
chain gave the same conversion gain and power at tt as run O) gives -31.0 dBm against the model's -29.7 dBm, so the model reads 1.3 dB high there.
The conversion stage sets the IIP3, and its compression sits in the mixer, not in the IF
swing (doc/notes, 'Input IP3 set in the mixer, not by the IF swing'). The planted LNA fault
(tests/faults/lna_degeneration.patch, the degeneration coil entered as 1.1 instead of
0.11 nH) moved the model at tt from 40.02 to 27.21 dB of conversion gain, its S11 from
-31.7 to -2.5 dB and its noise figure from 4.6 to 11.6 dB, while the model still agreed
with the chain's 27.50 dB within 0.3 dB (scratch runs at tt with the patch applied, on
the cells of run K). In CI the fault is caught by input_match (run O, -1.88 dB at worst).

The model's tests (tests/test_model.py) check Friis and the IIP3 cascade in both orders,
the IIP3 of a known cubic through the bench's own phasor, the two-port of a shunt resistor
and the Z-parameters recovered from the two runs of a known network, and that a missing,
garbled or failed simulation fails.

## Layout

mixer_core is drawn by layout/mixer_core.py from the kit's PCells and written to
build/layout/mixer_core.gds by `make layout`. It is mirror symmetric about the
differential axis. The quad is one row of four with 0 and 180 outside, 90 and 270 inside
and a shorted dummy at each end, so both collector pairs and both LO pairs share their
centroid on the axis (a 2 by 2 cross-quad cannot be mirror symmetric here, because the
polyphase network is symmetric only when 0 swaps with 180). Each polyphase branch with its
quad device and base feed is one sub-cell, placed twice as drawn and twice mirrored, so
the four LO lines are equal by construction, and both quad collector pairs run 40.40 um to
their IF port. Every port and every net that a testbench probes is labelled in the top
cell. The core measures 54.0 by 169.0 um (9128 um2) and its extracted wiring adds
334.6 fF (runs F, J and K). The image below is written by `make layout-png` (layout/plot.py).

![mixer core layout](doc/mixer_core_layout.png)

signoff/mixer_core.toml, of kind analog, checks DRC with the kit's KLayout deck, LVS,
capacitance extraction, one row on the core alone (the LO quadrature at the quad bases,
at most 5 degrees from 90, with the core fed from kit resistors; 0.78 degrees at worst in
runs F, J and K) and the planted layout
fault (tests/faults/layout_if_riser.patch, one quad collector landing on the wrong IF
port), which LVS catches. signoff/rx.toml simulates the extracted core in every
testbench that holds it.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the design machines.
The project needs it and does not contain it. `signoff run signoff/rx.toml` runs every
testbench at the tt, slow and fast corners, the fixed-seed mismatch samples and the
planted start-up fault, and holds each figure to the specification's limits in
signoff/rx.limits.toml (a copy of the locked file) and to the project's own rows in
signoff/rx.toml. `signoff run signoff/mixer_core.toml` signs off the drawn core. Only a
run whose last line is SIGNOFF PASS is signed off. Every row or part that is not met or
not built yet is listed in signoff/pending with its reason, and CI prints that list.

## Commands

Every command does its own set-up on a fresh machine with the kit under PDK_ROOT and
ngspice, klayout and signoff on PATH. A missing one stops it with an error.

| Command | What it runs |
|---|---|
| `make` | the chain testbench at tt, printing conversion gain, LO rejection and power |
| `make test` | what CI runs: the layout, pytest, the probe check, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `make layout` | build/layout/mixer_core.gds from layout/mixer_core.py |
| `make layout-png` | doc/mixer_core_layout.png from the layout |
| `make crossings` | every testbench at the crossings of the ranges (crossings/), outside CI, about 3 CPU hours |
| `make ramp-slow` | the 200 us supply ramp at slow, fast and ss at 85 C, outside CI |
| `make bias-states` | the bias cell's DC states by a sweep of the held core collector, at tt, slow, fast, the cold crossings and tt at -20 C, both vdig ends, outside CI (about 4 CPU minutes) |
| `make sweeps` | the chain at tt over RF frequency, input power and LO power, outside CI (about 50 CPU minutes), into doc/sweeps_tt.csv |
| `make datasheet-png` | the datasheet's curves (doc/datasheet_*.png) from the sweeps and the model at tt |
| `make iip3-check` | the two-tone IIP3 of the chain at tt, outside CI, into doc/two_tone_tt.txt |

`.ci/run` installs the Python packages it uses (numpy, scipy, scikit-rf, pytest) and calls
`make test`. The datasheet's plots also need matplotlib, which `make datasheet-png`
installs.
`python3 tools/probes.py` rewrites the device-voltage probes of the power, chain,
sequence and slow-ramp testbenches after a cell changes, and `make test` fails when they
are stale. `python3 tools/nodeset.py` writes benches/rx_nodeset.inc, the receiver's
starting guess for Newton and gmin stepping, from a supply ramp at tt. Run it too after
a cell changes and commit the guess with the cell: a stale guess leaves every figure
sound but sends more chain runs to the slow supply ramp.

## Integration

- vdig must be valid before vcc rises. vcc may rise and fall while vdig is up, in either
  pd state, and vdig then draws only leakage. vcc rising with vdig at 0 V is not simulated.
- The five vcc pins are tied together outside the block and decoupled there.
- pd is a 1.2 V CMOS input, high for standby. The LO must be off in standby.
- Only 2 us and 200 us supply ramps have been simulated. Both end biased with every
  device inside its ratings at tt, slow and fast, the 2 us ramp at every crossing too
  and the 200 us ramp at ss and 85 C (run X4). Faster ramps are outside what has been
  shown.
