# CPU time

CI (`bash .ci/run`, which calls `make test` and signs off both configurations) must finish
within 30 minutes on this 8-core machine, and its user CPU time must stay at 160 CPU
minutes or less. CI may run on a developer's machine with 2 cores and a 120-minute limit,
and the Q channel will add about a quarter to every chain run, so the CPU time is the
budget that matters. The chain testbench takes most of it: 28 runs of the whole receiver
on the extracted core (tt, slow and fast, eight mismatch samples at each, and fast at
-20 C), about 86% of the 196 CPU minutes of run P before this change.

Every figure in this document comes from the schematic netlists of the blocks with the
drawn mixer core extracted (capacitance only), as signoff simulates them.

## Where the time goes

| Testbench | CPU time a run | Runs in CI | Run |
|---|---|---|---|
| chain | 89 s on average, 75 to 107 s in C1 | 28 | C2, C1 |
| chain, before this change | 84 to 213 s, 129 s on average | 28 | C0 |
| model | 193 s a corner at tt: conversion stage 134 s, LNA 22 s, the chain's wanted tone 37 s | 3 | M0 |
| tia | 81 s for both temperatures at tt | 6 | T0 |
| lna | 84 s for the six, 5 to 26 s a run in L0 | 6 | L1, L0 |
| power | about 21 s | 4, and 3 for the planted fault | user time at commit 53ea0e8 |
| sequence | about 20 s | 3 | user time at commit 53ea0e8 |

A chain run spends about 90% of its time in its 175 ns transient (35000 steps of 5 ps at
about 3.8 Newton iterations each), and most of that in loading the devices (75 of 109 s
at tt with Sparse in run K1). The rest is the operating point, which took 3 to 5 s when
gmin stepping found it and 20 to 32 s when it fell back to the supply ramp, each with
about a second of reading the netlist (run P0).

The runs were made on 2026-12-22 with other simulations sharing the machine (load 8 to
36 on 8 cores), so each time is inflated as it is in CI, where eight simulations run
together. Runs that are compared here ran at the same time.

## Operating point of the chain

The chain testbench gave optran before its reset, and the reset throws away optran's
first three settings, so the deck never tried Newton and always tried source stepping
(doc/notes, 'The chain testbench ran without Newton'). optran now follows the reset with
Newton on and source stepping off, and the receiver's starting guess
(benches/rx_nodeset.inc) holds the temperature rise of every HBT as well as every net.

| Route to the operating point, 28 CI runs | Newton | gmin stepping | Supply ramp | Run |
|---|---|---|---|---|
| before: gmin, source stepping, ramp | 0 | 17 | 11 | P0 |
| after: Newton, gmin stepping, ramp | 5 | 16 | 7 | C2 |

Newton now converges in four of the nine slow runs and in the fast run at -20 C, in half
a second. It does not converge at 27 or 85 C, because a zero-biased npn13G2 makes Newton
fail above about 20 C, and the receiver holds several (the note above). Which runs end in
gmin stepping and which in the ramp changes from sample to sample with no pattern, and
a small change to the starting guess moves a run from one to the other.

## Solver

The chain and the model's chain deck use KLU instead of Sparse. At tt, on the same deck
and the same route, a chain run took 86.4 s against 114.2 s and printed the same figures
in every digit except the nominal rejection, 89.150 against 89.165 dB (run K1). KLU is not
used where the deck runs .noise (lna, model LNA and conversion stage), because it is
known to fail there. Nor is it used in the tia testbench: its supply ramp ran for more
than ten minutes at tt with KLU, and the whole run takes about 40 s with Sparse (run T1,
and doc/notes, 'TIA phase margins depend on what ngspice tried before the ramp').

## Figures before and after

Every run of both columns passed the chain's bias check, and none stopped on 'timestep
too small'. The rejection at each corner without mismatch is the floor of a symmetric
netlist and is not held to the 0.2 dB of the chain's settings. Route is the way each run
found its operating point, before and after.

| Run | Route | Gain, dB | Rejection, dB | Power, mW | VCE, V | MOS, V | LO amplitude, V | IF offset, mV |
|---|---|---|---|---|---|---|---|---|
| tt | ramp / ramp | 40.418 / 40.418 | 89.579 / 89.579 | 19.8035 / 19.8035 | 1.31753 / 1.31753 | 1.31033 / 1.31033 | 0.14606 / 0.14606 | -1.88885 / -1.88885 |
| tt sample 1 | gmin / gmin | 39.756 / 39.756 | 43.088 / 43.088 | 18.2478 / 18.2478 | 1.31866 / 1.31866 | 1.31077 / 1.31077 | 0.144439 / 0.144439 | -15.1357 / -15.1357 |
| tt sample 2 | gmin / gmin | 38.787 / 38.787 | 44.162 / 44.162 | 17.4252 / 17.4252 | 1.29869 / 1.29869 | 1.31064 / 1.31064 | 0.145851 / 0.145851 | -1.59409 / -1.59409 |
| tt sample 3 | gmin / gmin | 38.719 / 38.719 | 65.229 / 65.229 | 19.3681 / 19.3681 | 1.32372 / 1.32372 | 1.31115 / 1.31115 | 0.142001 / 0.142001 | -4.44924 / -4.44924 |
| tt sample 4 | gmin / gmin | 41.287 / 41.287 | 42.034 / 42.034 | 21.3847 / 21.3847 | 1.31856 / 1.31856 | 1.31011 / 1.31011 | 0.145806 / 0.145806 | -18.675 / -18.675 |
| tt sample 5 | gmin / gmin | 41.805 / 41.805 | 49.385 / 49.385 | 19.8844 / 19.8844 | 1.32078 / 1.32078 | 1.30918 / 1.30918 | 0.146416 / 0.146416 | 15.5818 / 15.5818 |
| tt sample 6 | ramp / gmin | 40.385 / 40.381 | 53.704 / 53.699 | 22.8258 / 22.8179 | 1.33063 / 1.33062 | 1.31414 / 1.31413 | 0.145588 / 0.145587 | -12.7445 / -12.7468 |
| tt sample 7 | gmin / gmin | 42.172 / 42.172 | 62.500 / 62.500 | 22.9631 / 22.9631 | 1.34425 / 1.34425 | 1.31371 / 1.31371 | 0.142938 / 0.142938 | 33.3093 / 33.3093 |
| tt sample 8 | gmin / gmin | 39.254 / 39.254 | 41.795 / 41.795 | 19.0513 / 19.0513 | 1.33089 / 1.33089 | 1.31246 / 1.31246 | 0.141933 / 0.141933 | -2.71191 / -2.71191 |
| slow | ramp / ramp | 38.967 / 38.970 | 85.175 / 85.620 | 13.9571 / 13.9583 | 1.34886 / 1.34883 | 1.11225 / 1.12844 | 0.146518 / 0.146521 | -7.34020 / -7.33657 |
| slow sample 1 | ramp / ramp | 38.346 / 38.349 | 42.219 / 42.248 | 12.8660 / 12.8671 | 1.34790 / 1.34786 | 1.11277 / 1.12895 | 0.144610 / 0.144613 | -21.1913 / -21.1901 |
| slow sample 2 | ramp / Newton | 36.890 / 36.898 | 43.559 / 43.565 | 12.2966 / 12.2991 | 1.32928 / 1.32923 | 1.11260 / 1.12876 | 0.143468 / 0.143471 | -13.4719 / -13.4786 |
| slow sample 3 | ramp / ramp | 36.406 / 36.413 | 47.046 / 47.065 | 13.6529 / 13.6540 | 1.35107 / 1.35104 | 1.11265 / 1.12884 | 0.139668 / 0.139671 | -9.79182 / -9.79294 |
| slow sample 4 | ramp / Newton | 39.942 / 39.946 | 42.376 / 42.381 | 15.0586 / 15.0558 | 1.35095 / 1.35069 | 1.11211 / 1.12829 | 0.145819 / 0.145867 | -16.6049 / -16.6272 |
| slow sample 5 | gmin / gmin | 40.922 / 40.922 | 50.667 / 50.667 | 14.0386 / 14.0386 | 1.35183 / 1.35183 | 1.12759 / 1.12759 | 0.146127 / 0.146127 | 5.82503 / 5.82503 |
| slow sample 6 | ramp / Newton | 38.412 / 38.409 | 51.785 / 51.779 | 16.0889 / 16.0804 | 1.36132 / 1.36111 | 1.11546 / 1.13162 | 0.146017 / 0.146031 | -13.1006 / -13.1180 |
| slow sample 7 | ramp / Newton | 41.268 / 41.265 | 68.971 / 68.756 | 16.2033 / 16.1944 | 1.37195 / 1.37178 | 1.11507 / 1.13123 | 0.142469 / 0.142471 | 21.7316 / 21.7062 |
| slow sample 8 | ramp / ramp | 37.269 / 37.274 | 39.024 / 39.027 | 13.4392 / 13.4403 | 1.35797 / 1.35793 | 1.11384 / 1.13002 | 0.141505 / 0.141508 | -9.88984 / -9.88621 |
| fast | gmin / gmin | 41.060 / 41.060 | 88.442 / 88.442 | 28.7747 / 28.7747 | 1.27412 / 1.27412 | 1.47774 / 1.47774 | 0.142672 / 0.142672 | 4.37638 / 4.37638 |
| fast sample 1 | gmin / gmin | 40.370 / 40.370 | 38.504 / 38.504 | 26.4964 / 26.4964 | 1.27704 / 1.27704 | 1.47723 / 1.47723 | 0.141377 / 0.141377 | -12.3515 / -12.3515 |
| fast sample 2 | gmin / gmin | 39.859 / 39.859 | 40.266 / 40.266 | 25.2613 / 25.2613 | 1.25413 / 1.25413 | 1.47940 / 1.47940 | 0.142509 / 0.142509 | 7.03569 / 7.03569 |
| fast sample 3 | gmin / gmin | 40.080 / 40.080 | 50.958 / 50.958 | 28.1452 / 28.1452 | 1.28442 / 1.28442 | 1.48213 / 1.48213 | 0.140029 / 0.140029 | 0.04427 / 0.04427 |
| fast sample 4 | gmin / ramp | 41.806 / 41.806 | 37.157 / 37.157 | 31.1417 / 31.1424 | 1.27545 / 1.27544 | 1.47591 / 1.47590 | 0.142407 / 0.142406 | -24.1500 / -24.1513 |
| fast sample 5 | gmin / gmin | 41.840 / 41.840 | 44.463 / 44.463 | 28.8700 / 28.8700 | 1.27790 / 1.27790 | 1.47389 / 1.47389 | 0.142684 / 0.142684 | 29.0098 / 29.0098 |
| fast sample 6 | gmin / gmin | 41.418 / 41.418 | 48.032 / 48.032 | 33.1679 / 33.1679 | 1.28874 / 1.28874 | 1.48110 / 1.48110 | 0.142160 / 0.142160 | -11.3163 / -11.3163 |
| fast sample 7 | gmin / gmin | 42.226 / 42.226 | 54.916 / 54.916 | 33.3685 / 33.3685 | 1.30423 / 1.30423 | 1.48253 / 1.48253 | 0.140286 / 0.140286 | 56.5101 / 56.5101 |
| fast sample 8 | gmin / ramp | 40.370 / 40.371 | 39.248 / 39.249 | 27.6789 / 27.6797 | 1.29012 / 1.29009 | 1.48213 / 1.48212 | 0.139703 / 0.139699 | 5.51409 / 5.51597 |
| fast, -20 C | ramp / Newton | 42.245 / 42.248 | 91.715 / 93.995 | 24.4918 / 24.4948 | 1.29087 / 1.29086 | 1.32011 / 1.32011 | 0.144396 / 0.144397 | 2.47538 / 2.47752 |

Before is run C0, after is run C2. Conversion gain moved by 0.008 dB or less, the
rejection of the mismatch samples by 0.03 dB or less except slow sample 7, power by
0.055% or less, VCE by 0.02% or less, the LO amplitude by 0.033% or less and the IF
offset by 0.134% or less (22 uV at slow sample 4). Two figures moved by more than the
0.2 dB or 0.2% of the chain's settings:

- The largest MOS voltage at slow rose by 16 mV (1.46%) in every slow run. It is the
  supply detector's node det in the standby hold, which leakage sets in the cold and
  which takes far longer than a microsecond to settle. After the old route's ramp det
  sat at 1.112 V, while the DC solution puts it at 1.128 to 1.132 V, and so does the
  new route whether it ends in Newton or in the ramp (slow sample 5, which found its
  operating point by gmin stepping before and after, reads 1.12759 V in both). The
  row mos_voltage_active is set at fast (1.478 V), which did not move.
- The rejection of slow sample 7 fell by 0.215 dB, from 68.971 to 68.756 dB, where the
  image tone's IF is a few hundred microvolts. This run went from the ramp to Newton,
  so it now starts from the DC state instead of 4 us after power-up.

A run that ends in the ramp starts about 2 mV of hold voltage and 1.5% of bias-cell
current away from the DC state (tt sample 1 by both routes, on the decks of run P0).
The table shows this to be harmless, and CI mixed both kinds of run before this change
too.

The lna testbench reads the same starting guess. Its six runs at tt, slow and fast
printed the same noise figure, gain and S11 in every digit before and after (runs L0 and
L1). The model's chain deck gave conversion gains of 40.469, 39.005 and 41.100 dB at tt,
slow and fast against 40.466, 39.002 and 41.100 dB before (runs M0 and M1), and took 136 s
against 181 s for the three. The whole model bench at tt gave model_agreement 0.069 dB
against 0.072 dB and the same noise figure and IIP3 (runs M1 and M0).

## Estimate for CI

Run C2 took 2677 s of user time for its 30 runs (the 28 of CI, and tt and slow at -20 C),
89 s a run, and run C0 3614 s for the 28 of CI, 129 s a run. C1's eight runs, made at the
same time as the first eight of C0, took 0.71 of their time. With the chain at 0.70 of its
former time and everything else unchanged, run P's 196 CPU minutes become about 146, and
the Q channel's quarter on the chain would bring them to about 175. On a 2-core machine
that is about 90 minutes of wall time.

Run Q, the CI run of commit 25ce6a6 in a fresh clone with nothing else running, measured
it: 15 min 12 s of wall time and 103.9 minutes of user CPU time, both configurations in
SIGNOFF PASS. That commit also carries the standby rework, whose testbenches step at 1 ns
at most and cost more than before: in run Q a power run took 65 to 79 s, a sequence run
147 to 175 s and a pulse run 37 to 69 s of wall time (README, Testbenches and CPU time),
about 21 minutes for their 19 runs and the 3 fault runs together. The chain's 28 runs
took 3677 s of wall time together (110 to 161 s each), the model 764 s, tia 274 s and lna
116 s. On a 2-core machine 104 CPU minutes are about 55 minutes of wall time, and the Q
channel's quarter on the chain would add about 15 CPU minutes.

## After a cell change

After any change to cells/, run `python3 tools/nodeset.py` and commit
benches/rx_nodeset.inc with the cell, as well as `python3 tools/probes.py` as before.
The chain, lna and model chain testbenches and the two-tone deck read the starting guess.
A stale guess is still only a start for Newton and gmin stepping, the chain's bias check
stands after it, a run that cannot use it ends in the supply ramp, and a net that no longer exists is
skipped with ngspice's warning 'Nodeset on non-existent node'. What it costs is about
15 s of CPU time for each chain run that falls back on the ramp. To see how often that
happens, count the runs whose log holds 'Transient op started' in
`signoff sim signoff/rx.toml chain --corner tt,slow,fast --samples 8 -j 3`. With this
change's starting guess it was 7 of 28 (run C2).

## Runs

| Run | What | Command | Commit |
|---|---|---|---|
| C0 | the 28 CI chain runs, before | scratch copies of the deck that `signoff sim signoff/rx.toml chain --corner tt --samples 0 -j 1` wrote, set to each corner and sample with the kit sections, seed, temperature and supplies that signoff writes (the same as its own slow deck but for the title line), each run by `ngspice -b` and `python3 benches/ifdft.py`, three at a time, GNU time's user time | ce09833 |
| C1 | tt, slow, fast, tt and slow samples 1 and 4, fast at -20 C, after | as C0, on the decks of C2, at the same time as C0's first eight | working tree of this change |
| C2 | the 28 CI chain runs and tt and slow at -20 C, after | `signoff sim signoff/rx.toml chain --corner tt,slow,fast --samples 8 -j 3` | working tree of this change |
| P0 | the operating point alone, before | C0's decks with a 10 ps transient | ce09833 |
| K1 | Sparse against KLU at tt | C1's tt deck with and without KLU, side by side, `rusage everything` at the end | working tree of this change |
| L0, L1 | lna at tt, slow and fast, before and after | L1: `signoff sim signoff/rx.toml lna --corner tt,slow,fast --samples 0 -j 3`; L0: its decks with the former starting guess | ce09833 and this change |
| M0, M1 | the model bench at tt, and its chain deck at tt, slow and fast, before and after | `signoff sim signoff/rx.toml model --corner tt --samples 0 -j 1`, and the chain deck by `ngspice -b` with the corner's header | ce09833 and this change |
| T0 | tia at tt | `signoff sim signoff/rx.toml tia --corner tt --samples 0 -j 1` | ce09833 |
| T1 | tia at tt by other routes and with KLU | T0's decks with the optran line or the options changed, each by `ngspice -b`, two at a time | ce09833 |
| Q | the whole CI | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone, under GNU time | 25ce6a6 |
| R | the whole CI again, 14 min 59 s and 103.4 CPU minutes, the same figures | as Q | 29cff2a |

## Runs before this change

Run O, `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit fb57c9a with
nothing else running, took 30 min 20 s of wall time and ended green, 20 s over the budget
(its user CPU time was not recorded). Run P, the same command on commit 4cc7d8e (the same
cells and testbenches, with the documents of run O), took 27 min 33 s of wall time and
196 min 26 s of user CPU time, ended green with both configurations in SIGNOFF PASS and
gave the same figure in every row. The budget is met in run P, with under 3 minutes to
spare and a run-to-run spread on this machine of the same size. The chain's 28 runs took
10100 s of wall time together (244 to 531 s each), the model 1737 s and the tia 572 s;
the rx sign-off's spec step took 1724 s. The CI run that landed commit b1ac9e3 took
1531 s (25 min 31 s) on CI's machine, where run N of the same commit took 31 min 7 s here.

Run K, `bash .ci/run` in a fresh clone of commit 0fcef12 with nothing else running, took
34 min 39 s of wall time and 240 min 50 s of user CPU time and ended green, missing the
30-minute budget, which then stood on signoff/pending until run P. The model added
1813 s of run time (its three corners took 624, 753 and 434 s), but the chain's 28 runs
also took 10873 s together against 8957 s in run J with the same decks, and the short
sequence runs 28 to 30 s against 18 to 20 s, so the same work ran slower than in run J.
Run J, the CI run of commit 7e566a0 (before the model), took 24 min 5 s and 173 min 10 s,
and run H (commit 0f371f3) 42 min 54 s and 277 min 32 s. The chain took 8957 s in run J
against about 13900 s in run H, and the tia runs 1087 s against 2372 s; the two changes
that did it are described below. Had the chain run as fast as in run J, run K would
still have taken about 30 minutes. Run L, the CI run of commit 2961622 (run K's files
with a stricter record reader in benches/ifdft.py), took 32 min 41 s and 225 min 49 s of
user CPU time, ended green with the same last lines, and gave the same figures.

Before run P the README's table gave these CPU times: chain about 200 to 240 s a run
(wall time of `signoff sim signoff/rx.toml chain --corner tt -j 2` at commit 7e566a0,
tt 202 s with three other simulations running, and 232 to 496 s a run in run J), lna
45 s a run (user time of `signoff sim signoff/rx.toml lna --corner tt` at commit
5a69353), model 430 to 750 s a corner (wall time in run K with eight simulations
running, 491, 712 and 534 s in run O), tia about 100 s a run (user time of
`signoff sim signoff/rx.toml tia --corner tt -j 1` at commit fb57c9a, 202 s for both
temperatures).

### Chain settings

The chain dominates CI: 28 runs (tt, slow and fast, eight mismatch samples at each, and
fast at -20 C), each of two transients of the whole receiver on the extracted core. CI of
commit f7e9907 took 74 minutes, 73 of them in the chain, with Gear steps of at most 2 ps
and 30 ns of settling. The transients were then shortened, and each change was first
shown to move conversion gain and the rejection of mismatch samples by less than 0.2 dB
at tt and slow. The nominal rejection at every corner is the floor of a symmetric
netlist (86 to 100 dB with any of these settings) and moves by several dB with any
solver setting, so it is not a measure of the settings.

| Settings | tt gain | tt sample 1 gain, rejection | tt sample 4 gain, rejection | slow gain | slow sample 1 gain, rejection | slow sample 4 gain, rejection | Run |
|---|---|---|---|---|---|---|---|
| Gear, 2 ps, 30 ns settling (before) | 40.371 | 39.124, 51.577 | 39.331, 38.359 | 38.900 | 37.425, 51.448 | 37.408, 37.610 | S0 |
| trapezoidal, 2 ps, 30 ns | | | 39.482, 38.546 | | | | S1 |
| trapezoidal, 4 ps, 30 ns | 40.474 | | 39.435, 38.496 | 39.006 | | 37.515, 37.725 | S1 |
| trapezoidal, 4 ps, 20 ns | | | 39.434, 38.492 | | | 37.514, 37.726 | S1 |
| trapezoidal, 5 ps, 20 ns | 40.433 | 39.191, 51.718 | 39.391, 38.443 | 38.948 | 37.474, 51.603 | 37.452, 37.536 | S1 |
| trapezoidal, 6 ps, 30 ns | 40.375 | | 39.331, 38.361 | 38.868 | | 37.368, 37.283 | S1 |
| trapezoidal, 8 ps, 30 ns | | | 39.202, 38.094 | | | 37.184, 36.693 | S1 |
| Gear, 3 ps, 30 ns | 40.044 | | 38.998, 37.910 | | | 37.028, 36.918 | S1 |
| trapezoidal, 5 ps, 20 ns, TIA holds on vref | | | 39.406, 38.444 | | | 37.483, 37.547 | S2 |
| trapezoidal, 5 ps, 15 ns, TIA holds on vref | | | 39.405, 38.438 | | | 37.482, 37.541 | S2 |
| the same, CI of commit 0f371f3 | 40.449 | 39.210, 51.690 | 39.405, 38.438 | 38.969 | 37.500, 51.620 | 37.484, 37.540 | H |
| one transient, image tone then wanted tone, wanted fitted over half a period | 40.418 | 39.181, 51.664 | 39.351, 38.384 | 38.967 | 37.499, 51.620 | 37.457, 37.515 | S3, J |

Gains and rejections in dB. S0 is the CI run of commit f7e9907. S1 are scratch copies of
the decks that S0 wrote, with only the method, step and settling changed and the same
post-processing. S2 are scratch copies of the decks of the CI run of commit 53ea0e8,
whose TIA input holds return to vref, with only the settling changed. With trapezoidal
steps of 5 ps and 20 ns of settling every figure moved by 0.16 dB or less against S0 (the
largest, the rejection of slow sample 1, by 0.155 dB), and going from 20 to 15 ns moved
none by more than 0.006 dB. 6 ps moved the rejection of slow sample 4 by 0.33 dB and was
refused. The trapezoidal figures converge as the step shrinks, while Gear's damping at
17 GHz lowered both figures by about 0.1 to 0.5 dB at 2 ps, so the present figures are
closer to the converged ones than the earlier ones were. The same scratch runs put the
CPU time of one chain run at tt at about 360 s with 5 ps steps against about 900 s
before; both under a full machine. A tolerance of 2e-3 instead of 1e-3, or vntol of
10 uV, saved nothing measurable, and neither did abstol of 1 nA: the transient takes
about 3.7 Newton iterations at each of its 23000 points, whatever the tolerance.

That left the length of the record. Until run H each chain run made two transients of
115 ns, one a tone, each with its own supply-ramp operating point (about 40 s at tt).
Now one transient carries both tones: the image tone (8.61 GHz) from the start, ended
after exactly 990 of its periods (114.98 ns) by an inverted copy of itself, and the wanted
tone (17.21 GHz) from that instant. The image tone's IF is read as before, by a DFT over
the whole IF period before the switch, because it rides on a 20 MHz product (the image
tone's second harmonic on the LO's second harmonic) of 0.25 to 0.36 mV, which a shorter
window cannot separate from a 1 mV tone. The wanted tone's IF, 70 to 120 mV, is fitted
over half an IF period from 10 ns after the switch, with DC and the IF's second harmonic
in the fit. The record is 175 ns with one operating point instead of 230 ns with two.
Row S3 holds scratch runs of this deck on the decks of run H (tt, tt sample 4, slow
samples 1 and 4, with a 230 ns record from which each window was read): the whole-period
DFT of the wanted tone after the switch agreed with run H within 0.003 dB, and the
half-period fit moved conversion gain and rejection by 0.055 dB or less (0.095 dB with
5 ns of settling, 0.04 dB with 15 ns). Against the decks of run H, the fit alone on the
first half period of the wanted run moved them by 0.04 dB or less over all 28 runs,
while a half-period fit of the image tone moved the rejection of some samples by more
than 1 dB, so it was refused. Run J gave the same figures as S3 in every digit, and
the row's tt sample 1 and slow figures are from run J alone. The samples of these rows
were drawn on earlier cells and differ from those of runs C0 and C2.

### TIA settings

The tia testbench measures each loop with Tian's two injections, so it used to solve
four loop analyses and one transimpedance analysis, each on its own supply-ramp
operating point. After a ramp ngspice-45 leaves every source at 0 V for the next
analysis, so each analysis starts from a reset. The differential quantities are the odd
part of the two halves and the common-mode ones the even part, so the differential and
common-mode voltage injections now share one analysis and the two current injections
another. On this bench the two halves differ only by the extracted core's wiring.
Against four separate analyses the shared ones moved the differential phase margin by
0.028 deg at tt and 85 C and by 0.027 deg at tt and -20 C, and left the common-mode
margin, both loop gains at 10 kHz and the transimpedance unchanged in every printed
digit (scratch runs on the decks of run H). When a ramp step leaves the input pair's gpi
unsound, the step that worked leads the next analysis, because the same ramp gives the
same state: at tt and -20 C every 1 ns ramp gave gpi at 7.04 times ib/VT.

| tt | DM margin | CM margin | Transimpedance | Run |
|---|---|---|---|---|
| 85 C, five analyses | 90.441 deg | 86.301 deg | 3554.35 ohm | H |
| 85 C, three analyses | 90.413 deg | 86.301 deg | 3554.35 ohm | J |
| -20 C, five analyses | 88.927 deg | 82.078 deg | 3536.52 ohm | H |
| -20 C, three analyses | 88.900 deg | 82.078 deg | 3536.52 ohm | J |

The route before the ramp also moves these figures at 85 C by up to 13 degrees of
common-mode margin (doc/notes, 'TIA phase margins depend on what ngspice tried before
the ramp'), which is why the tia testbench keeps its route and Sparse.
