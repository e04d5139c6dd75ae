# TIA error amplifier at enable

At the enable edge the TIA's common-mode error amplifier transistor xq6 saw 1.61 V from collector to emitter at tt. Its collector node (the source gate) still sits at vcc from the standby pull-up, while the tail has already turned on. The quad pulls the inputs down before the input sources start, and the common-mode reference vref, which rested at 0 V in standby, comes up later than the tail, so both error-pair emitters fell to about 0.17 V.

vref now rests at vdig in standby (100 kohm hold, with its diode stack opened by an NMOS) and the stack's switch closes about 50 ns after enable through an RC on its gate. Until then xq6 carries the tail current, so its emitter stays one VBE under vdig. The largest VCE in the power testbench at tt fell to 1.41 V. Resistors in the error-pair collectors were tried first and dropped, because they gave the whole receiver a second operating point in which ngspice failed at ss and 85 C.

That fix left xq6 at vcc - vdig plus a VBE, which reached 1.61 V at ff, 1.89 V and -20 C with vdig at 1.08 V. vref now rests at the ladder hold, three quarters of vcc, so xq6 sees a quarter of vcc plus a VBE at the edge whatever vdig is (see the note on the ladder).
