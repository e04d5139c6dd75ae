# The receiver model

In run Q, the CI run of commit 25ce6a6 (README, Results), the model's conversion gain was
40.53 dB at tt and 39.08 dB at slow against the chain's wanted tone at 40.48 and 39.03 dB,
so model_agreement was at most 0.057 dB, and the model gave a receiver noise figure of
3.89 dB at tt (4.58 dB at fast, an estimate from .noise) and an IIP3 of -29.7 dBm at tt and
-30.4 dBm at slow. The rest of this page describes the model and gives its figures from
run O, before the standby rework.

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
transient (doc/cpu_time.md).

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

Run O is the CI run of commit fb57c9a, whose results the README gave before the standby rework. The figures of the present release are in the README, section Results. In run K (commit 0fcef12) the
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
