# TIA standby leakage

At ff and 85 C the receiver drew 1.90 uA in standby against 1 uA. An operating point in standby showed where it went: the TIA's NMOS tail (48 um) leaked 0.76 uA, drawn from the PMOS loads and from vdig through the input holds, and the 40 um NMOS that opened vref's diode stack leaked 0.75 uA out of vref's hold. sg13_lv NMOS at ff and 85 C leak 10 to 17 nA for each micrometre of width whatever the length, so no wide NMOS may keep a drain-source voltage in standby.

The tail, the PMOS reference sink and the error-pair sinks are now npn mirrors with small emitter resistors, and a 400 kohm pull-down drains the bias cell's own standby leakage off ib, which the 12:1 tail would otherwise multiply. vref's switch is a 2 um NMOS whose gate comes from ib rather than from the NMOS diode, so it closes hard at a tenth of the width. A 160 kohm pull-up keeps the PMOS reference shut in standby. The standby current at ff and 85 C is now 0.43 uA.

Two first tries failed. An npn mirror feeding the NMOS diode that set the error sinks only sank current into a sink, so the error amplifier had no bias and the TIA was dead. An npn switch for vref's stack would have seen the hold plus a leakage VBE in standby, too close to 1.5 V at 85 C. The 2 um NMOS switch closed earlier than the npn had, because its threshold is lower, and xq6 saw 1.60 V at tt when vref fell before the loop had settled. Its gate filter grew from 0.3 to 1 pF.
