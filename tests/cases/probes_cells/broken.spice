* test cell: an instance with a node missing
.subckt broken vcc gnd a
xi vcc gnd a inner
.ends broken
