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

RESULTS_TABLE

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
