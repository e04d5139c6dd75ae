# The bias cell's cascode gates when vcc falls

The crossings found the bias cell's pd inverter (xmi3p and xmi3n) and the start-up pull-up xmpu at 1.69 to 1.73 V, against the 1.65 V rating, when vcc falls under vdig at 1.32 V with pd low: 1.698 V at tt, 1.727 V at ss with best-case passives and 85 C, and 1.684 V at ff with best-case passives, 1.89 V and -20 C (sequence testbench, scratch runs on the working tree of the commit that brings the compensated ladder).

Read in the deck at tt, node pk, the gate line of the six PMOS cascodes, fell from 0.11 V to -0.46 V as vcc fell from 1.8 V to 0.2 V, while pdb stayed at the switched vdig (1.24 V) until the vcc sense flipped at about 0.2 V. The cascodes' gate capacitance pulls pk down with their sources, and nothing holds it from below: xmkl, a diode-connected NMOS, only sinks, so pk stops at the drain junction of xmkl and xmi3n, about 0.6 V under ground, and stays there after vcc is gone.

The fix is xmpkc, an NMOS from pkl to ground with its gate at ground. In normal operation pkl is above ground, so ground is its source and it is off; when pkl falls a threshold under ground, pkl becomes its source and it conducts, which holds pk at about -0.2 V. The same three runs then gave 1.462, 1.465 and 1.458 V. In the power and sequence testbenches at tt, slow and fast it moved no device voltage by more than 1 mV and the standby current by at most 1.5 nA, except that the sequence testbench's largest MOS voltage at tt fell from 1.626 to 1.386 V, the same mechanism at vdig 1.2 V; the worst of that row is now 1.531 V at fast. It also moved the tia testbench's ramp operating points; see the note on small-signal parameters after the supply-ramp operating point.

An earlier detection of the falling vcc was the other way: the sense node det sits a junction above vcc as it falls, because only the reverse diode discharges it, so the vdig switch opens late. A pull-down on det would have cost standby current from vcc.
