# 17.2 GHz subharmonic receive front-end, I channel: datasheet

The block takes a 17.21 GHz signal at its 50 ohm antenna pin and delivers a 10 MHz
differential IF, mixing with the second harmonic of an 8.6 GHz LO. Because the LO runs at
half the RF, LO leakage into the RF path mixes to 8.6 GHz and not to DC. It runs from one
1.71 to 1.89 V supply and a 1.08 to 1.32 V logic supply, draws 19.8 mW at typical, and goes
to standby (under 1 uA) on one pin. Either supply may come first or go away at any time. It is built in IHP SG13G2 on npn13G2, sg13_lv MOS, rppd,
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
| vdig | logic supply | pd input and standby logic, may be off while vcc is up |
| pd | logic input | vdig-level CMOS, high for standby, any spacing of edges |
| gnd | ground | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vcc | 1.71 | 1.80 | 1.89 | V |
| vdig | 1.08 | 1.20 | 1.32 | V |
| Supply ramp time, vcc and vdig | 2 | | | us |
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
with the extracted core where it holds it (block), or the Python model (model). Run Q is
the CI run of commit 25ce6a6 (README, Results).

| Parameter | Typical | Worst | Limit | Source, run |
|---|---|---|---|---|
| Conversion gain | 40.43 dB | 38.99 dB (slow), 34.81 dB (slow sample) | at least 30 dB | chain, Q |
| Conversion gain from the model | 40.53 dB | 39.08 dB (slow) | agrees within 1.5 dB | model, Q |
| Model against chain | 0.06 dB | 0.06 dB (tt) | at most 1.5 dB | model, Q |
| Rejection of LO plus 10 MHz (8.61 GHz) | 88.7 dB, 39.8 dB over the samples | 35.7 dB (fast sample 4) | at least 25 dB | chain, Q |
| S11, 17.1 to 17.3 GHz | -28.6 dB (85 C) | -14.2 dB (slow, 85 C) | at most -8 dB | block (LNA loaded by the mixer), Q |
| LNA noise figure at 17.2 GHz | 2.09 dB (-20 C), 2.87 dB (85 C) | 3.56 dB (slow, 85 C) | at most 5.5 dB | block, .noise, Q |
| Receiver noise figure, DSB | 3.89 dB | 4.58 dB (fast) | at most 12 dB (goal) | model, estimate from .noise, Q |
| Input IP3 | -29.7 dBm | -30.4 dBm (slow) | at least -30 dBm (goal) | model, Q |
| Input IP3, two tones | -31.0 dBm | not run | | chain, `make iip3-check` (doc/two_tone_tt.txt), commit 4f626b9, before the standby rework |
| Input 1 dB compression | about -40 dBm | not run | | chain, `make sweeps` (doc/sweeps_tt.csv), commit 4f626b9, before the standby rework |
| Supply power | 19.80 mW | 28.77 mW (fast) | at most 24 mW at tt | chain, Q |
| Energy per bit at 10 Mbit/s | 1.98 nJ | 2.88 nJ (fast) | | from the power |
| Standby current, all pins, DC | 0.063 uA | 0.54 uA (fast) | at most 1 uA | block (power testbench), Q |
| Standby current 6.5 us after a supply ramp | 0.18 uA | 0.59 uA (fast) | at most 1 uA | block, Q |
| Bias settling after pd falls, to 2% | 0.39 us | 0.63 us (slow) | at most 1 us | block, from the DC standby state and after a ramp, Q |
| Bias up after the start of a 2 us supply ramp | 3.45 us | 4.51 us (slow) | | block, Q |
| Shortest standby, a 50 ns pd pulse stretched to | 1.52 us (-20 C), 2.04 us (85 C) | 6.84 us (slow) | | block (pulse testbench), Q |
| vcc current with vdig at 0 V | 0.13 uA | 0.53 uA (fast) | at most 1 uA | block (sequence testbench), Q |
| vdig current with vcc at 0 V | 0.003 uA | 0.038 uA (fast) | at most 1 uA | block, Q |
| IF DC offset, differential | -1.9 mV | -36.0 to +29.3 mV over all samples | | chain, Q |
| TIA phase margin, differential loop | 87.6 deg (-20 C) | 87.6 deg (fast, -20 C) | at least 45 deg | block, Q |
| TIA phase margin, common-mode loop | 67.8 deg (-20 C) | 66.6 deg (fast, 85 C) | at least 45 deg | block, Q |
| LO amplitude at the quad bases | 0.146 V | 0.143 V (fast) | at least 0.12 V | chain, Q |
| Largest HBT collector to emitter voltage, active | 1.32 V | 1.35 V (slow) | at most 1.5 V | chain, Q |
| Largest HBT collector to emitter voltage, standby, supply orders, pd pulses | | 1.49 V (fast) | at most 1.5 V | block, Q |

The receiver noise figure is an estimate. ngspice has no periodic noise analysis, so
the conversion stage's IF noise is taken from .noise with the LO held still. The LO
reaches the quad through capacitors, so the only still state that the pins can set is the
balanced one, with the four quad devices sharing the current. The stage's noise factor
counts the source's noise in both sidebands, and the receiver's follows by Friis from
the LNA's noise factor and available gain.

The IF DC offset over the mismatch samples was -28.4 to +11.1 mV at tt, -24.5 to -0.5 mV
at slow and -36.0 to +29.3 mV at fast (run Q). A following stage should be AC coupled or
tolerate that offset.

## Curves

Each curve is made by tools/datasheet_plots.py (`make datasheet-png`) from the chain
sweep at tt (tools/sweeps.py, `make sweeps`, whose results are in doc/sweeps_tt.csv) and
the model at tt. The sweep runs outside CI, about 50 CPU minutes. The curves were made
before the standby rework, which left the enabled receiver as it was: at tt run Q gave
40.43 dB of conversion gain and 19.80 mW against 40.42 dB and 19.80 mW in run O, the CI
run of commit fb57c9a that the curves' model run belongs to.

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

The model puts the receiver's IIP3 at -29.7 dBm at tt, -30.4 dBm at slow and -29.5 dBm at
fast (run Q). The conversion stage sets it: the LNA's own IIP3 is near -3 dBm, 26 dB above the
stage's referred to the input. Reducing the TIA's feedback resistor from 2 to 1.4 kohm
cost 3.2 dB of gain and left the stage's input IP3 unchanged (0.120 V at the mixer input
in both, scratch runs at tt with the extracted core), so the compression is in the mixer and not in the IF swing, and trading the
TIA's gain would buy no linearity. The two-tone check (`make iip3-check`, tones at 17.23
and 17.25 GHz, product at 10 MHz, doc/two_tone_tt.txt) gives -31.0 dBm at tt with the
product rising at 2.95 dB/dB between -55 and -50 dBm a tone, so the model reads 1.3 dB
high. The two-tone check ran on commit 4f626b9, whose chain gave the same conversion gain and
power at tt as run O and run Q. Two-tone levels of -40 dBm a tone and above are already in compression.

## Standby and enable

With pd high every bias current stops and every transistor stack rests on the hold, a
ladder of four diode-connected PMOS at three quarters of vcc, made a compensated divider
by 24 pF from vcc. The PMOS run near their zero temperature coefficient, so the hold is
0.74 to 0.77 of vcc in a DC standby of any length at every corner and crossing, and every
HBT stays under 1.5 V from collector to emitter in standby and through enable (1.49 V at
fast, run Q). The block draws 0.063 uA at tt and 0.54 uA at fast in a DC standby. When pd
falls the bias cell starts itself, and every supply pin's current is within 2% of its
final value 0.39 us later at tt and 0.63 us at slow, from a DC standby or after a ramp.

After both supplies are present the bias cell stays in standby for a power-on delay, and
the bias is up 3.45 us after the start of a 2 us supply ramp at tt (2.93 us at fast, 4.51
us at slow). A standby shorter than a rest timer of about the same length is stretched to
it, so that every block reaches its held state before it is enabled again: a 50 ns pd
pulse keeps the block in standby for 1.5 to 2.0 us at tt and up to 6.8 us at slow. After
a longer standby the block enables as soon as pd falls. After a shorter one the supply
currents settle to 2% only 2.25 to 3.52 us after pd falls at tt, 1.82 to 2.93 us at fast
and up to the whole 4 us window at slow (pulse testbench, run V), against the specification's
1 us; this miss stands on signoff/pending.

vdig only feeds the standby logic. While it is missing or below 0.69 to 0.88 V, that logic
runs from the hold and keeps the block in standby, so vcc then draws 0.13 uA at tt and
0.53 uA at fast, and the vdig pin carries at most 1.4 nA. With vcc at 0 V, vdig draws at
most 38 nA in either pd state. The LO must be off in standby.

## Supply rejection

vcc ripple reaches the IF as a differential error only through mismatch, and the hold
follows vcc at about 0.85 above 0.5 MHz. doc/supply_rejection.md gives the transfer from
vcc ripple to the IF, the hold and every bias and supply current from 10 kHz to 20 MHz,
nominal and over two mismatch samples at tt and fast, and the limit below.

## Integration

- vcc and vdig may rise and fall in any order and in either pd state. With either at 0 V
  the block stays in standby and each pin draws only leakage.
- At ff, 1.89 V and -20 C, vdig arriving after vcc with pd low puts 1.52 V on the mixer's
  sink cascode at the enable that follows (run X7, schematic blocks with the extracted
  core; signoff/pending).
- Tie the five vcc pins together outside the block and decouple them there. Keep the
  ripple on vcc under 10 mV peak from 10 kHz to 10 MHz and 5 mV peak from 10 to 20 MHz
  (doc/supply_rejection.md).
- pd may toggle at any spacing. A standby shorter than the rest timer is stretched to it,
  and the enable after it takes longer than 1 us.
- At 1.89 V the TIA error pair sees more than 1.5 V at ff (-20 and 85 C) and at ss with
  worst-case passives at -20 C, as the block enters or leaves a short standby, loses vdig
  while enabled, or gets vcc back with vdig up (signoff/pending).
- vcc and vdig must each take 2 us or longer to rise. A faster ramp fails: a 10 ns ramp
  puts more than 1.5 V on an HBT at ss, 1.89 V, -20 C.
- Drive the LO at 0 dBm, and keep it off in standby.
- The IF output carries up to 36 mV of differential DC offset (run Q, over the samples).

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
