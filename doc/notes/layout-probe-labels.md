# Names of the probed nets in the extracted core

The chain and power testbenches probe nets inside the core by the names that extraction gives them. The netlist is flat, so a level of the schematic becomes an underscore (xmix/x becomes xmix_x, and vbias stays vbias). When LVS matches, signoff takes every net's name from the schematic, labelled or not. When it does not, as under the planted layout fault, a net that cannot be paired keeps only the text of a label on it, or else gets a name from its position such as net_n20_85_n96_625. Every probed net therefore carries a label in the top cell on its own metal, spelt as extraction writes it. With the if_p riser fault planted, the netlist that signoff still writes kept all of these names on the right devices.

| Schematic net | Extracted name | Label |
|---|---|---|
| vbias | vbias | Metal3, left rail |
| lo0, lo90, lo180, lo270 | lo0, lo90, lo180, lo270 | Metal3, base risers |
| xmix/x | xmix_x | Metal3 |
| xmix/base | xmix_base | Metal5 |
| xmix/egm | xmix_egm | Metal3 |
| xmix/eref | xmix_eref | Metal3 |
| xmix/csink | xmix_csink | Metal4 |
| xmix/esink | xmix_esink | Metal3 |
| xmix/pgate | xmix_pgate | Metal2 |
| xmix/bleed | xmix_bleed | Metal3 |
| xmix/xrep | xmix_xrep | Metal3 |
| xmix/rsw | xmix_rsw | Metal2 |
| xmix/rswg | xmix_rswg | Metal3 |

The other nets on an HBT or MOS terminal of the mixer are ports of the core (vcc, gnd, hold, ib, if_p, if_n), which keep their names at every level.
