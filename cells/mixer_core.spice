* mixer core: polyphase LO network and mixer, the drawn block
.include cells/polyphase.spice
.include cells/mixer.spice

.subckt mixer_core vcc gnd vdig rf lo_p lo_n emit if_p if_n ib
xpoly lo_p lo_n lo0 lo90 lo180 lo270 vbias gnd polyphase
xmix vcc gnd vdig rf lo0 lo90 lo180 lo270 emit if_p if_n ib vbias mixer

* estimated wire loads, dropped once drawn
xw_lo0 lo0 gnd cparasitic c=5f
xw_lo90 lo90 gnd cparasitic c=5f
xw_lo180 lo180 gnd cparasitic c=5f
xw_lo270 lo270 gnd cparasitic c=5f
.ends mixer_core
