# 17.2 GHz subharmonic receive front-end, I channel: datasheet

The block takes a 17.21 GHz signal at its 50 ohm antenna pin and delivers a 10 MHz
differential IF, mixing with the second harmonic of an 8.6 GHz LO. Because the LO runs at
half the RF, LO leakage into the RF path mixes to 8.6 GHz and not to DC. It runs from one
1.71 to 1.89 V supply and a 1.08 to 1.32 V logic supply, draws 19.8 mW at typical, and goes
to standby (under 1 uA) on one pin. It is built in IHP SG13G2 on npn13G2, sg13_lv MOS, rppd,
rsil and cap_cmim. Only the I channel is in this release.

```
 rf_in ──[lna]── rf ──┐                                   ┌── if_p
                      ├─[mixer_core: polyphase + mixer]─[tia]
 lo_p/lo_n ─[lo_buffer]┘      (drawn, extracted)          └── if_n
 pd, vdig ──[standby_hold]── hold, vdig_on, pd_core ──[ptat_bias]── ib to every block
```

The LNA is an inductively degenerated cascode with a coil tank. The LO buffer steps the LO
up with a series coil and shunt capacitance at each pin and drives a two-stage RC
polyphase network through emitter followers. The four phases drive a single switching
quad above a common-emitter transconductor, paired 0 with 180 and 90 with 270 degrees, so
the RF current is steered between the IF outputs at twice the LO. A transimpedance
amplifier (2 kohm and 0.4 pF feedback, with its own common-mode loop) turns the IF current
into voltage. A Delta-VBE PTAT cell feeds 50 uA to each block, and the standby hold keeps
every transistor stack inside its ratings while the block is off.

## Pins

| Pin | Type | Description |
|---|---|---|
| rf_in | RF input | antenna, 50 ohm, DC blocked inside |
| lo_p, lo_n | LO input | 8.6 GHz differential, 0 dBm from 50 ohm (25 ohm a pin), AC coupled inside |
| if_p, if_n | IF output | differential, 10 MHz, for 10 kohm between them and 2 pF from each to ground |
| vcc_bias, vcc_lna, vcc_lo, vcc_mix, vcc_tia | supply | one pin a block, tied together and decoupled outside |
| vdig | logic supply | pd input stage and standby hold level |
| pd | logic input | 1.2 V CMOS, high for standby |
| gnd | ground | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vcc | 1.71 | 1.80 | 1.89 | V |
| vdig | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| RF frequency | 17.1 | 17.21 | 17.3 | GHz |
| LO frequency, (RF - 10 MHz) / 2 | | 8.6 | | GHz |
| LO power at the pins | | 0 | | dBm |
| IF load | | 10 kohm, 2 pF a side | | |

The corners are tt (1.80 V, 27 C), slow (ss with worst-case resistors, capacitors and
HBTs, 1.71 V, -20 C, vdig 1.08 V) and fast (ff with best-case parts, 1.89 V, 85 C, vdig
1.32 V).

## Electrical characteristics

-50 dBm at 17.21 GHz, LO at 0 dBm, IF load as above. The typical column is tt, and the
worst column is the worst over tt, slow and fast and, where stated, over the eight
fixed-seed mismatch samples at each. The source of each figure is the whole I chain on
transistors with the drawn mixer core extracted (chain), a block testbench on transistors
(block), or the Python model (model). Run O is the CI run of commit fb57c9a (README,
Results).

| Parameter | Typical | Worst | Limit | Source, run |
|---|---|---|---|---|
| Conversion gain | 40.42 dB | 38.97 dB (slow), 36.41 dB (slow sample) | at least 30 dB | chain, O |
| Conversion gain from the model | 40.54 dB | 39.05 dB (slow) | agrees within 1.5 dB | model, O |
| Model against chain | 0.07 dB | 0.07 dB (tt) | at most 1.5 dB | model, O |
| Rejection of LO plus 10 MHz (8.61 GHz) | 89.6 dB, 41.8 dB over the samples | 37.2 dB (fast sample 4) | at least 25 dB | chain, O |
| S11, 17.1 to 17.3 GHz | -28.4 dB (85 C) | -14.1 dB (slow, 85 C) | at most -8 dB | block (LNA loaded by the mixer), O |
| LNA noise figure at 17.2 GHz | 2.09 dB (-20 C), 2.87 dB (85 C) | 3.55 dB (slow, 85 C) | at most 5.5 dB | block, .noise, O |
| Receiver noise figure, DSB | 3.79 dB | 4.47 dB (fast) | at most 12 dB (goal) | model, estimate from .noise, O |
| Input IP3 | -29.7 dBm | -30.4 dBm (slow) | at least -30 dBm (goal) | model, O |
| Input IP3, two tones | -31.0 dBm | not run | | chain, `make iip3-check` (doc/two_tone_tt.txt), commit 4f626b9, whose chain gave run O's conversion gain and power at tt |
| Input 1 dB compression | about -40 dBm | not run | | chain, `make sweeps` (doc/sweeps_tt.csv), commit 4f626b9, whose chain gave run O's conversion gain and power at tt |
| Supply power | 19.80 mW | 28.77 mW (fast) | at most 24 mW at tt | chain, O |
| Energy per bit at 10 Mbit/s | 1.98 nJ | 2.88 nJ (fast) | | from the power |
| Standby current, all pins | 0.09 uA | 0.40 uA (fast) | at most 1 uA | block (power testbench), O |
| Bias settling after pd falls, to 2% | 0.38 us | 0.61 us (slow) | at most 1 us | block, O |
| IF DC offset, differential | -1.9 mV | -24.2 to +56.5 mV (fast samples) | | chain, O |
| TIA phase margin, differential loop | 87.6 deg (-20 C) | 87.4 deg (fast, -20 C) | at least 45 deg | block, O |
| TIA phase margin, common-mode loop | 67.4 deg (-20 C) | 67.2 deg (fast, 85 C) | at least 45 deg | block, O |
| LO amplitude at the quad bases | 0.146 V | 0.143 V (fast) | at least 0.12 V | chain, O |
| Largest HBT collector to emitter voltage, active | 1.32 V | 1.35 V (slow) | at most 1.5 V | chain, O |

The receiver noise figure is an estimate. ngspice has no periodic noise analysis, so
the conversion stage's IF noise is taken from .noise with the LO held still. The LO
reaches the quad through capacitors, so the only still state that the pins can set is the
balanced one, with the four quad devices sharing the current. The stage's noise factor
counts the source's noise in both sidebands, and the receiver's follows by Friis from
the LNA's noise factor and available gain.

The IF DC offset over the mismatch samples was -18.7 to +33.3 mV at tt, -21.2 to +21.7 mV
at slow and -24.2 to +56.5 mV at fast (run O). A following stage should be AC coupled or
tolerate 60 mV.

## Curves

Each curve is made by tools/datasheet_plots.py (`make datasheet-png`) from the chain
sweep at tt (tools/sweeps.py, `make sweeps`, whose results are in doc/sweeps_tt.csv) and
the model at tt. The sweep runs outside CI, about 50 CPU minutes.

![conversion gain and S11 against RF frequency](datasheet_gain_s11.png)

Conversion gain is flat within 0.04 dB over 17.1 to 17.3 GHz (40.49 to 40.45 dB on the
chain, LO tracking at (RF - 10 MHz) / 2). The model follows the LNA alone across the band,
so it is flat and 0.07 dB high (the model at tt of commit fb57c9a).

![LNA noise figure against frequency](datasheet_lna_nf.png)

![IF output against input power](datasheet_if_power.png)

The IF compresses by 1 dB near -40 dBm available and by 2.7 dB at -35 dBm, where the
model's third-order compression gives 3.0 dB. The model's IIP3 is -29.7 dBm at tt, and a
two-tone run of the chain gives -31.0 dBm (below).

![conversion gain against LO drive](datasheet_cg_lo.png)

Conversion gain falls by 1.7 dB when the LO drops from 0 to -3 dBm and by 4.5 dB at
-6 dBm, and rises by 0.9 dB at +3 dBm. Only 0 dBm has been run at the corners.

## Linearity

The model puts the receiver's IIP3 at -29.7 dBm at tt, -30.4 dBm at slow and -29.6 dBm at
fast (run O). The conversion stage sets it: the LNA's own IIP3 is near -3 dBm, 26 dB above the
stage's referred to the input. Reducing the TIA's feedback resistor from 2 to 1.4 kohm
cost 3.2 dB of gain and left the stage's input IP3 unchanged (0.120 V at the mixer input
in both, scratch runs at tt with the extracted core), so the compression is in the mixer and not in the IF swing, and trading the
TIA's gain would buy no linearity. The two-tone check (`make iip3-check`, tones at 17.23
and 17.25 GHz, product at 10 MHz, doc/two_tone_tt.txt) gives -31.0 dBm at tt with the
product rising at 2.95 dB/dB between -55 and -50 dBm a tone, so the model reads 1.3 dB
high. The two-tone check ran on commit 4f626b9, whose chain gave the same conversion gain and
power at tt as run O. Two-tone levels of -40 dBm a tone and above are already in compression.

## Standby and enable

With pd high every bias current stops and every transistor stack rests on the hold, a
four-diode ladder at three quarters of vcc made a compensated divider by 24 pF from vcc,
which keeps every HBT under 1.5 V from collector to emitter at the three corners (1.434 V
at fast, run O) and through a 2 us supply ramp (1.343 V). At ff with worst-case passives,
1.89 V, -20 C and vdig 1.08 V the TIA error pair reaches 1.501 V as pd rises, which stands
open in the sign-off (crossings, run X4). The block draws 0.09 uA at tt and 0.40 uA at
fast. When pd falls the bias cell starts itself, and every supply pin's current is within
2% of its final value 0.38 us later at tt and 0.61 us at slow. The LO must be off in
standby. vdig only feeds the pd input stage and the hold switches; with vcc at 0 V it
draws under 13 nA in either pd state.

## Integration

- vdig must be valid before vcc rises. vcc may then rise and fall in either pd state.
- Tie the five vcc pins together outside the block and decouple them there.
- Supply ramps of 2 us and 200 us have been simulated, and both end biased with every
  device inside its ratings (the 2 us ramp at the three corners and every crossing, the
  200 us ramp at slow, fast and ss at 85 C; runs O and X4). Faster ramps have not been
  simulated.
- Drive the LO at 0 dBm, and keep it off in standby.
- The IF output carries up to 30 mV of differential DC offset.

## Changes from the 2.5 V original

| Item | Original | This block | Why |
|---|---|---|---|
| Supply | 2.5 V | 1.71 to 1.89 V | npn13G2 breaks down near 1.6 V from collector to emitter, and no HBT may see more than 1.5 V at the top supply |
| Switching | stacked switching quads | one switching level, a quad of four HBTs on 0, 90, 180 and 270 degrees | two levels do not fit in 1.71 V with headroom for the transconductor |

## Core layout

The mixer core (polyphase network and mixer) is drawn by layout/mixer_core.py from the
kit's PCells and is mirror symmetric about the differential axis. It measures 54.0 by
169.0 um (9128 um2), its extracted wiring adds 334.6 fF, and the LO phases at the quad
bases are within 0.78 degrees of quadrature at worst (runs F and J). Coils stay outside.

![mixer core layout](mixer_core_layout.png)
