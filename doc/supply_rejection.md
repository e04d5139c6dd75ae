# Supply rejection

The figures on this page are from run S1, on the cells before the standby rework. That
rework replaced the hold's diodes by diode-connected PMOS and changed the standby logic,
but left the enabled receiver as it was. Run S2, `make supply-rejection` on the cells of
commit 25ce6a6, repeated the measurement on the reworked cells. Its nominal runs allowed
102 mV of ripple up to 1 MHz, 48.8 mV from 1 to 10 MHz and 22.6 mV above at tt, and 94,
62 and 37 mV at fast, but every run of mismatch sample 2, at tt and at fast, stopped on
the deck's own bias check at its first frequency, so the limit still rests on run S1.

Ripple on vcc reaches the enabled receiver along three paths. The stack hold is a
ladder that carries only nanoamperes, so the 24 pF compensation capacitor of
the standby hold and the loads on the hold divide the ripple between them. The hold
carries about half of it at 10 kHz and about 0.85 of it from 0.5 to 20 MHz. Every bias
current comes from a PMOS mirror on vcc and every block draws its supply from vcc, so
the bias and supply currents follow the ripple in proportion. The TIA's outputs sit on
PMOS loads from vcc, so the IF common mode follows it too. The IF differential output
sees ripple only through asymmetry, which is small in the nominal netlist (under -73 dB)
and comes from mismatched devices in a mismatch sample.

The hold does not move the bias currents much. Its ripple arrives together with the
ripple on the bias cell's mirror and reference, so the bias lines move by about 1% per
volt of ripple below 1 MHz, far less than a ripple on the hold alone would cause (doc/notes,
'TIA common-mode loop through the hold'). What sets the limit is the IF differential
error in the mismatch samples, which lies 28 to 37 dB under the common-mode ripple.

## Measurement

The testbench benches/supply_ripple.sp ties the five vcc pins to one node, as an
integrator would, and feeds it from a source behind 1 ohm of rsil, with a 0 V sense
source in each pin. The receiver is enabled (pd tied low through rppd), rf_in is
terminated in 50 ohm and each LO pin in 25 ohm (rsil), and the IF is loaded with 10 kohm
and 2 pF a side as in the chain testbench. A 10 mV peak tone rides on the source, and
every transfer is referred to the ripple at the pins.

Each ripple frequency (1, 2 and 5 a decade from 10 kHz to 20 MHz) is a transient of
three periods with the LO off, so the quad sits balanced and frozen, and
tools/supply_rejection.py fits the tone over the last two periods. We use transients
and not an ac analysis because ngspice's ac analysis leaves out the self-heating of the
npn13G2, which moved the bias and supply currents' transfers by up to 8 dB at 1 MHz
(doc/notes, 'ac analysis and self-heating'). Each bias line is read as the current of the
diode that ends it in its block (LNA, LO buffer, mixer and TIA), from the drop across the
diode's emitter resistor, and the PTAT core's current from the drop across its resistor.
The bias and supply currents are given as a fraction of their own DC value per volt of
ripple, in dB re 1/V, so -40 dB re 1/V is 1% per volt.

Every figure below is from run S1, `make supply-rejection` at commit 4a8c6ed on
2026-12-22, on the schematic with the extracted mixer core. Each run of the target covers
tt and fast, each with the nominal netlist and signoff's fixed-seed mismatch samples 1
and 2. A table entry is the largest transfer in the band.

## Results

The IF differential output, in dB, sets the limit.

| Run | 10 to 100 kHz | 0.1 to 1 MHz | 1 to 10 MHz | 10 to 20 MHz |
|---|---|---|---|---|
| tt, nominal | -120.9 | -99.8 | -79.8 | -76.7 |
| tt, sample 1 | -52.4 | -52.5 | -49.3 | -44.4 |
| tt, sample 2 | -44.5 | -44.8 | -44.1 | -37.2 |
| fast, nominal | -117.0 | -96.5 | -76.9 | -73.4 |
| fast, sample 1 | -47.8 | -47.8 | -46.4 | -42.9 |
| fast, sample 2 | -52.4 | -52.9 | -54.5 | -40.6 |

The IF common mode and the hold, in dB, differ by 0.6 dB or less between the nominal
netlist and the samples.

| Run | 10 to 100 kHz | 0.1 to 1 MHz | 1 to 10 MHz | 10 to 20 MHz |
|---|---|---|---|---|
| tt, nominal, IF common mode | -16.1 | -14.7 | -10.8 | -6.9 |
| fast, nominal, IF common mode | -15.2 | -13.8 | -11.1 | -7.4 |
| tt, nominal, hold | -4.0 | -1.3 | -1.2 | -1.4 |
| fast, nominal, hold | -4.2 | -1.3 | -1.2 | -1.4 |

At 10 kHz the hold carries -5.4 dB of the ripple at tt, and from 0.5 to 20 MHz -1.2 to
-1.7 dB.

The largest bias current is given in dB re 1/V, with the line that sets it.

| Run | 10 to 100 kHz | 0.1 to 1 MHz | 1 to 10 MHz | 10 to 20 MHz |
|---|---|---|---|---|
| tt, nominal | -40.1 (LO buffer) | -39.0 (mixer) | -20.6 (mixer) | -15.3 (mixer) |
| tt, sample 1 | -39.0 (LO buffer) | -38.2 (LO buffer) | -21.1 (mixer) | -15.8 (mixer) |
| tt, sample 2 | -38.9 (LO buffer) | -38.1 (LO buffer) | -20.7 (mixer) | -15.5 (mixer) |
| fast, nominal | -41.9 (mixer) | -39.4 (mixer) | -23.4 (mixer) | -18.1 (mixer) |
| fast, sample 1 | -40.8 (mixer) | -38.9 (mixer) | -23.8 (mixer) | -18.6 (mixer) |
| fast, sample 2 | -41.8 (mixer) | -39.3 (mixer) | -23.5 (mixer) | -18.3 (mixer) |

The largest supply current is given in dB re 1/V, with its pin.

| Run | 10 to 100 kHz | 0.1 to 1 MHz | 1 to 10 MHz | 10 to 20 MHz |
|---|---|---|---|---|
| tt, nominal | -20.2 (vcc_mix) | -20.3 (vcc_mix) | -14.2 (vcc_mix) | -7.2 (vcc_tia) |
| tt, sample 1 | -19.9 (vcc_mix) | -20.0 (vcc_mix) | -14.6 (vcc_mix) | -8.1 (vcc_tia) |
| tt, sample 2 | -20.3 (vcc_mix) | -20.4 (vcc_mix) | -14.3 (vcc_mix) | -7.3 (vcc_tia) |
| fast, nominal | -19.5 (vcc_mix) | -19.5 (vcc_mix) | -16.2 (vcc_mix) | -11.6 (vcc_tia) |
| fast, sample 1 | -19.1 (vcc_mix) | -19.1 (vcc_mix) | -16.5 (vcc_mix) | -12.1 (vcc_mix) |
| fast, sample 2 | -19.5 (vcc_mix) | -19.5 (vcc_mix) | -16.1 (vcc_mix) | -11.7 (vcc_mix) |

![transfer from vcc ripple and the largest ripple against frequency](datasheet_supply_rejection.png)

## The frozen LO

The LO-off records treat the quad as frozen. To see how close that is, run S1 repeats
the 20 MHz record at tt with the LO at 0 dBm (150 ns with the chain's 5 ps steps, the
same last two periods fitted), at the nominal netlist and at both samples:

| Quantity at 20 MHz, tt | LO off | LO on |
|---|---|---|
| IF differential, nominal | -76.7 dB | -64.3 dB |
| IF differential, sample 1 | -44.4 dB | -44.0 dB |
| IF differential, sample 2 | -37.2 dB | -42.6 dB |
| IF common mode, nominal | -6.87 dB | -6.88 dB |
| hold, nominal | -1.67 dB | -1.67 dB |
| mixer bias current, nominal | -15.26 dB re 1/V | -15.27 dB re 1/V |
| vcc_tia current, nominal | -7.24 dB re 1/V | -7.40 dB re 1/V |

The common mode, the hold and every bias and supply current agree within 0.2 dB. With
the LO on, the differential transfer of sample 2 fell by 5.3 dB and that of sample 1 rose
by 0.4 dB, so with mismatch the frozen figure was the larger one or within 0.5 dB of it,
and it serves as the estimate. The switching LO gives the nominal netlist a differential
transfer of its own, -64.3 dB against -76.7 dB frozen, still 20 dB under the samples.

## Ripple limit

The ripple at the vcc pins must stay under 10 mV peak from 10 kHz to 10 MHz and under
5 mV peak from 10 to 20 MHz. That keeps the IF differential error under 0.1 mV peak and
every bias and supply current within 1%. The error level is the IF of a -110 dBm input
at tt (conversion gain 40.42 dB, chain, run O), about 10 dB under the receiver's own
noise in a 10 MHz band (noise figure 3.79 dB, model estimate, run O). The worst run allows
16.1 mV up to 10 MHz and 7.3 mV above (tt, sample 2, run S1), and the limit keeps 3 to
4 dB of that for samples worse than the two that were run. The IF error sets the limit
throughout, since the currents alone, the supply currents above all, would allow 90 mV
up to 1 MHz, 51 mV up to 10 MHz and 23 mV at 20 MHz. Ripple below 10 kHz has not been
simulated.

## Running it

`make supply-rejection` runs the testbench at tt and fast through
benches/supply_ripple.toml, two ngspice runs at a time, and writes
doc/supply_rejection.csv and doc/datasheet_supply_rejection.png (tools/supply_rejection_plot.py).
Run S1 took 11 minutes and 18 CPU minutes on the shared 8-core machine. The
configuration's rows hold every run to the limit above, so the target fails when a
change to the cells breaks it, after it has written the new table and plot.
