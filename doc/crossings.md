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

The table of every crossing, with each figure, the command and the run that made it, is in the README, section Crossings. The runs are named there: X0 at commit b83455b for the core, and X4 on the working tree of the commit that brings the compensated hold ladder for every other testbench. Runs X1 at commit 53ea0e8, X2 at commit 06743f9 and X3 (the TIA with shared injection analyses) are described below where their misses led to a change; their figures are no longer in the table.

## What the misses are

In run X4 one row misses: as pd rises into standby at ff with worst-case passives, 1.89 V, -20 C and vdig 1.08 V, the TIA error pair xq5 sees 1.501 V from collector to emitter (1.499 V at vdig 1.32 V, 1.469 V at 85 C). Every ramp and sequence row holds at every crossing, the bias cell's pd inverter stays at 1.46 V when vcc falls under vdig at 1.32 V, no run stops on 'timestep too small', and the TIA testbench finds a sound operating point at every crossing, fast_low at vdig 1.32 V and -20 C included. The fixes are in doc/notes: 'Enable after a fast supply ramp' (the compensated ladder), 'The bias cell's cascode gates when vcc falls' and 'The hold capacitor and the ramp operating point'. What follows describes the earlier runs.

This section describes run X0; the misses of run X1 fall in the same three places, with the TIA error pair added at tt and at the cold crossings after the TIA's input holds moved to vref (see the note on enabling after a fast supply ramp). Most misses are device voltages at the cold crossings and at vdig 1.32 V. To find the devices, we reran the runs in question from the decks that signoff wrote, dumped every probed node and compared the terminal pairs of each device. The devices were found in the runs at vdig 1.32 V and, for ff_wcs_hot, at 1.08 V as well. The misses come from three places.

- At -20 C the LO followers (xlo.xqf_p and xqf_n) see up to 1.72 V from collector to emitter, with the quad, the mixer cascode (xcore.xmix_xqcas) and the TIA's xq5 close behind. This happens just after the 2 us ramp in the power testbench and at the enable edge in the sequence testbench. CI runs power at tt and fast at -20 C as well, but judges only hbt_vce_standby_cold there, so it sees the ramp figure only at slow, where hbt_vce_ramp is pending. At fast and -20 C with vdig 1.32 V, which CI runs, the ramp VCE is 1.665 V.
- When vcc falls under vdig at 1.32 V, node pk of the bias cell is pulled to about -0.46 V while pdb stays at vdig_on (1.24 V). The pd inverter (xbias.xmi3p and xmi3n) and xmpu then see 1.69 to 1.73 V at tt, ss_bcs_hot and fast_cold.
- At ff with worst-case passives, the mixer cascode sees 1.51 V as pd rises into standby, at both temperatures.

In run X0 the sequence testbench's vdig current below 0.001 uA was taken by signoff for a figure without its unit prefix and not judged. The sequence bench in signoff/rx.toml now lists vdig_off_ua in as_printed, and run X1 judged it at every crossing; every value is far inside the 1 uA limit.

In run X0 the TIA stopped working at slow with vdig 1.32 V at 85 C, although its operating point passed the testbench's bias check (inputs at 1.31 V), and at fast with vdig 1.08 V and 85 C the testbench found no operating point. Both were the common-mode loop through the hold (see the note on the TIA common-mode loop through the hold), and both hold in run X2.

## 'timestep too small'

No X4 run stopped. This section describes the earlier runs, whose stops moved from crossing to crossing with small changes to the netlist; in a scratch run before the bias cell's pk clamp, the sequence run at ff with worst-case passives, 1.89 V, 85 C and vdig 1.32 V stopped at 16.97 us on xqerr_n while vcc fell, and ran through with a 2 ns maximum step (VCE 1.353 V, MOS 1.541 V).

This section describes run X0. In run X1 only the power run at ff, best-case passives, 1.71 V, -20 C and vdig 1.32 V still stopped, at the same instant on xqerr_n. The run at ss, 1.71 V and 85 C that stopped on the TIA's xq6 in an earlier review did not stop at this commit. The slow ramp at slow_hot ran to the end with no NaN message. The same failure stopped three other runs. We reran each of them from the deck that signoff wrote, changing one thing at a time.

- sequence, fast at vdig 1.08 V, stops at 17.24 us on xtia.xamp.xqerr_n while vcc falls. It runs through with self-heating off on that device (`selft=0`), with self-heating off on every HBT, and with a 1 ns maximum step. With method=trap it stops at 17.25 us.
- power, ff with best-case passives, 1.71 V, -20 C and vdig 1.32 V, stops at 2.34 us on xqerr_n, just after the ramp. With self-heating off on xqerr_n it stops on xqerr_p, with it off on every HBT it stops on the mixer's xqcas, and with method=trap it stops at the same instant. It runs through with a 1 ns maximum step.
- tia, fast at vdig 1.08 V and 85 C, stops in the supply ramp of optran on xhold.xqtop, with or without self-heating on that device and with method=trap. It runs through with an optran step of 1 ns.

These are solver failures, not the circuit. At the failing instant xqerr_n carries almost no current. In the sequence run it is saturated at 25 mV with a few microamps, and in the power run its base is at 2.7 mV, so self-heating cannot move its temperature. The runs that went through follow the failed ones up to the failing instant. With a 1 ns maximum step the sequence run gave a vdig current of 0.0083 uA, VCE 1.346 V and MOS 1.588 V, all met. The power run gave standby 0.097 uA, start-up 1.000, VCE 1.328 V, MOS 1.543 V, ramp VCE 1.646 V and ramp MOS 1.683 V, so both ramp rows are missed there as at the other cold crossings. These figures come from changed decks and are not in the table.

## Slow supply ramp

benches/ramp_slow.sp is the power testbench with vcc and vdig ramped together over 200 us with pd low, and with its windows moved to follow the ramp. The biased state is read 6 us after the ramp ends and compared with the state after pd falls again (start-up). The device voltages are taken over the ramp and until pd rises (ramp VCE and ramp MOS), then in standby and through enable. The deck also prints when the largest ramp voltages occur (vce_ramp_us, mos_ramp_us). `make ramp-slow` runs it at slow, fast and slow_hot against the rows in crossings/crossings.toml.

All three corners end in the biased state with every device inside its ratings (run X4: largest ramp VCE 1.136 V at slow_hot, ramp MOS 1.485 V at fast). Before the compensated ladder, the largest VCE at slow fell from 1.66 V with the 2 us ramp to 1.37 V with 200 us (runs X0 and X2). Only 2 us and 200 us ramps have been simulated; since the compensated ladder both meet every rating at the CI corners and the 2 us ramp at every crossing above, and the README's integration rules say so and no more.

## CPU time

In run X0 the 38 commands ran 99 simulations in 11,915 s of user CPU time (3 h 19 min). The chain took 4,837 s for its four runs, tia 4,706 s for 20 runs, lna 965 s for 20, ramp_slow 587 s for 3, power 398 s for 24, sequence 368 s for 16 and core 53 s for 12. Other simulations shared the machine, so these times are longer than on an idle one (a chain run took about 20 CPU minutes against 12). The scratch reruns for the solver failures and the device searches took another 1,161 s.
