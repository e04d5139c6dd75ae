# Short standby pulses

The controller of a duty-cycled node can toggle pd at any spacing. The pulse testbench starts from the DC standby state, enables the receiver, and then raised pd for 50 ns, 200 ns and 1 us, each pulse 2 us after the last edge (it now waits 8 us before the first and 4 us between them), so every pulse ended before the staged standby entry had finished.

Without a minimum standby, two devices were overstressed at every corner. The TIA error pair xq6 saw 1.62 V from collector to emitter at tt and 1.73 V at ff with best-case passives, 1.89 V and -20 C, and the mixer's bleed PMOS saw 1.75 to 1.79 V from drain to source. In both blocks a reference node collapses at the start of a standby: the TIA's vref and the mixer's quad bias vbias are each a diode branch fed by a PMOS, and the PMOS stops before the branch's switch opens, because the switch follows ib, which decays over a microsecond. For a while vref and vbias sit a VBE above ground. If the receiver is enabled then, the sinks start at once while the sources wait for their references, so error_n and X are pulled down under a gate or a drain that is still at vcc.

We looked at clamps on error_n and X and at faster switch gates first. The error nodes run at 0.4 to 0.5 V and X at 0.52 V at slow, so a clamp that stays clear of them protects nothing at 1.89 V, and the blocks have no fast signal for their switches without new ports on the drawn core.

The fix is a minimum standby in standby_hold. A rest timer charges 1 pF through a starved PMOS at all times, and is cleared for about 30 ns as each standby request rises. pd_core is the request or the timer not yet run, so a standby of any length lasts until the timer has run again (1.5 to 2.0 us at tt in the pulse testbench), while after a longer standby pd_core follows pd at once and bias settling from the DC standby state is unchanged. With it the pulse testbench gives at most 1.488 V on an HBT and 1.551 V on a MOS at the CI corners at -20 and 85 C.

The first version held pd_core in a latch that only the timer could clear. That worked in transients, but a latch has a balanced DC solution, and the chain's operating point landed on it at tt (pd_core at 0.5 V, the receiver not biased). Clearing the timer by an edge leaves the receiver one DC state with pd low.

The fast standby edges made ngspice stop on 'timestep too small' in the bias cell's xqcd (the npn13G2 self-heating node). A 100 kohm and 0.3 pF filter on pd_core removed the stop at some corners and added it at others, because a slow pd_core edge drives the bias cell's staged pd logic through its linear region, so it was taken out again. The power, sequence and pulse testbenches now step at 1 ns at most with Gear integration, and the sequence testbench sets gmin to 10 pS, without which it stopped at fast once vdig was lost. Trapezoidal steps and larger gmin or node shunts each cured some runs and broke others.

At ff with 1.89 V, mostly at -20 C, the TIA error pair still sees 1.50 to 1.59 V, in the pulse testbench and also as the receiver enters a standby after a ramp or after vdig is lost (run X5, signoff/pending), because ib decays more slowly there and vref's switch stays closed longer. Three attempts at that case are recorded here. The minimum standby brought the pulse case from 1.73 to 1.59 V. NMOS pull-downs on the four ib lines, gated with the bias cell's clamps so that the lines empty about half a microsecond into a standby, made it worse, 1.78 to 1.84 V at 85 C at ff_wcs and fast_cold in the pulse and power testbenches (scratch runs on the cells of commit 4934948), and were taken out. Clamps on error_n and error_p were ruled out by the headroom figures above. What is left is a switch for vref that opens with the TIA's own reference current rather than with ib, which is a change to the TIA and its loops and was not made here. Figures are from `signoff sim crossings/crossings.toml pulses --corner C` on the schematic with the extracted mixer core.

The timer makes the enable after a short standby late, which misses the specification's 1 us; four attempts to do without it are in 'Reference switches that follow their own current'.
