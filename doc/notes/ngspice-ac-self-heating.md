# ac analysis and self-heating

The supply rejection was first taken from an ac analysis with the LO off. A transient of the same circuit with a 10 mV, 1 MHz ripple tone, also with the LO off, disagreed with it on every bias and supply current, while the hold and the IF common mode agreed within 0.4 dB (scratch run A1, a copy of the supply-ripple testbench with an ac analysis beside the 1 MHz record, `signoff sim` at tt on commit ce09833, the schematic with the extracted mixer core):

| Transfer from vcc at 1 MHz | ac | transient |
|---|---|---|
| LNA bias current | -36.4 dB re 1/V | -44.6 dB re 1/V |
| LO buffer bias current | -32.4 dB re 1/V | -39.1 dB re 1/V |
| vcc_lna current | -31.5 dB re 1/V, 165 deg | -23.0 dB re 1/V, 6 deg |
| vcc_lo current | -31.8 dB re 1/V, 148 deg | -25.7 dB re 1/V, 7 deg |
| hold | -1.30 dB | -1.28 dB |
| IF common mode | -15.1 dB | -14.7 dB |

The cause is ngspice's small-signal model of the npn13G2, whose self-heating is on (`selft=1`). One npn13G2 with Nx=4 at 0.38 mA, its base on an rppd divider from 1.8 V and its emitter on an rppd, gave these conductances from the supply (scratch run H1, the circuit below with `signoff sim` at tt on commit ce09833, and again with `selft=0` on the instance):

| selft | ac at 10 kHz | two operating points 1 mV apart | transient, 1 mV tone at 10 kHz |
|---|---|---|---|
| 1 | 1.913 mS | 2.011 mS | 2.009 mS |
| 0 | 1.951 mS | 1.952 mS | 1.951 mS |

The operating points and the transient agree, so the ac analysis leaves out the electrothermal part of the response: the device's temperature following its dissipation. At 100 MHz, where the thermal node no longer follows, the ac and the transient meet again (1.956 and 1.964 mS). In the receiver the heated devices are the bias references and mirrors, so the error lands on the currents, with the wrong sign in the LNA and LO buffer supply currents.

```
xq c b e 0 npn13G2 Nx=4
vcc vcc 0 dc 1.8 ac 1 sin(1.8 1m 10k)
vsense vcc c 0
xrb1 vcc b 0 rppd w=0.5u l=9u b=0
xrb2 b 0 0 rppd w=0.5u l=8u b=0
xre e 0 0 rppd w=2u l=1u b=0
```

The supply-ripple testbench therefore takes every frequency from a transient tone with the LO off, and fits the tone over whole periods. A transient also re-evaluates every device at each step, so it is immune to the state that the supply ramp leaves (note on small-signal parameters after the supply-ramp operating point). That state appeared again at fast with mismatch samples 1 and 2, where Newton, gmin and source stepping all fail: every ramp step from 0.25 to 4 ns left xqb of the bias core at 6 to 300 times ib/VT against 0.93 when sound, while the TIA's input pair stood at 1.2 to 20 and the LNA's Q1 at 1.0 to 7 (scratch run H3, the same copy with the ramp step swept). Most of those pairs fall inside the 0.5 to 4 window that the tia and lna testbenches accept, so a check on the input devices alone can pass a state whose bias core is far off.

The noise analysis linearizes with the same small-signal model. In this receiver the ac transfers of voltages along signal paths agreed with the transients within 0.7 dB, and those of bias currents did not.
