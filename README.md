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
| standby_hold | cells/standby_hold.spice | the stack hold (a PMOS ladder at three quarters of vcc), the pd logic supply switched between vdig and the hold, power-on and minimum standby for the bias cell |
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
reasoning, block by block, is in the cell files. doc/design_review.rst keeps the reviews
of the plan and of the circuits, and doc/notes/ holds each design failure met on the way,
with its cause and fix. doc/model.md describes the Python model, doc/crossings.md the
runs at the crossings of the supply, process and temperature ranges, doc/cpu_time.md the
solver settings and CPU time, and doc/supply_rejection.md the supply rejection.

## Standby and supplies

In standby every HBT stack rests on `hold`, the second node of a ladder of four
diode-connected PMOS from vcc, at three quarters of vcc. An upper device then sees a
quarter of vcc plus its own VBE at the enable edge whatever vdig is, and the device below
it at most three quarters of vcc. The PMOS run near their zero temperature coefficient,
so the ladder carries 4 to 160 nA at every temperature and the hold stays at 0.74 to 0.77
of vcc in a DC standby of any length (doc/notes, 'The hold in a DC standby').

vdig feeds only the standby logic: the pd input, the power-on and minimum standby, the
bias cell's pd logic and the mixer's X hold. That logic runs from vdig while vcc is up
and vdig is above 0.69 to 0.88 V, and from the hold otherwise, where it holds the
receiver in standby. Either supply may therefore come first, go away or come back in
either pd state, and each pin then draws only leakage (doc/notes, 'vdig lost while vcc
is up'). The bias cell stays in standby for a few microseconds after both supplies are
present, and a standby shorter than that is stretched to it, so that every block has
reached its held state before it is enabled again (doc/notes, 'Short standby pulses').
An enable after a standby shorter than this rest timer therefore takes longer than the
specification's 1 us: the supply currents settle 2.25 to 3.52 us after pd falls at tt and
up to the whole 4 us window at slow (run V). This row and the TIA error pair over 1.5 V at 1.89 V stand on
signoff/pending (doc/notes, 'Reference switches that follow their own current').

## Results

Every figure below is from run Z, the CI command (`HOME=$(mktemp -d) CI=true bash
.ci/run`, which signs off signoff/mixer_core.toml and signoff/rx.toml) in a fresh clone
of commit 812ddcd on 2026-12-23, on this 8-core machine, with one or two scratch
simulations sharing it for about 20 of its minutes. It exited 0: SIGNOFF PASS for
mixer_core and SIGNOFF OPEN for rx, whose one missed row, bias_settling_pulses, stands on
signoff/pending. Run Z took 34 min 23 s of wall time and 234.8 minutes of user CPU time,
over the project's budget of 30 minutes and 200 CPU minutes. The cells are those of run T
(14 min 17 s, 100.0 CPU minutes, commit b1f8346). The pulse and sequence testbenches run
longer records now, and this machine runs every testbench about twice as slowly as it did
for run Q: the chain alone at tt on the idle machine took about 275 CPU seconds a run
against 116 s in run Q, with the same deck and cells. All blocks are simulated from their SPICE
netlists, with the drawn mixer core extracted (capacitance only) in every testbench that
holds it. signoff's words "on the schematic" refer to the blocks that are not drawn. Worst
is the worst value over the corners, temperatures and samples that the row runs, and the
range is over the same runs. Limits are in the row's unit. The rows down to model_rx_nf
are the specification's, the rest the project's.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| conversion_gain | at least 30 | 38.993 dB | slow | 38.993 to 41.063 | met |
| conversion_gain_typical | at least 30 | 40.425 dB | tt | 40.425 to 40.425 | met |
| lo_rejection | at least 25 | 85.97 dB | fast | 85.97 to 88.675 | met |
| lo_rejection_mismatch | at least 25 | 39.767 dB | tt sample 4 | 39.767 to 62.041 | met |
| lna_noise_figure | at most 5.5 | 3.55898 dB | slow temp=85 | 1.7046 to 3.559 | met |
| input_match | at most -8 | -14.166 dB | slow temp=85 | -30.927 to -14.166 | met |
| total_power | at most 24 | 19.796 mW | tt | 19.796 to 19.796 | met |
| standby_current | at most 1 | 0.586337 uA | fast | 0.15672 to 0.58634 | met |
| bias_settling | at most 1 | 0.632013 us | slow | 0.28503 to 0.63201 | met |
| bias_startup | at least 0.98, at most 1.02 | 0.999738 | slow | 0.99974 to 1 | met |
| hbt_vce_active | at most 1.5 | 1.34893 V | slow | 1.2741 to 1.3489 | met |
| hbt_vce_standby | at most 1.5 | 1.48815 V | fast | 1.3163 to 1.4882 | met |
| tia_dm_phase_margin | at least 45 | 87.5815 deg | fast temp=-20 | 87.582 to 89.994 | met |
| tia_cm_phase_margin | at least 45 | 66.5948 deg | fast temp=85 | 66.595 to 72.608 | met |
| model_agreement | at most 1.5 | 0.0567893 dB | tt | 0.035073 to 0.056789 | met |
| model_iip3 | at least -30 | -30.429 dBm | slow | -30.429 to -29.492 | missed (stretch, gates nothing) |
| model_rx_nf | at most 12 | 4.5845 dB | fast | 3.8945 to 4.5845 | met (stretch) |
| hbt_vce_active_cold | at most 1.5 | 1.29097 V | fast temp=-20 | 1.29097 to 1.29097 | met |
| lo_rejection_mismatch_corners | at least 25 | 35.715 dB | fast sample 4 | 35.715 to 57.923 | met |
| mos_voltage_active | at most 1.65 | 1.53923 V | fast | 1.3912 to 1.5392 | met |
| mos_voltage_standby | at most 1.65 | 1.55442 V | fast | 1.3931 to 1.5544 | met |
| transconductor_vce | at least 0.4 | 0.51757 V | slow | 0.51757 to 0.83938 | met |
| lo_amplitude | at least 0.12 | 0.142662 V | fast | 0.14266 to 0.14652 | met |
| hbt_vce_ramp | at most 1.5 | 1.34311 V | slow | 1.2936 to 1.3431 | met |
| mos_voltage_ramp | at most 1.65 | 1.53762 V | fast | 1.3748 to 1.5376 | met |
| vdig_current_vcc_off | at most 1 | 0.031424 uA | fast | 0.00031544 to 0.031424 | met |
| vcc_current_vdig_off | at most 1 | 0.525929 uA | fast | 0.063174 to 0.52593 | met |
| vdig_current_vdig_off | at most 1 | 0.00137359 uA | fast | 4.3521e-05 to 0.0013736 | met |
| hbt_vce_sequence | at most 1.5 | 1.4771 V | fast | 1.4325 to 1.4771 | met |
| mos_voltage_sequence | at most 1.65 | 1.55104 V | fast | 1.4883 to 1.5510 | met |
| hbt_vce_pulses | at most 1.5 | 1.48815 V | fast temp=85 | 1.3171 to 1.4882 | met |
| mos_voltage_pulses | at most 1.65 | 1.55565 V | fast temp=85 | 1.4014 to 1.5556 | met |
| bias_settling_pulses | at most 1 | 4 us | slow temp=85 | 1.8203 to 4 | missed (on signoff/pending) |
| hbt_vce_standby_cold | at most 1.5 | 1.48061 V | fast temp=-20 | 1.48061 to 1.48061 | met |

Over the eight fixed-seed mismatch samples, conversion gain was 37.15 to 42.41 dB at tt,
34.81 to 41.58 dB at slow and 38.65 to 42.36 dB at fast, and the rejection 39.8 to 62.0 dB
at tt, 40.3 to 57.9 dB at slow and 35.7 to 55.6 dB at fast. The nominal rejection at every
corner, 86 to 89 dB, is the floor of a symmetric netlist, so only the sample rows can
fail. The IF output's differential DC offset was -1.89 mV at tt, -7.32 mV at slow and
+4.39 mV at fast without mismatch, and -36.0 to +29.3 mV over all 24 samples
(chain.if_offset_mv). Power was 19.80 mW at tt, 13.96 mW at slow and 28.77 mW at fast. The
planted start-up fault (tests/faults/startup_off.patch) was caught by bias_startup, the
planted LNA fault (tests/faults/lna_degeneration.patch) by input_match, and the planted
layout fault by LVS, all in run Q and again in run Z. Run Z gave the chain, model, power,
tia and lna rows the same figures as run Q.

Standby is judged from the DC operating point with pd high as well as after a supply
ramp. In run Q the DC standby current was 0.063 uA at tt, 0.008 uA at slow and 0.54 uA at
fast, and the row takes the larger reading, 6.5 us into a standby that follows a ramp. The
bias came up 2.9 to 4.5 us after a 2 us supply ramp began, and a 50 ns standby was
stretched to 1.5 us (tt, -20 C) to 6.8 us (slow).

## Testbenches and CPU time

| Testbench | What it judges | Wall time a run in run Z | Runs in CI |
|---|---|---|---|
| chain | the whole I chain with both tones: gain, rejection, power, LO amplitude, device voltages | 300 s at tt, 215 to 368 s | 28: tt, slow and fast with 8 samples each, fast at -20 C |
| sequence | vdig first, vcc first, vdig lost over 1 us while enabled and back, vcc falling under vdig while enabled and back with pd low, vcc from 0 V with vdig 5 us later and pd low | 426 s at tt, 423 to 478 s | 3 |
| pulses | pd pulses of 50 ns, 200 ns and 1 us after 8 us enabled from the DC standby state, device voltages and the settling after each | 136 and 193 s at tt, 136 to 268 s | 6: each corner at -20 and 85 C |
| power | enable from the DC standby state, then a 2 us supply ramp, standby and enable | 137 s at tt, 137 to 164 s | 4, and 3 for the planted start-up fault |
| tia | both loops of the TIA by Tian's injections, transimpedance | 115 and 118 s at tt, 74 to 118 s | 6 |
| lna | S11, gain and noise figure | 13 and 82 s at tt, 2 to 82 s | 6 |
| model | the model's blocks at the corner and the chain's wanted tone | not read from the run folders | 3 |

Each time is the wall time of the run's folder in run Z, with eight simulations sharing
the machine, so it is an upper bound on the CPU time. doc/cpu_time.md has the history of
the solver settings and CPU times, and how a shorter record was checked against the
figures.

## Layout

mixer_core is drawn by layout/mixer_core.py from the kit's PCells (`make layout`), mirror
symmetric about the differential axis, 54.0 by 169.0 um. signoff/mixer_core.toml checks
its DRC, LVS, capacitance extraction, LO quadrature and the planted layout fault
(tests/faults/layout_if_riser.patch), and signoff/rx.toml simulates the extracted core in
every testbench that holds it.

![mixer core layout](doc/mixer_core_layout.png)

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the design machines,
which the project needs and does not contain. `signoff run signoff/rx.toml` runs every
testbench at tt, slow and fast, the fixed-seed mismatch samples and the planted circuit
faults against the specification's limits (signoff/rx.limits.toml, a copy of the locked
file) and the project's own rows in signoff/rx.toml. Only a run whose last line is
SIGNOFF PASS is signed off. signoff/pending lists every row or part that is not met or not
built yet, with its reason, and CI prints it.

## Commands

Every command does its own set-up on a fresh machine with the kit under PDK_ROOT and
ngspice, klayout and signoff on PATH. A missing one stops it with an error.

| Command | What it runs |
|---|---|
| `make` | the layout, then the chain testbench at tt, printing conversion gain, LO rejection and power |
| `make test` | what CI runs: the layout, pytest, the probe check, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `make layout` | build/layout/mixer_core.gds from layout/mixer_core.py |
| `make layout-png` | doc/mixer_core_layout.png from the layout |
| `make crossings` | every testbench at the crossings of the ranges (crossings/), outside CI, several CPU hours |
| `make ramp-slow` | the 200 us supply ramp at slow, fast and ss at 85 C, outside CI |
| `make bias-states` | the bias cell's DC states by a sweep of the held core collector, outside CI |
| `make supply-rejection` | vcc ripple to the IF, the hold and the bias currents at tt and fast, outside CI, into doc/supply_rejection.csv and its plot |
| `make sweeps` | the chain at tt over RF frequency, input power and LO power, outside CI, into doc/sweeps_tt.csv |
| `make datasheet-png` | the datasheet's curves (doc/datasheet_*.png) from the sweeps and the model at tt |
| `make iip3-check` | the two-tone IIP3 of the chain at tt, outside CI, into doc/two_tone_tt.txt |

`.ci/run` installs the Python packages it uses and calls `make test`.
`python3 tools/probes.py` rewrites the device-voltage probes of the power, chain,
sequence, pulse and slow-ramp testbenches after a cell changes, and `make test` fails
when they are stale. `python3 tools/nodeset.py` writes benches/rx_nodeset.inc, the
receiver's starting guess for Newton, from a supply ramp at tt, and must be run after a
cell changes.

## Integration

- vcc and vdig may rise and fall in any order and in either pd state. With one of them at
  0 V the other draws only leakage, under 1 uA from vcc and a few nanoamperes through the
  vdig pin, and the receiver stays in standby.
- At ff, 1.89 V and -20 C, vdig arriving after vcc with pd low puts 1.52 V on the mixer's
  sink cascode at the enable that follows (run X7, schematic blocks with the extracted
  core; signoff/pending).
- The five vcc pins are tied together outside the block and decoupled there. Ripple on
  vcc must stay under 10 mV peak from 10 kHz to 10 MHz and 5 mV peak from 10 to 20 MHz
  (doc/supply_rejection.md).
- pd is a 1.2 V CMOS input, high for standby, and may toggle at any spacing. A standby
  shorter than the rest timer (about 2 us at tt, up to 6.8 us at slow) is stretched to it,
  so the enable after it takes longer than 1 us. The LO must be off in standby.
- At 1.89 V the TIA error pair sees more than 1.5 V from collector to emitter at ff with
  worst-case passives (-20 and 85 C), at ff with best-case passives at -20 C, and at ss
  with worst-case passives at -20 C: as the receiver enters standby, leaves a short one,
  loses vdig while enabled, or gets vcc back with vdig up (signoff/pending).
- vcc and vdig must each take 2 us or longer to rise. A faster ramp fails: a 10 ns ramp
  puts more than 1.5 V on an HBT at ss, 1.89 V, -20 C.
