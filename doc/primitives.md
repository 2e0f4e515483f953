# Primitives on SKY130

Every primitive is drawn by `keibridge` from the kit table and stands inside its own closed guard ring: a p-tap ring around NMOS and resistors, an n-tap ring in HV n-well around PMOS. Each generator has a netlister beside it that writes the subcircuit from the same parameters, and signoff matches the two in LVS with device sizes.

## Devices and rows

The HV MOS (nfet_g5v0d10v5, pfet_g5v0d10v5) is drawn as a row of fingers on one or more diffusion islands. Source and drain columns carry licon, li, mcon and met1. Each gate net has its own poly strap, above or below the diffusion, contacted in li and brought to a met1 pad over a column whose bus lies on the other side. Column nets are joined by met2 buses through via1. Dummy fingers stand at the ends of each island. Their gate is tied in li to the end column, so a dummy has all terminals on one net and netgen drops it as a shorted device.

Every coordinate sits on the kit's 5 nm grid. A size off the grid, or below the kit's minimum, is refused with a message that names the parameter and the step. Where an odd multiple of the grid puts a centre half a step off (a ring contact, a dummy's poly contact, a label), the shape is placed on the grid step below, 2.5 nm off centre. The writer refuses any shape or label with a vertex off the grid, so gdstk never rounds one.

## Resistor units and arrays

A res_xhigh_po unit is a vertical poly body of one of the kit's widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) with a head at each end. The model's l is the length of the poly.res marker (66/13) between the heads. Each head carries the kit's 0.19 x 2.0 um slot contacts, li over the whole head, mcons and a met1 pad, and the unit sits in NPC, PSDM and URPM (79/20) as the kit's recipe asks. A width outside the kit's list, or a length off the grid or under 0.51 um, is refused with a message that names the allowed values. The kit's device generator allows 0.5 um, but Magic reads each head 0.08 um into the body marker and checks what is left against the 0.35 um of poly.1a, so a 0.5 um body fails Magic's DRC.

The array places its units in one row at the kit's 0.21 um poly spacing, with dummy units at both ends, in one of three orders:

- interdigitated, with the units of each resistor spread evenly along the row,
- common centroid, with one half of the row mirrored onto the other,
- mirrored, with the first and last resistors alternating on both sides of the others, which sit in the centre in common-centroid order. The right side is the left side mirrored with the first and last resistors exchanged, so each of the two is the other's mirror image. resarray_stage1 has RG's two units in the centre and RFA and RFB alternating on both sides.

Units of one resistor are joined in series by a met2 track of their own over every head, so links of different resistors cross without meeting. Links are of equal length where the counts are equal and the order is interdigitated, and differ where the counts differ or the halves are mirrored. In resarray_stage1 every link of RFA and RFB hops one unit of the other, except the two that cross RG's units, which hop three. Each port leaves over the ring on a met2 stub. The dummies are tied to the ring at both heads and are written as shorted units in the netlist. A p-tap ring surrounds the array at 0.48 um from the poly (poly.9), and PSDM fills the ring's hole. The netlister writes one kit instance for each unit, in the order that the layout joins them.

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
| resarray_stage2 | res_xhigh_po | 5.73 x 60 | R3A 2, R3B 2, R4A 4, R4B 4, common centroid | p-tap, 0.5 um |
| resarray_stage1 | res_xhigh_po | 2.85 x 7.1 | RFA 49, RG 2, RFB 49, mirrored | p-tap, 0.5 um |
| resarray_divider | res_xhigh_po | 2.85 x 10 | RA 4, RB 4, common centroid | p-tap, 0.5 um |

The differential pair is a line of two-finger units in ABBA order, each unit sharing its drain, with one dummy at each end. The two halves have the same centroid. The cascode mirror places the mirror devices in one row and the cascodes in a second row above it, with the reference units in the middle of the output units. The cascode row is split into islands at each change of branch, because the two branches' cascode sources are different nets. Each row keeps its own buses for the middle nodes, and met1 straps at the two ends of the cell join them, so that no met1 of one row reaches the other.

The five cells ending in _odd hold W, L, cascode L and ring width at odd multiples of the grid, so that DRC in signoff holds the half-step cases. No SKY130 array has a half-step length now that resarray_stage1 has replaced resarray_gain (0.69 x 20.005 um units). tests/test_resarray.py still draws a mirrored array of 0.69 x 20.005 um units, but it only checks that every vertex and label lies on the grid, and no DRC runs on it. resarray_stage1 and resarray_stage2 are the gain networks of the front end's stage 1 and stage 2 (doc/ina.md).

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
| resarray_stage2 R4A/R3A (%) | -0.010 | -0.009 | -0.012 | -0.012 | -0.009 |
| resarray_stage2 R4B/R3B (%) | -0.006 | -0.006 | -0.007 | -0.007 | -0.006 |
| resarray_stage2 R3B/R3A (%) | -0.008 | -0.007 | -0.009 | -0.009 | -0.007 |
| resarray_stage2 R4B/R4A (%) | -0.004 | -0.004 | -0.005 | -0.005 | -0.004 |
| resarray_stage1 RFA/RG (%) | -0.034 | -0.029 | -0.040 | -0.040 | -0.029 |
| resarray_stage1 RFB/RG (%) | -0.034 | -0.029 | -0.040 | -0.040 | -0.029 |
| resarray_stage1 RFB/RFA (%) | -0.00001 | -0.00001 | -0.00001 | -0.00001 | -0.00001 |
| resarray_divider RB/RA (%) | -0.003 | -0.002 | -0.003 | -0.003 | -0.002 |

The worst array ratio is -0.040% (RFB/RG at ff_cold, with RFA/RG within 0.00001% of it), 40% of the limit. The ratios move with the res corner and the temperature, and are largest where the sheet resistance is lowest, because the wire resistance then counts for more. The stage-2 ratios fell to a third of their values with 5.73 x 20 um units (-0.031% on R4A/R3A at tt), which fits wiring of the same resistance in series with units three times longer. RFA and RFB, mirror images in the row, agree to 0.00001%. The first drawing of the array ran each port along its track and gave -0.144% on R4A/R3A (with 5.73 x 20 um units), so the ports now leave on stubs over the ring and the tracks are as tall as the heads. On the schematics the bench's bias alone leaves 0.0007% in R4/R3 and 0.0018% in RFA/RG and RFB/RG at every corner (`signoff sim signoff/primitives_sky130.toml resarray --schematic --samples 0`).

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

The array ratios are stretch rows against the 0.9% (3 sigma) of stage-2 imbalance that the architecture's CMRR budget allows. The last column gives each row's verdict and the mean - 3 sigma and mean + 3 sigma that it prints. The other columns give 3 sigma itself, from the same run and from `signoff sim signoff/primitives_sky130.toml resarray --corner tt --samples 300` for a firmer estimate:

| Ratio | Units (um) | Unit counts | 3 sigma, 40 samples | 3 sigma, 300 samples | Hand estimate | Row, 40 samples |
|---|---|---|---|---|---|---|
| resarray_stage2 R4A/R3A | 5.73 x 60 | 4 and 2 | 0.55% | 0.65% | 0.65% | met (-0.55 to 0.54%) |
| resarray_stage2 R4B/R3B | 5.73 x 60 | 4 and 2 | 0.66% | 0.62% | 0.65% | met (-0.69 to 0.63%) |
| resarray_stage2 R3B/R3A | 5.73 x 60 | 2 and 2 | 0.76% | 0.71% | 0.75% | met (-0.75 to 0.76%) |
| resarray_stage2 R4B/R4A | 5.73 x 60 | 4 and 4 | 0.62% | 0.56% | 0.53% | met (-0.64 to 0.61%) |
| resarray_stage1 RFA/RG | 2.85 x 7.1 | 49 and 2 | 1.85% | 2.18% | 2.23% | missed (-2.07 to 1.64%) |
| resarray_stage1 RFB/RG | 2.85 x 7.1 | 49 and 2 | 1.92% | 2.17% | 2.23% | missed (-2.16 to 1.67%) |
| resarray_stage1 RFB/RFA | 2.85 x 7.1 | 49 and 49 | 0.56% | 0.59% | 0.63% | met (-0.59 to 0.53%) |

The hand estimate takes the kit's sigma of a unit, 4.64% / sqrt(W x L), and adds the units of each resistor in quadrature. A 5.73 x 60 um unit has 0.250%, so two 2-unit resistors give 3 x 0.250% x sqrt(1/2 + 1/2) = 0.75%. A 2.85 x 7.1 um unit has 1.03%, so RFA/RG gives 3 x 1.03% x sqrt(1/49 + 1/2) = 2.23%. The 300-sample figures lie within 6% of the hand estimate, and the 40-sample figures within 18%, about one and a half times the spread of a 40-sample sigma. The 40-sample means of RFA/RG and RFB/RG (-0.22% and -0.25%) share the draw of RG, and the 300 samples give -0.04% and -0.06%.

Every stage-2 ratio now meets 0.9%. CMRR is set by the imbalance of the two sides, (R4B/R3B) / (R4A/R3A) - 1, which takes all four resistors and so spreads by 3 x 0.250% x sqrt(1/4 + 1/4 + 1/2 + 1/2) = 0.92% (3 sigma) in the hand estimate, right at the budget's 0.9%. Computed from the R4A/R3A and R4B/R3B that each sample prints, the two runs give 0.97% (40 samples) and 0.89% (300 samples). With G1 = 50 and G2 = 2 the stage-2 resistors alone then give a CMRR of G1 (1 + G2) / 0.92% = 84 dB, well above the front end's 70 dB row. The stage-1 rows carry the same 0.9% bound, but RFA, RG and RFB do not set the CMRR, because stage 1 passes a common-mode input with a gain of 1 whatever their values. RFA/RG and RFB/RG set G1, and in the hand estimate their miss is a 3-sigma spread of G1 of about 2.2% (0.19 dB).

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
