# Primitives on SKY130

Every primitive is drawn by `keibridge` from the kit table and stands inside its own closed guard ring: a p-tap ring around NMOS and resistors, an n-tap ring in HV n-well around PMOS. Each generator has a netlister beside it that writes the subcircuit from the same parameters, and signoff matches the two in LVS with device sizes.

## Devices and rows

The HV MOS (nfet_g5v0d10v5, pfet_g5v0d10v5) is drawn as a row of fingers on one or more diffusion islands. Source and drain columns carry licon, li, mcon and met1. Each gate net has its own poly strap, above or below the diffusion, contacted in li and brought to a met1 pad over a column whose bus lies on the other side. Column nets are joined by met2 buses through via1. Dummy fingers stand at the ends of each island. Their gate is tied in li to the end column, so a dummy has all terminals on one net and netgen drops it as a shorted device.

Every coordinate sits on the kit's 5 nm grid. A size off the grid, or below the kit's minimum, is refused with a message that names the parameter and the step. Where an odd multiple of the grid puts a centre half a step off (a ring contact, a dummy's poly contact, a label), the shape is placed on the grid step below, 2.5 nm off centre. The writer refuses any shape or label with a vertex off the grid, so gdstk never rounds one.

## Resistor units and arrays

A res_xhigh_po unit is a vertical poly body of one of the kit's widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) with a head at each end. The model's l is the length of the poly.res marker (66/13) between the heads. Each head carries the kit's 0.19 x 2.0 um slot contacts, li over the whole head, mcons and a met1 pad, and the unit sits in NPC, PSDM and URPM (79/20) as the kit's recipe asks. A width outside the kit's list, or a length off the grid or under 0.5 um, is refused with a message that names the allowed values.

The array places its units in one row at the kit's 0.21 um poly spacing, with dummy units at both ends, in interdigitated order (the units of each resistor spread evenly along the row) or in common-centroid order (one half of the row mirrored onto the other). Units of one resistor are joined in series by a met2 track of their own over every head, so links of different resistors cross without meeting. Links are of equal length where the counts are equal and the order is interdigitated, and differ where the counts differ (49:2) or the halves are mirrored. Each port leaves over the ring on a met2 stub. The dummies are tied to the ring at both heads and are written as shorted units in the netlist. A p-tap ring surrounds the array at 0.48 um from the poly (poly.9), and PSDM fills the ring's hole. The netlister writes one kit instance for each unit, in the order that the layout joins them.

## Sweep

| Cell | Device | W x L (um) | Fingers or units | Ring |
|---|---|---|---|---|
| guardring_nfet_a | nfet_g5v0d10v5 | 2 x 0.5 | 2 | p-tap, 0.5 um |
| guardring_pfet_b | pfet_g5v0d10v5 | 2 x 0.5 | 2 | n-tap, 0.5 um |
| guardring_nfet_c | nfet_g5v0d10v5 | 1 x 1 | 1 | p-tap, 1.0 um |
| diffpair_nfet_a | nfet_g5v0d10v5 | 2 x 1 | 4 a side, ABBA | p-tap, 0.5 um |
| diffpair_pfet_b | pfet_g5v0d10v5 | 2 x 1 | 4 a side, ABBA | n-tap, 0.5 um |
| diffpair_nfet_c | nfet_g5v0d10v5 | 1 x 0.5 | 8 a side, ABBAABBA | p-tap, 0.5 um |
| mirror_nfet_a | nfet_g5v0d10v5 | 2 x 1, cascode L 0.5 | 1:2 | p-tap, 0.5 um |
| mirror_pfet_b | pfet_g5v0d10v5 | 2 x 1, cascode L 0.5 | 1:1 | n-tap, 0.5 um |
| mirror_nfet_c | nfet_g5v0d10v5 | 1 x 2, cascode L 1 | 1:4 | p-tap, 0.5 um |
| nwell_spacing_pfet | two guardring_pfet_b | | | n-wells 2.0 um apart |
| guardring_nfet_odd | nfet_g5v0d10v5 | 1.505 x 0.505 | 2 | p-tap, 0.505 um |
| diffpair_nfet_odd | nfet_g5v0d10v5 | 1.505 x 0.505 | 4 a side, ABBA | p-tap, 0.505 um |
| diffpair_pfet_odd | pfet_g5v0d10v5 | 2.005 x 1.005 | 4 a side, ABBA | n-tap, 0.555 um |
| mirror_nfet_odd | nfet_g5v0d10v5 | 1.505 x 1.005, cascode L 0.505 | 1:2 | p-tap, 0.505 um |
| mirror_pfet_odd | pfet_g5v0d10v5 | 2.005 x 1.505, cascode L 0.755 | 1:1 | n-tap, 0.555 um |
| resarray_stage2 | res_xhigh_po | 5.73 x 20 | R3A 2, R3B 2, R4A 4, R4B 4, common centroid | p-tap, 0.5 um |
| resarray_gain | res_xhigh_po | 0.69 x 20.005 | RF 49, RG 2, interdigitated | p-tap, 0.5 um |
| resarray_divider | res_xhigh_po | 2.85 x 10 | RA 4, RB 4, common centroid | p-tap, 0.5 um |

The differential pair is a line of two-finger units in ABBA order, each unit sharing its drain, with one dummy at each end. The two halves have the same centroid. The cascode mirror places the mirror devices in one row and the cascodes in a second row above it, with the reference units in the middle of the output units. The cascode row is split into islands at each change of branch, because the two branches' cascode sources are different nets. Each row keeps its own buses for the middle nodes, and met1 straps at the two ends of the cell join them, so that no met1 of one row reaches the other.

The five cells ending in _odd hold W, L, cascode L and ring width at odd multiples of the grid, and resarray_gain holds a unit length of 20.005 um, so that DRC in signoff holds the half-step cases. resarray_stage2 is the stage-2 network of the front end.

nwell_spacing_pfet places two PMOS ring cells with their HV n-wells 2.0 um apart, the spacing that the kit table takes from Magic's nwell.8. The KLayout deck alone would allow 1.27 um (review finding DR4). The cell passes Magic's full rules in signoff.

## Characterisation

Two benches run on the netlists that signoff extracts from the layouts with wire resistance (`parasitics = "rc"`). benches/README.md describes them and the rules that every bench follows (servos bounded to the rails, a run without a valid operating point fails).

- `benches/pair_offset.sp` runs each pair at 10 uA of tail current with both drains fed from one voltage, and servos GA until the drain currents are equal. The input offset is V(GA) - V(GB).
- `benches/mirror_ratio.sp` forces the reference current (5 uA for each reference finger) into DR and servos G until DR sits at the voltage of DO. The ratio error is I(DO) / (N x Iref) - 1.
- `benches/resarray_ratio.sp` measures each resistor of an array alone, with 0.1 V across it centred on VDD/2. The ratio error is (R_num / R_den) / (n_num / n_den) - 1 for unit counts n.

### Systematic error with wire resistance

The specification holds every swept pair to +-0.1 mV of systematic offset, every swept mirror to +-0.5% of ratio error and every ratio of every swept array to +-0.1%, at every corner without mismatch. Magic's resistance extraction runs on the arrays too, so every cell is extracted with `parasitics = "rc"` and no own RC extraction is needed on SKY130. Figures from `signoff run signoff/primitives_sky130.toml` in the working tree of this change (spec/table.md and each corner's run.log):

| Cell | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| diffpair_nfet_a offset (mV) | -0.0101 | -0.0102 | -0.0100 | -0.0102 | -0.0100 |
| diffpair_pfet_b offset (mV) | 0.0226 | 0.0227 | 0.0225 | 0.0231 | 0.0223 |
| diffpair_nfet_c offset (mV) | -0.0123 | -0.0127 | -0.0121 | -0.0123 | -0.0124 |
| diffpair_nfet_odd offset (mV) | -0.0139 | -0.0142 | -0.0136 | -0.0139 | -0.0139 |
| diffpair_pfet_odd offset (mV) | 0.0226 | 0.0227 | 0.0225 | 0.0230 | 0.0223 |
| mirror_nfet_a ratio error (%) | 0.048 | 0.037 | 0.060 | 0.059 | 0.037 |
| mirror_pfet_b ratio error (%) | 0.058 | 0.050 | 0.068 | 0.068 | 0.051 |
| mirror_nfet_c ratio error (%) | 0.015 | 0.004 | 0.023 | 0.023 | 0.002 |
| mirror_nfet_odd ratio error (%) | 0.051 | 0.039 | 0.064 | 0.062 | 0.040 |
| mirror_pfet_odd ratio error (%) | 0.044 | 0.039 | 0.051 | 0.060 | 0.037 |

| resarray_stage2 R4A/R3A (%) | -0.031 | -0.027 | -0.036 | -0.036 | -0.027 |
| resarray_stage2 R4B/R3B (%) | -0.019 | -0.016 | -0.022 | -0.022 | -0.016 |
| resarray_stage2 R3B/R3A (%) | -0.024 | -0.021 | -0.028 | -0.028 | -0.021 |
| resarray_stage2 R4B/R4A (%) | -0.012 | -0.010 | -0.014 | -0.014 | -0.010 |
| resarray_gain RF/RG (%) | -0.021 | -0.018 | -0.024 | -0.024 | -0.018 |
| resarray_divider RB/RA (%) | -0.003 | -0.002 | -0.003 | -0.003 | -0.002 |

The worst array ratio is -0.036% (R4A/R3A at ff_cold), a third of the limit. The ratios move with the res corner and the temperature, and are largest where the sheet resistance is lowest, because the wire resistance then counts for more. The first drawing of the array ran each port along its track and gave -0.144% on R4A/R3A, so the ports now leave on stubs over the ring and the tracks are as tall as the heads. On the schematics the bench's bias alone leaves 0.0007% in R4/R3 and 0.0013% in RF/RG.

The worst pair is 0.023 mV (diffpair_pfet_b at sf_cold) and the worst mirror 0.068% (mirror_pfet_b at sf_cold), about a quarter and an eighth of the limits.

The figure is set by the source columns. Shorting every wire resistor of the source net in the extracted diffpair_pfet_b removed the offset, while shorting the drain, gate or body nets changed it by less than 0.1 uV. In an ABBA row each inner source column feeds two fingers, but the two end source columns, beside the dummies, feed one finger of A each. The column resistance is mostly its diffusion contacts. Magic's table gives 585 Ohm for a contact to HV p+ diffusion (185 Ohm to n+), and a 2 um column holds six, so a PMOS column is about 115 Ohm. At 1.25 uA a finger the inner fingers saw 286 uV of source drop and the A end fingers 113 and 155 uV, because Magic's extraction also merged the dummy's outer column with the end column on one side. That gave diffpair_pfet_b 0.094 mV at tt and 0.097 mV at sf_cold, and the NMOS pairs a third of it, which matches the ratio of the contact resistances.

The row now places contacts by the current that each column carries. A column that feeds one finger, where the other columns of its net feed two, holds every other contact, and a column that feeds only a dummy holds one. The PMOS pair fell to 0.023 mV and mirror_pfet_b from 0.245% to 0.068%. What remains is mostly the left and right ends, which Magic's extraction does not treat alike. A pair of 8 fingers a side could instead use the order ABBABAAB, which puts one end finger on each side, but a pair of 4 a side has no such order in one row.

### Mismatch

The same benches run 40 mismatch samples at tt and feed stretch rows of the project's configuration, so they gate nothing. Figures from the same run. The gate area is that of one side of a pair and of the reference of a mirror. Least and greatest are mean - 3 sigma and mean + 3 sigma.

| Cell | Gate area (um2) | Mean | Sigma | Least | Greatest | Stretch bound |
|---|---|---|---|---|---|---|
| diffpair_nfet_a offset (mV) | 8 | -0.49 | 4.19 | -13.06 | 12.07 | 3 sigma at most 7.5, missed |
| diffpair_pfet_b offset (mV) | 8 | -0.69 | 5.66 | -17.68 | 16.30 | missed |
| diffpair_nfet_c offset (mV) | 4 | -0.64 | 6.40 | -19.83 | 18.55 | missed |
| diffpair_nfet_odd offset (mV) | 3.04 | -0.51 | 5.59 | -17.28 | 16.27 | missed |
| diffpair_pfet_odd offset (mV) | 8.06 | 3.36 | 4.80 | -11.03 | 17.76 | missed |
| mirror_nfet_a ratio error (%) | 4 | -0.73 | 3.81 | -12.15 | 10.69 | 3 sigma at most 10, missed |
| mirror_pfet_b ratio error (%) | 8 | 0.57 | 2.86 | -8.00 | 9.15 | met |
| mirror_nfet_c ratio error (%) | 4 | 0.34 | 2.30 | -6.56 | 7.24 | met |
| mirror_nfet_odd ratio error (%) | 3.03 | -0.22 | 5.32 | -16.20 | 15.75 | missed |
| mirror_pfet_odd ratio error (%) | 12.07 | -0.23 | 2.26 | -7.03 | 6.56 | met |

The offset bound is the trim range of the front end (+-7.5 mV at the input). These sizes are sweep points for the layout, not the input pairs of A1 and A2. By Pelgrom scaling the sigma of diffpair_nfet_c should be sqrt(2) = 1.41 times that of diffpair_nfet_a, which has twice its gate area. The run gives 6.40 / 4.19 = 1.53, within the spread of a 40-sample estimate of sigma (about 11%). To bring the 3-sigma offset of an NMOS pair inside 7.5 mV, its gate area must grow by about (13.1 / 7.5)^2, to roughly 25 um2 a side.

The mean of diffpair_pfet_odd, 3.36 mV, lies 4.4 standard errors from zero. `signoff sim signoff/primitives_sky130.toml pair --corner tt --samples 300` gave 0.24 +- 0.35 mV for it (sigma 6.12 mV), and the 40 schematic samples 1.22 mV, so we read the 40-sample mean as the draw and not as the layout.

The array ratios are stretch rows against the 0.9% (3 sigma) of stage-2 imbalance that the architecture's CMRR budget allows. From the same run, and from `signoff sim signoff/primitives_sky130.toml resarray --corner tt --samples 300` for a firmer estimate:

| Ratio | Units (um) | 3 sigma, 40 samples | 3 sigma, 300 samples | Hand estimate |
|---|---|---|---|---|
| resarray_stage2 R4A/R3A | 5.73 x 20, 4 and 2 | 1.29% | 1.04 to 1.12% | 1.12% |
| resarray_stage2 R4B/R3B | 5.73 x 20, 4 and 2 | 1.08% | 1.14 to 1.17% | 1.12% |
| resarray_stage2 R3B/R3A | 5.73 x 20, 2 and 2 | 1.33% | 1.26 to 1.28% | 1.30% |
| resarray_stage2 R4B/R4A | 5.73 x 20, 4 and 4 | 0.77% | 0.84 to 0.87% | 0.92% |
| resarray_gain RF/RG | 0.69 x 20.005, 49 and 2 | 1.86% | 2.54 to 2.71% | 2.70% |

The hand estimate takes the kit's sigma of a unit, 4.64% / sqrt(W x L), and adds the units of each resistor in quadrature: 3 x 0.433% x sqrt(1/2 + 1/2) = 1.30% for two 2-unit resistors of 5.73 x 20 um. The 300-sample figures lie within 10% of it, while the 40-sample RF/RG figure is 31% low by chance. With two stage-2 ratios near 1.1% and 1.3% instead of 0.9%, the stage-2 resistors alone give a CMRR of about 81 dB, still above the front end's 70 dB row.

The architecture's CMRR table gives the spread of a divider of two equal units, simulated on a schematic. The same figure from the project's netlist of a two-unit array (tests/test_resarray_bench.py, seeds 1 to 40 at tt):

| Unit (um) | Architecture's table | This run | Sigma | Kit's sigma, 4.64% / sqrt(2 W L) |
|---|---|---|---|---|
| 5.73 x 20 | -0.4% to +0.9% | -0.65% to +0.86% | 0.36% | 0.31% |
| 0.69 x 20 | -1.3% to +2.7% | -1.91% to +2.51% | 1.05% | 0.88% |

The extremes of 40 samples move by a few tenths of a percent with the order in which the netlist draws its random numbers, so the two runs agree within that. The test that holds the 5.73 um extremes within 1.5 times the table's fails on the low side (-0.65% against -0.6%) and stays listed as project:miss:resarray-divider-spread-5p73. Its sigma test, within 30% of the kit's value, passes for both widths.

The benches are checked by tests/test_benches.py, which plants a known imbalance in each kind of cell (one extra finger on one side of a pair, a 5 mV source in series with a gate, 6 output fingers in place of 4 in a 1:2 mirror) and compares the printed figure with the hand value.

## Not covered yet

- The cross-coupled two-row pair (the `rows` parameter of the architecture) is not drawn. Every pair is one row.
- The same primitives on SG13G2 come with the SG13G2 kit table.
- Arrays hold at most five resistors (five tracks over a head), rings are p-tap only, and the common-centroid order is one-dimensional.
