# The chain testbench ran without Newton

The chain testbench gave `optran 1 1 1 0.5n 4u 2u` and then `reset` before its transient. The reset re-reads the circuit and throws away the first three settings of optran (Newton, gmin steps, source steps), so the operating point followed `.options noopiter`: no Newton at all, then gmin stepping, then source stepping, then the supply ramp. The model's chain deck had the same order. The tia, lna and model LNA and conversion decks put optran after their reset and were not affected.

In run P0 of the CPU time document (copies of the chain deck of commit ce09833 with 10 ps of transient, at the 28 corners and samples of CI), 11 runs went on to the ramp and the other 17 ended in gmin stepping. Source stepping never found the operating point, in these runs or in any other tried while looking for the cause. Whether gmin stepping succeeds changes from sample to sample with no pattern, and so does the state it leaves: a run that ends in the ramp is 4 us after power-up, where the hold is still 2 mV above its DC value, while gmin stepping finds the DC state. Both states give the same figures within the tolerances of the chain's settings, except the largest MOS voltage at slow, which a leakage-level node sets in the cold, and the 69 dB rejection of one slow sample (CPU time, 'Figures before and after').

The fix puts optran after the reset, with Newton on and source stepping off (`optran 1 1 0`), and the receiver's starting guess now holds the temperature rise of every HBT. Newton then converges at slow in four of nine runs and at fast and -20 C, in about half a second, and seven of the 28 runs end in the ramp (run C2).

Newton still fails at 27 and 85 C. A single npn13G2 with all four terminals at 0 V makes Newton fail from about 20 C upwards (NaN in the temperature limiting with self-heating on, no convergence with it off), while at -20 C it converges. The receiver has such devices by design: the drawn core's shorted dummies, the mixer's hold clamp with 20 mV across it, and the supply detector's reverse diode. This is why the slow corner converges and the warm ones need gmin stepping or the ramp. Removing the dummy and the detector's reverse diode from a scratch copy did not make Newton converge at tt, so more than one device takes part.
