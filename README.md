# streamreceiver: 17.2 GHz subharmonic receive front-end, I channel

A direct-conversion receive front-end for duty-cycled sensor nodes in IHP SG13G2,
running from 1.71 to 1.89 V over -20 to 85 C. A 17.21 GHz tone at the antenna pin
comes out as a 10 MHz differential IF, with the LO at 8.6 GHz, half the RF, so LO
self-mixing lands away from DC. The circuits are hand-written ngspice subcircuits on
the kit's npn13G2, sg13_lv MOS, rppd, rsil and cap_cmim, with coils as a lumped model
of Q 15. Only the I channel is built in this release.

```
 rf_in ──[lna]── rf ──┐                                   ┌── if_p
                      ├─[mixer_core: polyphase + mixer]─[tia]
 lo_p/lo_n ─[lo_buffer]┘                                   └── if_n
 pd, vdig ──[ptat_bias]── ib_lna, ib_lo, ib_mix, ib_tia
```

| Block | File | What it does |
|---|---|---|
| ptat_bias | cells/ptat_bias.spice | Delta-VBE PTAT core with start-up, 50 uA PTAT into each block's ib pin, pd high for standby |
| lna | cells/lna.spice | inductively degenerated cascode, coil tank with an 8.6 GHz trap, low-impedance cascode bias |
| lo_buffer | cells/lo_buffer.spice | series-L shunt-C step-up at each LO pin, emitter followers whose base bias tracks their collectors |
| polyphase | cells/polyphase.spice | two 600 ohm RC stages (poles near 7.2 and 10.2 GHz), AC coupled, biased from the mixer's replica |
| mixer | cells/mixer.spice | high-pass into a CE transconductor, PMOS-mirror bleed into X, quad at twice the LO, quad-bias replica |
| mixer_core | cells/mixer_core.spice | polyphase and mixer, the block to be drawn |
| tia | cells/tia.spice | tia_amp (HBT pair, input current sources, common-mode loop), tia_feedback (2 kohm, 0.4 pF), joined by tia |
| coil | cells/coil.spice | L in series with R, Q of 15 at 17.2 GHz |
| rx_ichannel | cells/rx_ichannel.spice | the top: one vcc pin a block, the off-core degeneration coil, estimated wire loads |

The design reasoning, block by block, is in the cell files. doc/design_review.rst keeps
the review of the plan, and doc/notes/ holds each design failure met on the way, with its
cause and fix.

## Results

Figures come from the schematic with estimated wire loads, since no block is drawn
yet. Every figure in the table is from run D, the CI run (`bash .ci/run`, which calls
`signoff run signoff/rx.toml`) in a fresh clone of commit e845a30 on 2026-12-20. Runs B
and C are `signoff sim signoff/rx.toml chain --corner slow --samples 8` and
`--corner fast --samples 8` at commit c8da330, outside CI. Worst means the worst value
over the corners, temperatures and samples that the row runs. The limits in the first
block are the specification's; the second block holds the project's own rows.

| Row | Limit | Worst figure | Where | Source, run | Status |
|---|---|---|---|---|---|
| conversion_gain | at least 30 dB | 39.9 dB | slow | schematic, D | met |
| conversion_gain_typical | at least 30 dB | 41.5 dB | tt | schematic, D | met |
| lo_rejection | at least 25 dB | 98.2 dB | slow | schematic, D | met |
| lo_rejection_mismatch | at least 25 dB | 44.7 dB | tt sample 6 | schematic, D | met |
| lna_noise_figure | at most 5.5 dB | 3.56 dB | slow, 85 C | schematic, D | met |
| input_match | at most -8 dB | -14.0 dB | slow, 85 C | schematic, D | met |
| total_power | at most 24 mW | 19.9 mW | tt | schematic, D | met |
| standby_current | at most 1 uA | 1.90 uA | fast | schematic, D | missed, pending |
| bias_settling | at most 1 us | 0.31 us | slow | schematic, D | met |
| bias_startup | 0.98 to 1.02 | 0.99994 | slow | schematic, D | met |
| hbt_vce_active | at most 1.5 V | 1.36 V | slow | schematic, D | met |
| hbt_vce_standby | at most 1.5 V | 1.53 V | slow | schematic, D | missed, pending |
| tia_dm_phase_margin | at least 45 deg | 87.4 deg | fast, 85 C | schematic, D | met |
| tia_cm_phase_margin | at least 45 deg | 63.3 deg | fast, 85 C | schematic, D | met |
| model_agreement | at most 1.5 dB | none | | model not built | pending |
| model_iip3 (stretch) | at least -30 dBm | none | | model not built | printed only |
| model_rx_nf (stretch) | at most 12 dB | none | | model not built | printed only |
| mos_voltage_active | at most 1.65 V | 1.32 V | fast | schematic, D | met |
| mos_voltage_standby | at most 1.65 V | 1.57 V | fast | schematic, D | met |
| transconductor_vce | at least 0.4 V | 0.46 V | slow | schematic, D | met |
| lo_amplitude | at least 0.12 V | 0.156 V | slow | schematic, D | met |
| hbt_vce_ramp | at most 1.5 V | 1.66 V | slow | schematic, D | missed, pending |
| mos_voltage_ramp | at most 1.65 V | 1.68 V | slow | schematic, D | missed, pending |
| hbt_vce_active_cold | at most 1.5 V | 1.30 V | fast, -20 C | schematic, D | met |
| hbt_vce_standby_cold | at most 1.5 V | 1.47 V | fast, -20 C | schematic, D | met |

Conversion gain over the eight mismatch samples at tt was 38.2 to 43.3 dB (run D). The
planted start-up fault (tests/faults/startup_off.patch, the start-up device's gate tied
to ground) was caught by bias_startup in run D: at two of the three corners the power
testbench saw a dead core and printed no start-up ratio.

The chain and lna testbenches find their operating point by a supply-ramp transient
(ngspice's optran), because Newton, gmin and source stepping each failed on some corner
or mismatch sample of the whole receiver. signoff notes this for the chain. Every chain
run checks that the bias cell draws its current before it prints a figure. Outside CI,
the rejection over eight mismatch samples was 42.1 to 65.6 dB at slow (run B, all eight)
and 40.2 to 51.8 dB at fast (run C, seven of eight; the eighth found no operating point,
because that commit's deck had no transient fallback yet). Conversion gain over the same
samples was 35.7 to 42.2 dB at slow and 39.8 to 43.6 dB at fast.

### CPU time

| Testbench | CPU time at tt | Runs in a whole sign-off |
|---|---|---|
| chain | 9 min 22 s for one run of two 130 ns transients (user time of `signoff sim ... chain --corner tt --samples 0` at commit 2c03e04, machine otherwise idle) | 3 corners, 8 samples at tt, 1 at fast and -20 C |
| lna | 8.6 s for the two temperatures (-20 and 85 C) | 6 |
| power | 18.4 s for tt and tt at -20 C | 4, plus 3 for the planted fault |
| tia | 24.7 s for the two temperatures (-20 and 85 C) | 6 |

The lna, power and tia times are the user time of `signoff sim signoff/rx.toml BENCH
--corner tt` on the work tree of commit e845a30, measured on 2026-12-20.

The chain dominates: twelve runs of about 9.5 CPU minutes. Run D, the whole of CI, took
1233 s (20.5 minutes) of wall time on an otherwise idle 8-core machine, within the
30-minute aim. On a 2-core machine the chain runs alone would take about an hour, which
is past the aim but within the CI limit. The chain is already cut to 30 ns of settling
and one IF period, so the next step would be a shorter settling time, not fewer corners.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the design machines.
The project needs it and does not contain it. `signoff run signoff/rx.toml` runs every
testbench at the tt, slow and fast corners, the eight fixed-seed mismatch samples and
the planted fault, and holds each figure to the specification's limits in
signoff/rx.limits.toml (a copy of the locked file) and to the project's own rows in
signoff/rx.toml. Only a run whose last line is SIGNOFF PASS is signed off. Every row or
part that is not met or not built yet is listed in signoff/pending with its reason, and
CI prints that list.

## Commands

Both commands do all their own set-up on a fresh machine with the kit under PDK_ROOT,
ngspice and signoff on PATH. A missing one stops them with an error.

| Command | What it runs |
|---|---|
| `make` | the chain testbench at tt, printing conversion gain, LO rejection and power |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in signoff/, then signoff/pending |

`.ci/run` installs the Python packages it uses (numpy, pytest) and calls `make test`.
`python3 tools/probes.py` rewrites the device-voltage probes of the power and chain
testbenches after a cell changes, and `make test` fails when they are stale.

## Integration

- vdig must be valid before vcc rises and until vcc has fallen. vdig is the standby
  hold level of every HBT stack, so with vcc up and vdig at 0 V the upper HBTs would
  see the whole supply. Only supply ramps with vdig rising together with vcc are
  simulated.
- vcc and vdig must take 2 us or longer to rise. With a 1 us ramp the LO followers
  saw 1.65 V from collector to emitter, because their base bias lags vdig through its
  standby hold. The power testbench ramps over 2 us with pd low.
- The five vcc pins are tied together outside the block and decoupled there.
- pd is a 1.2 V CMOS input, high for standby. The LO must be off in standby.
