# Standby current read too early

The power testbench first read the standby current 2.3 us after pd rose. Several nodes were still settling through their 100 kohm holds and subthreshold tails, and the reading at tt was 0.46 uA, of which half was still decaying. The standby interval is now 6.5 us and the current is read over its last 0.2 us, where it is 0.28 uA at tt. The bench still takes the enable transient and the final values from the same run.
