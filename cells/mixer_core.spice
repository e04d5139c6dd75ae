* mixer core: polyphase LO network and mixer, the drawn block
.include cells/polyphase.spice
.include cells/mixer.spice

.subckt mixer_core vcc gnd vdig hold rf lo_p lo_n emit if_p if_n ib
xpoly lo_p lo_n lo0 lo90 lo180 lo270 vbias gnd polyphase
xmix vcc gnd vdig hold rf lo0 lo90 lo180 lo270 emit if_p if_n ib vbias mixer
.ends mixer_core
