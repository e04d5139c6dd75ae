# LO buffer outputs at enable

With vcc up first and vdig arriving later with pd low, the mixer's sink cascode xqcas saw 1.51 V from collector to emitter for about a nanosecond at the enable that followed (ff with best-case passives and HBT, 1.89 V, -20 C, vdig 1.32 V). Two things added up at that instant. The sink turned on while the mirror diode above xqcas still sat near vcc, so xqcas carried the supply less its base voltage vbias plus a VBE. And vbias had just fallen from 1.30 V to 1.04 V, because the LO buffer had started 10 ns earlier. Its current sources came on within 3 ns while the followers' bases were still at the standby hold, so both outputs dropped about 0.8 V and pulled the quad bases and vbias down through the polyphase filter's 0.3 pF input capacitors. The same step put 1.43 V on the LO followers and 1.47 V on the quad. The hold itself rested 0.1 V under its DC value, because the standby logic had run on it while vdig was at 0 V.

The sequence testbench did not show it, since it only brought vdig up with pd high. Its third run now starts every node at 0 V, ramps vcc over 2 us and vdig over 2 us from 5 us with pd low.

This is not mended. Five attempts are recorded below, and the miss stands on signoff/pending with the third run's figure at ff, 1.89 V, -20 C and vdig 1.32 V: 1.521 V on xqcas at 1 ns steps and 1.517 V at 0.5 ns. At the CI corners the third run gave 1.403 V at slow and 1.433 V at fast in a scratch run at 0.5 ns steps. The integration rules name the order and corner that fail.

## Attempts

Attempts 1 to 4 and the table were scratch runs on the schematic cells with the extracted core, with the testbench's sources and loads. Attempt 5 was drawn, extracted and run by signoff (commit a13dc34, reverted in the next commit). The table's runs had vdig rising from 7 us instead of 5 us.

| Change, ff with best-case passives, 1.89 V, -20 C | xqcas | LO followers | quad | largest HBT |
|---|---|---|---|---|
| none, 0.5 ns steps | 1.511 V | 1.433 V | 1.471 V | 1.511 V |
| vbias capacitor 1 pF to 3 pF | 1.429 V | 1.462 V | 1.423 V | 1.462 V |
| 1 pF on the sink's collector | 1.302 V | 1.420 V | 1.478 V | 1.478 V |
| LO bias line 0.6 pF to 3 pF | 1.304 V | | 1.659 V | 1.659 V |
| LO bias line 6 pF | 1.304 V | under 1.38 V | under 1.38 V | 1.389 V |

At 3 pF the outputs fell just as the mixer came up, with the transconductor already drawing from X, so the quad took the step instead. The two mixer changes also change the drawn core. The first of them became attempt 5.

1. 6 pF on the LO bias line with 470 kohm to drain it in standby. The vcc-first order passed (1.401 V, in the LNA), but in the pulse testbench the line kept part of its charge through a stretched 200 ns standby, the LO came on again just as the mixer did, and the quad saw 1.579 V at fast, -20 C (1.508 V at tt, -20 C).
2. 6 pF with an NMOS that empties the line in standby. The LO's PMOS reference stayed on after its sink was cut, lifted the followers' bases towards vcc, and the LO current sources saw 1.787 V in standby at fast, 85 C.
3. The soft start with a PMOS switch alone. The switch conducts only once the line is above a threshold, so the line rose unloaded to 0.79 V, where the current sources start, and xqcas saw 1.540 V.
4. The soft start with a full switch (both polarities). The third sequence run at ff, 1.89 V, -20 C gave 1.406 V (LO followers), 1.316 V on xqcas and 1.378 V on the quad, and the pulse testbench 1.309 to 1.481 V at the CI corners, as before. But at the enable after the power testbench's 2 us supply ramp the LO now came on after the mixer, the quad took the step, and hbt_vce_ramp read 1.505 V at slow (1.425 V at tt, against 1.343 V before). Bias settling also grew from 0.63 to 0.70 us at slow. Not kept.
5. The vbias capacitor in the drawn core from 1 pF to 3 pF (26 by 78 um, core 54 by 221 um, DRC and LVS clean). The coupled charge moved vbias a third as far, and the third sequence run at ff, 1.89 V, -20 C gave 1.479 V (LO followers) and 1.445 V on xqcas, the same to 1 mV at 0.5 ns steps (run X8). CI run AA on it met every row but the TIA testbench's phase margins at tt, -20 C. There its 4 ns and 3 ns operating-point ramps stopped on 'timestep too small' before the 1 ns ramp succeeded, and signoff voids such a run. Putting a shorter ramp first lost the operating point at fast, or the common-mode crossing at slow, 85 C. Not kept.

Each fix that moves the LO's step away from the mixer's sink moves it onto the quad. The stiffer vbias of attempt 5 is the one that worked in the circuit, and it waits on a TIA testbench that finds its operating point at every corner.

## Time step

The spike is about a nanosecond wide, so its peak depends on the step. With vdig from 7 us, xqcas read 1.506, 1.511, 1.500 and 1.510 V at largest steps of 1, 0.5, 0.25 and 0.1 ns. In the testbench's third run (vdig from 5 us) it read 1.521 V at 1 ns, 1.517 V at 0.5 ns and 1.512 V at 0.25 ns, so halving the 1 ns step moves it by 4 mV and the testbench steps at 1 ns. With attempt 1 in place the largest VCE of the run was the same to 1 mV at 1, 0.5 and 0.25 ns, and with attempt 4 or 5 at 1 and 0.5 ns.
