# The hold capacitor and the ramp operating point

With the 24 pF capacitor straight from vcc to the hold, the tia testbench found no operating point at fast and -20 C. Every supply ramp of optran either stopped on 'timestep too small' after "The temperature limiting function received NaN" (1 and 2 ns steps over the 2 us ramp, and 1 ns steps over ramps of 1, 3 and 6 us) or ended in the unsound small-signal state of the note on small-signal parameters after the supply-ramp operating point (0.5 and 0.25 ns steps, gpi 6 to 22 times ib/VT). The lna testbench failed the same way at fast and -20 C in one order of the LNA's and LO buffer's capacitor lines and passed in the other. The plain transients of the power and sequence testbenches, which ramp the same supplies, ran at every corner.

Tried on a scratch copy of the failing tia deck (first analysis, 1 ns ramp):

| Change | Result |
|---|---|
| no capacitor | no NaN (the gpi check then picks a step, as before) |
| the capacitor as four parallel MIM devices, or as an ideal 24 pF | NaN |
| optran with gmin and source stepping off | NaN |
| self-heating off in every npn13G2 (diagnosis only) | no NaN, gpi 6 times ib/VT |
| 1 kohm in series with the capacitor | no NaN, gpi 5.7 times ib/VT |
| 10 kohm in series with the capacitor | sound operating point |

So the capacitor itself, not the MIM model, drives the ramp into the failure: it couples each step of the ramp straight into the hold ladder and the bases on the hold. With 10 kohm in series the hold still follows vcc through a 2 us ramp (240 ns time constant), and the resistor also bounds the surge into the ladder's diodes at a real supply edge, so it stays in the cell. At tt, slow and fast the lna and tia testbenches then found sound operating points at both temperatures, and the power and sequence figures moved by at most 35 mV (hbt_vce_standby at fast, 1.399 V without the resistor and 1.434 V with it).

That the order of two capacitor lines decided the lna testbench shows how close these ramps run to the simulator's edge. The testbenches' checks (the bias current and gpi against ib/VT) remain what stands between such a state and a figure.

The capacitor also lowered the conversion stage's noise. The hold's ladder and hold resistors are a high-impedance noise source on the bases of the bias cell's cascode and the mixer's clamp; with 24 pF to vcc on it, the model's stage noise figure at tt is 10.46 dB (CI run O) against 12.12 dB in a scratch run of the model with the capacitor and its resistor removed, and the receiver's estimate 3.79 against 4.35 dB.
