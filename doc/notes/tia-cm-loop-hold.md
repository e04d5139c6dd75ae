# TIA common-mode loop through the hold

The CI run of commit f7e9907 found no operating point for the TIA testbench at the fast corner at 85 C: the supply ramp of optran stopped on 'timestep too small'. In scratch copies of the deck with an optran step of 1 ns and 0.5 ns the operating point was biased and identical to ten digits in every node, yet the common-mode loop gain at 10 kHz was 1.6 in one and under 1 in the other. A loop gain that close to 1 is a circuit fault that the solver only tips one way or the other. It is the same failure that the crossings found at 85 C at slow with vdig 1.32 V and at fast with vdig 1.08 V.

An ac run with the common-mode injection showed where the loop went. A 28 mV step at sense moved vref by 24 mV in phase, so the error amplifier saw only 4 mV. The path ran through the hold node. The input holds, 160 kohm from each TIA input, returned to the hold, and the hold is high impedance when the receiver is enabled: its ladder draws tens of nanoamperes. The input common mode therefore moved the hold, the hold moved the bias cell's cascode xqcd and with it the bias cell's output current (3.7 mV on the hold moved ib_tia by 5.2 mV, about 6% of the current), and ib set the TIA's PMOS reference, whose mirror xmpvref feeds vref. The loop thus cancelled most of its own gain.

The input holds now return to vref instead of the hold. vref rests at the hold in standby through its own 100 kohm, so the standby state is unchanged apart from 100 kohm more in series, and when enabled vref is the loop's target, so the holds carry almost no current and the input common mode no longer reaches the hold. In the same scratch deck at ff and 85 C the common-mode loop gain at 10 kHz rose from 1.6 to 21.6, the same with either optran step, and the supply ramp with the testbench's own 2 ns step found the operating point.

The bias cell's sensitivity to the hold remains: anything that pulls the hold when enabled moves every block's bias current. The other loads on the hold are bases and the mixer's replica hold, which carry no signal.
