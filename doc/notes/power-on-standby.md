# Power-on standby

With pd low during a supply ramp, the bias core starts near vcc = 1.3 V. The blocks' own base-bias generators (the LO tracking bias, the LNA cascode reference and the mixer replica) cascode their reference sinks from the node they generate, so they cannot start until the hold lifts that node to about 1 V. Until then the sinks pulled the follower emitters and the mixer's X to ground while vcc kept rising, and the ramp rows read 1.7 to 1.9 V.

standby_hold now holds the bias cell in standby until about a microsecond after vcc is sensed (a starved PMOS charging 1 pF, `ready`), through `pd_core = pd or not ready`. A 2 us ramp has ended by then. The power testbench moved its pd edges to 6 and 12.5 us to leave room for this, and reads the ramp start just before pd rises.
