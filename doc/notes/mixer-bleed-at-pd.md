# Mixer bleed outlives the transconductor at pd

When pd rose, X climbed to 1.78 V for about 20 ns at tt and the transconductor saw that across its collector and emitter. The bleed is a PMOS mirror of a sink that shares the transconductor's base line. The sink had 130 mV of emitter degeneration and the transconductor none, so as ib collapsed the sink current fell roughly linearly while the transconductor current fell exponentially. A few nanoseconds into the edge the bleed carried twice the transconductor current, and the surplus had nowhere to go but into X. A pull-up on the mirror gate and shorter PMOS gates did not change the peak.

The sink now runs at the transconductor's current density (half its current on half its area) with twice its emitter resistance, so both fall in ratio. The transconductor's 38 ohm DC degeneration is shorted at RF by 2 pF. A 20 kohm hold from X to vdig (since the standby rework, the switched vdig) takes up what is left, and the peak at tt is now well under the 1.5 V limit. The sink costs about 0.6 mA.
