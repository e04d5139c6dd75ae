* I channel of the 17.2 GHz receive front-end
.subckt rx_ichannel vcc_bias vcc_lna vcc_lo vcc_mix vcc_tia gnd vdig pd rf_in lo_p lo_n if_p if_n

* Standby holds
* The stacks rest on hold, a ladder fraction of vcc, and the bias cell's vdig is
* switched off while vcc is down, so no junction from vdig into an unpowered vcc rail
* conducts and no device voltage depends on vcc - vdig.
xhold vcc_bias gnd vdig pd vdig_on pd_core hold mid standby_hold
xbias vcc_bias gnd vdig_on hold mid pd_core ib_lna ib_lo ib_mix ib_tia ptat_bias
xlna vcc_lna gnd hold rf_in rf ib_lna lna
xlo vcc_lo gnd hold lo_p lo_n lob_p lob_n ib_lo lo_buffer
xcore vcc_mix gnd vdig_on hold rf lob_p lob_n emit quad_p quad_n ib_mix mixer_core
xtia vcc_tia gnd hold quad_p quad_n if_p if_n ib_tia tia

* transconductor degeneration, off core
xle emit gnd coil l=0.25n

* estimated wire loads between the blocks, outside the drawn core
xw_rf rf gnd cparasitic c=15f
xw_lob_p lob_p gnd cparasitic c=10f
xw_lob_n lob_n gnd cparasitic c=10f
xw_quad_p quad_p gnd cparasitic c=20f
xw_quad_n quad_n gnd cparasitic c=20f

.ends rx_ichannel
