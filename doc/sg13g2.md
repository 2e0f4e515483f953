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

A row of sg13_hv_nmos or sg13_hv_pmos fingers sits in ThickGateOx, with Cont and Metal1 on every column and each gate strap contacted under its pad. Without a local layer, a dummy's poly contact joins its end column in a Metal1 bar 0.26 um tall, which stays narrower than 0.3 um so that it never counts as wide metal, and keeps 0.22 um from every other Metal1. The pair, the mirror and their end-column contacts follow the same orders and rules as on SKY130.

An rppd unit is GatPoly under PolyRes and SalBlock, in pSD and EXTBlock, with one row of square contacts in each head (no contact bar, CntB.h1) and a Metal1 pad. The kit's KLayout LVS purges a device with every terminal on one net from the layout only, so the SG13G2 netlists leave the shorted dummy units out, where SKY130 keeps them.

| Ring | Layers |
|---|---|
| p-tap, around sg13_hv_nmos | Activ frame under a pSD frame 0.03 um larger (pSD.c1), ThickGateOx 0.27 um past the ring (TGO.a), Cont on the centre line, Metal1 frame |
| n-tap, around sg13_hv_pmos | Activ frame with no implant, in NWell 0.62 um past the ring (NW.e1), ThickGateOx over the well, Cont and Metal1 |

| Cell | Device | W x L (um) | Fingers or units | Ring |
|---|---|---|---|---|
| guardring_nmos_a | sg13_hv_nmos | 2 x 0.45 | 2 | p-tap, 0.5 um |
| guardring_pmos_b | sg13_hv_pmos | 2 x 0.4 | 2 | n-tap, 0.5 um |
| guardring_nmos_odd | sg13_hv_nmos | 1.505 x 0.455 | 2 | p-tap, 0.505 um |
| diffpair_nmos_a | sg13_hv_nmos | 2 x 1 | 4 a side, ABBA | p-tap, 0.5 um |
| diffpair_pmos_b | sg13_hv_pmos | 2 x 1 | 4 a side, ABBA | n-tap, 0.5 um |
| diffpair_nmos_odd | sg13_hv_nmos | 1.505 x 0.505 | 4 a side, ABBA | p-tap, 0.505 um |
| mirror_nmos_a | sg13_hv_nmos | 2 x 1, cascode L 0.5 | 1:2 | p-tap, 0.5 um |
| mirror_pmos_b | sg13_hv_pmos | 2 x 1, cascode L 0.5 | 1:1 | n-tap, 0.5 um |
| mirror_nmos_odd | sg13_hv_nmos | 1.505 x 1.005, cascode L 0.505 | 1:2 | p-tap, 0.505 um |
| resarray_stage2 | rppd | 2 x 154 (about 20 kOhm) | R3A 2, R3B 2, R4A 4, R4B 4, common centroid | p-tap |
| resarray_gain | rppd | 0.5 x 20.005 | RF 49, RG 2, interdigitated | p-tap |
| resarray_divider | rppd | 1 x 10 | RA 4, RB 4, common centroid | p-tap |

`signoff run signoff/primitives_sg13g2.toml` ends SIGNOFF PASS: drc (the kit's deck with its extra rules), lvs with sizes and pex with `parasitics = "rc"` on all twelve cells, the three locked rows at every corner, and both planted faults (guard_ring_gap fails the closure check, resarray_spacing_cut fails DRC as Gat.b).

## Characterisation

The benches are the SKY130 decks typed out for this kit by benches/write_benches.py (benches/sg13g2/). Only a few values differ: the mirror holds DO and the cascode gates at 1.5 V and 1.7 V from the source rail, and the array's factor-of-3 check takes 260 Ohm/sq from the kit's rppd corner file. The mirror deck sets pivrel=0.5, because at the default threshold Newton stalled in 7 of 205 mismatch runs of the extracted mirrors at ff_cold and sf_cold (benches/README.md).

Systematic error with wire resistance, from `signoff run signoff/primitives_sg13g2.toml` in the working tree of this change:

| Cell | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| diffpair_nmos_a offset (mV) | -0.0059 | -0.0061 | -0.0058 | -0.0060 | -0.0059 |
| diffpair_pmos_b offset (mV) | 0.0067 | 0.0069 | 0.0065 | 0.0067 | 0.0067 |
| diffpair_nmos_odd offset (mV) | -0.0077 | -0.0079 | -0.0076 | -0.0077 | -0.0077 |
| mirror_nmos_a ratio error (%) | 0.029 | 0.024 | 0.035 | 0.034 | 0.024 |
| mirror_pmos_b ratio error (%) | 0.014 | 0.012 | 0.016 | 0.016 | 0.012 |
| mirror_nmos_odd ratio error (%) | 0.028 | 0.022 | 0.034 | 0.033 | 0.023 |
| resarray_stage2 R4A/R3A (%) | -0.022 | -0.020 | -0.025 | -0.025 | -0.020 |
| resarray_stage2 R4B/R3B (%) | -0.020 | -0.017 | -0.022 | -0.022 | -0.017 |
| resarray_stage2 R3B/R3A (%) | -0.005 | -0.004 | -0.005 | -0.005 | -0.004 |
| resarray_stage2 R4B/R4A (%) | -0.002 | -0.002 | -0.003 | -0.003 | -0.002 |
| resarray_gain RF/RG (%) | -0.038 | -0.034 | -0.043 | -0.043 | -0.034 |
| resarray_divider RB/RA (%) | -0.010 | -0.009 | -0.011 | -0.011 | -0.009 |

Every figure is under half of its limit (0.1 mV, 0.5% and 0.1%). The pairs are a quarter to a third of their SKY130 figures, because Magic's IHP table gives a Cont to diffusion 17 Ohm against 585 Ohm (p+) and 185 Ohm (n+) for SKY130's HV contacts.

### Mismatch

The same run gives 40 samples at tt. The hand estimate takes the kit's Pelgrom coefficients, 7 mV um (sg13_hv_nmos) and 4.5 mV um (sg13_hv_pmos) from sg13g2_moshv_mismatch.lib, against 8.2 and 12 mV um for nfet_g5v0d10v5 and pfet_g5v0d10v5 in SKY130's models_global.spice, with the mirrors' gm/I taken from the operating point. The SKY130 figures are those of doc/primitives.md at the same gate area.

| Cell (gate area) | SG13G2 sigma | SG13G2 hand | SKY130 sigma | SKY130 hand |
|---|---|---|---|---|
| pair nmos_a (8 um2 a side) | 3.78 mV | 3.50 mV | 4.19 mV | 4.10 mV |
| pair pmos_b (8 um2) | 1.50 mV (2.12 over 300 samples) | 2.25 mV | 5.66 mV | 6.00 mV |
| pair nmos_odd (3.04 um2) | 6.55 mV (5.43 over 300 samples) | 5.68 mV | 5.59 mV | 6.65 mV |
| mirror nmos_a (4 um2 reference) | 4.34% | 3.73% | 3.81% | |
| mirror pmos_b (8 um2) | 1.18% | 1.11% | 2.86% | |
| mirror nmos_odd (3.03 um2) | 3.94% | 3.89% | 5.32% | |

The 300-sample figures come from `signoff sim signoff/primitives_sg13g2.toml pair --corner tt --samples 300`. Every simulated sigma lies within a factor of 1.6 of its hand value. At equal area the HV nmos of the two kits are close, while the SG13G2 pmos has less than half the offset of the SKY130 pmos.

| Ratio | rppd unit (um) | 3 sigma, 40 samples | sigma | Hand sigma |
|---|---|---|---|---|
| resarray_stage2 R4A/R3A | 2 x 154 | 0.27% | 0.091% | 0.082% |
| resarray_stage2 R4B/R3B | 2 x 154 | 0.19% | 0.065% | 0.082% |
| resarray_stage2 R3B/R3A | 2 x 154 | 0.32% | 0.108% | 0.095% |
| resarray_stage2 R4B/R4A | 2 x 154 | 0.13% | 0.044% | 0.067% |
| resarray_gain RF/RG | 0.5 x 20.005 | 1.49% | 0.497% | 0.473% |
| resarray_divider RB/RA | 1 x 10 | 1.16% | 0.386% | 0.41% |

The hand sigma takes the kit's rppd mismatch (1.5% um of sheet resistance, from resistors_mod_mismatch.lib) for a unit and adds the units of each resistor in quadrature. The long stage-2 units hold every stage-2 ratio to 0.33% (3 sigma), well inside the 0.9% of the CMRR budget, where the SKY130 units of 5.73 x 60 um reach 0.76% (doc/primitives.md). The narrow RF/RG misses its 0.9% stretch bound, as the SKY130 stage-1 array's RFA/RG and RFB/RG do. Note that the kit's mismatch section draws each rppd unit's multiplier from gauss(1,1), so a lone unit's resistance moves by about one sigma on average, which cancels in every ratio of equal units.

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

- LU.a, LU.d1 and the 45-degree metal rules are not measured by our script.
