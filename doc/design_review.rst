Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. The table keeps each finding that held,
in the terms of this design, with the fix and what now covers it. Cases
R1 to R4 came from a second reading of the plan and were checked against
the first transistor circuits. Cases RB1 to RB5 came from a review of the
first whole receiver as built, each checked with a short run, RB6 to RB8
from the work that closed that review, and RB9 and RB10 from the crossings. The model's findings went into RB5.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In standby a device carrying only leakage has a VBE of 0.1 to 0.3 V
       at 85 C. With the cascode base pulled to vcc, Q1 of the LNA sees
       1.58 to 1.79 V, the transconductor sees 1.89 V through the bleed
       resistors, and a core HBT under a diode-connected PMOS sits near
       vcc. All exceed 1.5 V.
     - serious
     - vdig is the standby hold level. Upper stack bases go to vdig through
       100 kohm, grounded-emitter bases go to ground, the bleed path is a
       PMOS mirror output that turns off with its reference, and sinks
       under diode-connected PMOS are cascoded by HBTs whose bases fall to
       vdig in standby.
     - hbt_vce_standby at every corner (power testbench)
   * - DR2
     - With no start-up both starts end at leakage, so startup_ratio is
       about 1.00 and settle_us about 0, and the bias rows pass on a dead
       core.
     - serious
     - The power testbench prints no settling or start-up figure when the
       core current after either start is below half of ΔVBE/R, and takes
       the final value after five time constants of the slowest filter.
     - bias_startup at every corner, and the planted start-up fault
   * - DR3
     - 0 dBm from 50 ohm gives each LO pin at most 0.316 V peak, so about
       0.076 V reaches each quad base instead of 0.12 V, which costs about
       3.5 dB of gain at 85 C.
     - serious
     - A series coil and shunt capacitor step each LO pin up to about
       0.34 V peak at the follower base, and the polyphase filter uses
       600 ohm resistors with the quad bases and LO lines counted as load.
     - conversion_gain at every corner and the project row lo_amplitude
       (chain testbench, 0.12 V peak or more at each quad base)
   * - DR4
     - A fixed quad base bias of 1.25 V puts X at 0.36 V with the LO off
       at the slow corner, where the transconductor saturates.
     - moderate
     - A replica diode over a PTAT resistor drop sets the quad base so that
       X sits near 0.65 V with the LO off. The TIA holds the quad
       collectors near 1.2 V.
     - project row transconductor_vce (power testbench, 0.4 V or more)
   * - DR5
     - PMOS mirror outputs see 1.6 to 1.89 V from gate to drain in standby
       because the HBT inputs they feed fall to their leakage VBE.
     - moderate
     - Every sourced bias line is cascoded so that no sg13_lv device holds
       more than 1.65 V between two terminals, enabled or in standby.
     - project rows mos_voltage_standby and mos_voltage_active (power and
       chain testbenches)
   * - DR6
     - The LNA cascode nears breakdown at moderate inputs: with Q2 at
       1.29 V at the fast corner, an input of -26 dBm takes it to 1.45 V.
     - moderate
     - The cascode base is driven from a low impedance, one VBE plus 0.7 V
       above ground, so Q2 stays at 1.2 V or less at 1.89 V.
     - not run yet: the -30 dBm run at the fast corner and at 1.89 V and
       -20 C is outside CI and has not been made
   * - DR7
     - The rejection budget ignored the rise of the LNA input stage and the
       transconductor's gain at 8.61 GHz, about 7 dB.
     - moderate
     - A series-C, shunt-R high-pass at the transconductor base, and a
       trap at 8.6 GHz in the LNA tank.
     - lo_rejection at every corner, lo_rejection_mismatch over eight
       samples
   * - DR8
     - The CI time was never measured. The plan allowed 1.1 ms for each of
       about 160,000 time points of a chain run.
     - moderate
     - The chain deck was timed on its first run (9.4 CPU minutes for its
       two transients) and cut to 30 ns of settling and one IF period.
     - CPU time of each testbench in the README's results table
   * - R1
     - The 1.5 V collector-emitter limit binds hardest at 1.89 V and -20 C,
       where a follower's VBE is largest, and no corner holds that crossing.
     - moderate
     - The follower base bias tracks the collector from vcc, so the follower
       VCE does not grow with VBE.
     - project rows hbt_vce_active_cold and hbt_vce_standby_cold (fast
       process, 1.89 V, -20 C)
   * - R2
     - With vcc up and vdig still at 0 V, the standby holds pull the upper
       bases to 0 V and the stacks see the whole supply.
     - moderate
     - vdig must be valid before vcc rises and until it has fallen, and both
       must ramp over 2 us or longer (README, Integration). A 1 us ramp
       overstressed the LO followers.
     - project rows hbt_vce_ramp and mos_voltage_ramp (power testbench, vdig
       ramping with vcc), and the sequence testbench (RB2 below); the
       integration rule was dropped once no hold came from vdig
   * - R3
     - NMOS cascodes with their gates at vdig cannot carry the bias enabled at
       the slow corner, and in standby they hold vcc from drain to bulk or
       pull the PMOS mirror drain to ground.
     - serious
     - PMOS cascodes in the bias cell's outputs, and HBT cascodes whose bases
       sit on active bias nodes held at vdig in standby everywhere else.
     - project rows mos_voltage_standby and mos_voltage_active, and
       hbt_vce_standby
   * - R4
     - Mismatch samples run at tt only, where tank detuning does not yet cut
       the LNA's gain at 17.21 GHz, so rejection with mismatch is never seen
       at slow or fast.
     - moderate
     - the eight samples now run at slow and fast in CI (RB3 below)
     - project row lo_rejection_mismatch_corners
   * - RB1
     - At the enable edge an upper HBT sees vcc - hold + VBE while its base is
       still at the standby hold. With the hold at vdig no corner paired
       1.89 V with a vdig of 1.08 V, where the TIA error pair saw 1.61 V and
       the LO followers, LNA cascode and mixer sink cascode 1.57 to 1.61 V.
     - serious
     - The stacks rest on a four-diode ladder at three quarters of vcc, so
       the edge costs a quarter of vcc plus a VBE whatever vdig is. vref
       rests there too, and the TIA's wide NMOS mirrors became npn mirrors.
     - hbt_vce_standby and hbt_vce_standby_cold, and the crossings with vdig
       at 1.08 and 1.32 V against 1.71 and 1.89 V (doc/crossings.md)
   * - RB2
     - With vcc at 0 V and vdig up, every hold and base tied to vdig
       forward-biased a junction into the unpowered vcc rail: 2.5 mA at tt.
     - serious
     - No stack hold comes from vdig. The bias cell's vdig is switched off
       while vcc is sensed to be down, and the sense latches so that it draws
       nothing from vdig.
     - project rows vdig_current_vcc_off, hbt_vce_sequence and
       mos_voltage_sequence (sequence testbench)
   * - RB3
     - The nominal rejection at slow and fast is the floor of a symmetric
       netlist, so those rows could not fail.
     - moderate
     - The eight fixed-seed samples run at slow and fast too.
     - project row lo_rejection_mismatch_corners
   * - RB4
     - lo_amplitude had about 17 fF of room on each LO line, and the
       schematic carried 5 fF.
     - moderate
     - The core is drawn and extracted, and the chain runs on the extracted
       core, whose LO lines carry about 4.7 fF each.
     - lo_amplitude on the extracted core, and the core row
       lo_quadrature_core (mixer_core configuration)
   * - RB5
     - The IF clips from about -33 dBm available at tt, so IIP3 rests on the
       TIA's output swing.
     - moderate
     - The model showed otherwise: the conversion stage sets the IIP3, and
       cutting the TIA's feedback resistor by 30% cost 3.2 dB of gain and
       left the stage's input IP3 unchanged, so the compression is in the
       mixer. No change; the model's IIP3 is -29.7 dBm at tt and -30.4 dBm
       at slow (CI run O), and the two-tone chain with the extracted core
       gives -31.0 dBm at tt (doc/two_tone_tt.txt) (doc/notes, 'Input IP3
       set in the mixer, not by the IF swing').
     - model_iip3 (stretch) at every corner, and `make iip3-check`
   * - RB6
     - The README said that any supply ramp of 2 us or longer is safe, and
       only 1 and 2 us ramps had been simulated.
     - moderate
     - A 200 us ramp of vcc and vdig with pd low was simulated at slow, fast
       and ss at 85 C; it ends biased with every device inside its ratings.
       The claim is bounded to what was shown: 2 and 200 us ramps. Since
       the compensated ladder (RB9) the 2 us ramp meets its ratings too.
     - the slow-ramp testbench outside CI (make ramp-slow), hbt_vce_ramp and
       mos_voltage_ramp, README Crossings and Integration
   * - RB7
     - The TIA's stability testbench biased the mixer and TIA from kit
       resistors, so its phase margins were taken at currents that were not
       PTAT.
     - moderate
     - The testbench biases both copies from standby_hold and ptat_bias as in
       the receiver, and checks the bias of every analysis' operating point
       before it prints a figure.
     - tia_dm_phase_margin and tia_cm_phase_margin, on the real bias
   * - RB8
     - With the real bias, the TIA's common-mode loop gain at the fast
       corner and 85 C was 1.6 at 10 kHz: the input holds returned to the
       stack hold, which is high impedance when enabled, so the input common
       mode moved the hold, the bias current and vref with it.
     - serious
     - The input holds return to vref, which rests at the hold in standby.
       The loop gain there rose to 21.6. The price is a slower hold of the
       TIA inputs after a fast supply ramp (hbt_vce_ramp at tt rose from
       1.42 to 1.53 V, a row then pending, met since RB9).
     - tia_cm_phase_margin at every corner and both temperatures, and the
       TIA crossings at 85 C (doc/crossings.md)
   * - RB9
     - The ladder hold carries leakage-level current, so after a 2 us supply
       ramp it sat at 0.98 V at slow instead of about 1.14 V, with the LO
       follower bias, the mixer's vbias and the TIA's vref under it. At the
       enable edge the quad and the LO followers saw 1.58 V at slow and up
       to 1.74 V at the cold crossings, and the bleed PMOS 1.67 V (power
       and sequence testbenches, scratch runs on commit b1ac9e3).
     - serious
     - The ladder is a compensated divider: 24 pF from vcc to the hold
       through 10 kohm, with the LNA cascode base's and the LO follower
       bias's filter capacitors split three to one between vcc and ground.
       Ramp VCE 1.34 V and ramp MOS 1.52 V at worst over the CI corners
       in CI run O (doc/notes, 'Enable after a fast supply ramp').
     - hbt_vce_ramp, mos_voltage_ramp, hbt_vce_sequence and
       mos_voltage_sequence at every CI corner, and the power and sequence
       crossings (doc/crossings.md)
   * - RB10
     - When vcc falls under vdig at 1.32 V with pd low, the PMOS cascode
       gate line pk of the bias cell is dragged to -0.46 V and the pd
       inverter sees 1.69 to 1.73 V.
     - moderate
     - An NMOS with its gate at ground holds pk a threshold under ground:
       1.46 V at the same crossings in run X4 (doc/notes, 'The bias cell's
       cascode gates when vcc falls').
     - mos_voltage_sequence, and the sequence crossings at vdig 1.32 V

Review of the signed-off I channel
----------------------------------

The signed-off I channel was read again for failures in states that last
longer than a testbench: a standby of seconds, every supply order and pd
toggled at any spacing. Each case was run on scratch copies of the
testbenches, except RC2, RC3, RC4 and RC8.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - RC1
     - Started from the DC operating point with pd high, the ladder hold
       rests at 1.65 to 1.68 V at 1.89 V and -20 C, because four HBT
       diodes at 0.47 V carry picoamperes and leakage sets the hold. The
       TIA tail then sees 1.59 V at the enable edge.
     - serious
     - The ladder is four diode-connected PMOS near their zero temperature
       coefficient, 4 to 160 nA at every temperature. The DC hold is 0.738
       to 0.771 of vcc at every corner and crossing (doc/notes, 'The hold in a DC
       standby').
     - hbt_vce_standby, hbt_vce_standby_cold, standby_current and
       bias_settling, all from the DC standby state as well as after a ramp
       (power testbench)
   * - RC2
     - While enabled, 24 pF from vcc make the hold follow vcc ripple, and
       the hold sets bias currents. No testbench applied ripple.
     - moderate
     - A supply-rejection testbench and a ripple limit in the datasheet
       (doc/supply_rejection.md).
     - `make supply-rejection`, outside CI
   * - RC3
     - The datasheet gave two different IF offsets.
     - moderate
     - One figure, the chain's if_offset_mv over the samples of the CI run.
     - chain.if_offset_mv in CI
   * - RC4
     - CI rested on one run near 30 minutes and 200 CPU minutes, with the Q
       channel still to come.
     - moderate
     - The chain's operating point and the CPU time (doc/cpu_time.md).
     - the CI run's wall and CPU time
   * - RC5
     - With vcc up and vdig at 0 V the receiver had no defined state: 38 uA
       from vcc, 2.5 uA out of the vdig pin and 1.88 V on the bias core
       (fast). vdig lost while enabled gave up to 1.97 V on the bias cell's
       cascodes.
     - serious
     - The standby logic runs from the hold while vdig is lost, which forces
       standby, vdig loss is sensed at 0.69 to 0.88 V, before the logic
       sags, and a clamp holds the bias core's collector (doc/notes, 'vdig
       lost while vcc is up'). The rule that vdig leads vcc is gone.
     - vcc_current_vdig_off, vdig_current_vdig_off, hbt_vce_sequence and
       mos_voltage_sequence (sequence testbench, vcc first and vdig lost
       over 1 us while enabled), and the sequence crossings
   * - RC6
     - pd pulses of 50 ns to 1 us put 1.62 to 1.73 V on the TIA error pair
       and 1.75 to 1.79 V on the mixer's bleed PMOS, because the TIA's vref
       and the mixer's vbias collapse at the start of a standby and the
       sinks restart before the sources.
     - serious
     - A minimum standby: pd_core is latched until a rest timer of about
       the power-on standby has run (doc/notes, 'Short standby pulses').
     - hbt_vce_pulses and mos_voltage_pulses at every corner at -20 and
       85 C (pulse testbench), and the pulse crossings
   * - RC7
     - A short standby delays enable by up to 4 us; the TIA error pair
       passes 1.5 V at 1.89 V.
     - serious
     - Open after four attempts (doc/notes, 'Reference switches that
       follow their own current').
     - bias_settling_pulses, sequence crossings
   * - RC8
     - No minimum supply ramp was set; a 10 ns ramp puts over 1.5 V on
       an HBT at ss, 1.89 V, -20 C.
     - moderate
     - A 2 us minimum ramp in the datasheet and integration rules.
     - not simulated here
   * - RC9
     - vcc first, then vdig with pd low: the LO's enable step pulls
       vbias down and the mixer's sink cascode sees 1.52 V.
     - moderate
     - Open after five attempts (doc/notes, 'LO buffer outputs at
       enable').
     - hbt_vce_sequence, third run, at fast_cold
