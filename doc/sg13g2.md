# Primitives on SG13G2

The SG13G2 library is drawn by the same generators as SKY130. Only the kit table and the device recipes differ.

## Kit table

`python3 -m keibridge.tech.generate sg13g2` writes keibridge/tech/sg13g2.toml from the kit's own files:

| What | Source |
|---|---|
| rule values | the DRC deck's rule_decks/sg13g2_tech_default.json, checked equal to the PCell library's sg13g2_tech_mod.json, which the DRC runner reads first; a stricter value stated in sg13g2_maximal.drc (the extra rules) wins |
| metals, vias and their text layers | sg13g2.map, checked against sg13g2.lyp |
| Activ, GatPoly, pSD, NWell, ThickGateOx, Cont | sg13g2.lyp, because the map holds metals and vias only |
| sg13_hv_nmos, sg13_hv_pmos | model names from sg13g2_moshv_mod.lib and the kit's LVS extraction deck, minimum W and L from the PCell parameters (0.30 um, and L 0.45 um for the nmos and 0.40 um for the pmos) |

Both tables map a fixed set of roles (contact, local interconnect, first metal cut, metal1, via1 and their rules) to the kit's own layers. SKY130 maps the contact to licon, the local layer to li and the metal cut to mcon. SG13G2 maps the contact and the metal cut both to Cont and has no local layer, so Metal1 lands on Cont directly. tests/test_sg13g2_sky130_unchanged.py holds the SKY130 sweep to the digests of its shapes, declarations and netlists from before this change.

## Devices and rings

A row of sg13_hv_nmos or sg13_hv_pmos fingers sits in ThickGateOx, with Cont and Metal1 on every column and each gate strap contacted under its pad. Dummy fingers are refused on SG13G2 for now, because without a local layer their ties would need Metal1, so the pair and the mirror are not drawn there yet.

| Ring | Layers |
|---|---|
| p-tap, around sg13_hv_nmos | Activ frame under a pSD frame 0.03 um larger (pSD.c1), ThickGateOx 0.27 um past the ring (TGO.a), Cont on the centre line, Metal1 frame |
| n-tap, around sg13_hv_pmos | Activ frame with no implant, in NWell 0.62 um past the ring (NW.e1), ThickGateOx over the well, Cont and Metal1 |

| Cell | Device | W x L (um) | Fingers | Ring |
|---|---|---|---|---|
| guardring_nmos_a | sg13_hv_nmos | 2 x 0.45 | 2 | p-tap, 0.5 um |
| guardring_pmos_b | sg13_hv_pmos | 2 x 0.4 | 2 | n-tap, 0.5 um |
| guardring_nmos_odd | sg13_hv_nmos | 1.505 x 0.455 | 2 | p-tap, 0.505 um |

`signoff run signoff/primitives_sg13g2.toml` passes drc (the kit's deck with its extra rules), lvs with sizes and pex with `parasitics = "rc"` on all three. Its spec rows wait for the pair, mirror and array benches and stand in signoff/pending.

## Checks of our own

**KLayout LVS.** `make lvs-klayout` runs the kit's run_lvs.py in deep mode on every SG13G2 layout against its schematic (keibridge/checks/klayout_lvs.py). The deck reads kit devices as elements, so the script writes a CDL copy of each netlist with the subcircuit calls of kit models turned into elements, and takes the device letters from the deck's own prefix table. A cell matches only when the deck's log says so, its lvsdb shows no difference and at least one device was extracted. run_lvs.py exits 0 on a mismatch, so its exit code only catches crashes. The deck merges parallel devices, so a finger count is not compared.

**LU.b and wide-metal spacing.** `make rules` measures two of the kit's rules with klayout.db (keibridge/checks/sg13g2_rules.py) and prints the margin and the place of the worst case:

| Rule | What is measured | Limit |
|---|---|---|
| LU.b | largest distance from any point of N+ Activ outside a well (Activ not under pSD, outside NWell and PWell.block) to the nearest substrate tie (pSD Activ outside NWell), once for every tie and once for ties with Cont under Metal1 | 20 um |
| M1.e, M1.f | Metal1 beside a line wider than 0.3 um over a run above 1 um, and beside one wider than 10 um over a run above 10 um | 0.22 um, 0.6 um |
| M2.e to M5.e, M2.f to M5.f | the same on Metal2 to Metal5, wider than 0.39 um | 0.24 um, 0.6 um |
| TM2.bR | TopMetal2 beside a line wider than 5 um over a run above 50 um, outside IND | 5 um |

On the three ring cells LU.b has 18.59 um of margin (18.585 um on guardring_nmos_odd) and M1.e 0.255 um. The other rules find no wide line, and guardring_pmos_b has no N+ area outside a well, which is reported as not applicable.

Run on test layouts, the kit's own run_drc.py (flat and deep) flagged a wide line beside a narrow one but missed two wide lines too close together: two 0.4 um Metal1 lines 0.19 um apart, two 0.5 um Metal2 lines 0.22 um apart and two 6 um TopMetal2 lines 4 um apart. Our check flags all of them. The kit's LU.b flags an N+ shape only when no part of it comes near a tie, which is looser than its rule text, and our check measures every point.

## Not covered yet

- The pair, the mirror and the rppd array on SG13G2, and their benches.
- LU.a, LU.d1 and the 45-degree metal rules are not measured by our script.
