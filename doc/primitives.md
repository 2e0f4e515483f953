# Primitives on SKY130

Every primitive is drawn by `keibridge` from the kit table and stands inside its own closed guard ring: a p-tap ring around NMOS, an n-tap ring in HV n-well around PMOS. Each generator has a netlister beside it that writes the subcircuit from the same parameters, and signoff matches the two in LVS with device sizes.

## Devices and rows

The HV MOS (nfet_g5v0d10v5, pfet_g5v0d10v5) is drawn as a row of fingers on one or more diffusion islands. Source and drain columns carry licon, li, mcon and met1. Each gate net has its own poly strap, above or below the diffusion, contacted in li and brought to a met1 pad over a column whose bus lies on the other side. Column nets are joined by met2 buses through via1. Dummy fingers stand at the ends of each island. Their gate is tied in li to the end column, so a dummy has all terminals on one net and netgen drops it as a shorted device.

## Sweep

| Cell | Device | W x L (um) | Fingers | Ring |
|---|---|---|---|---|
| guardring_nfet_a | nfet_g5v0d10v5 | 2 x 0.5 | 2 | p-tap, 0.5 um |
| guardring_pfet_b | pfet_g5v0d10v5 | 2 x 0.5 | 2 | n-tap, 0.5 um |
| guardring_nfet_c | nfet_g5v0d10v5 | 1 x 1 | 1 | p-tap, 1.0 um |
| diffpair_nfet_a | nfet_g5v0d10v5 | 2 x 1 | 4 a side, ABBA | p-tap |
| diffpair_pfet_b | pfet_g5v0d10v5 | 2 x 1 | 4 a side, ABBA | n-tap |
| diffpair_nfet_c | nfet_g5v0d10v5 | 1 x 0.5 | 8 a side, ABBAABBA | p-tap |
| mirror_nfet_a | nfet_g5v0d10v5 | 2 x 1, cascode L 0.5 | 1:2 | p-tap |
| mirror_pfet_b | pfet_g5v0d10v5 | 2 x 1, cascode L 0.5 | 1:1 | n-tap |
| mirror_nfet_c | nfet_g5v0d10v5 | 1 x 2, cascode L 1 | 1:4 | p-tap |
| nwell_spacing_pfet | two guardring_pfet_b | | | n-wells 2.0 um apart |

The differential pair is a line of two-finger units in ABBA order, each unit sharing its drain, with one dummy at each end. The two halves have the same centroid. The cascode mirror places the mirror devices in one row and the cascodes in a second row above it, with the reference units in the middle of the output units. The cascode row is split into islands at each change of branch, because the two branches' cascode sources are different nets. Each row keeps its own buses for the middle nodes, and met1 straps at the two ends of the cell join them, so that no met1 of one row reaches the other.

nwell_spacing_pfet places two PMOS ring cells with their HV n-wells 2.0 um apart, the spacing that the kit table takes from Magic's nwell.8. The KLayout deck alone would allow 1.27 um (review finding DR4). The cell passes Magic's full rules in signoff.

## Characterisation

Two benches run on the netlists that signoff extracts from the layouts, over 40 mismatch samples at tt. They feed stretch rows of the project's configuration, so they gate nothing.

- `benches/pair_offset.sp` runs each pair at 10 uA of tail current with both drains held at one voltage. A servo drives GA until the two drain currents are equal, with GB at VDD/2. The input offset is V(GA) - V(GB).
- `benches/mirror_ratio.sp` forces the reference current (5 uA for each reference finger) through a servo on G, holds DR and DO at 1.2 V from their rail and the cascode gates at 1.9 V from it. The ratio error is I(DO) / (N x Iref) - 1.

Figures from `signoff run signoff/primitives_sky130.toml` on commit 2e00a58 (spec/table.md and spec/values.csv of that run). Least and greatest are mean - 3 sigma and mean + 3 sigma.

| Cell | Gate area a side (um2) | Mean | Sigma | Least | Greatest | Stretch bound |
|---|---|---|---|---|---|---|
| diffpair_nfet_a offset (mV) | 8 | -0.48 | 4.19 | -13.05 | 12.09 | 3 sigma at most 7.5, missed |
| diffpair_pfet_b offset (mV) | 8 | -0.71 | 5.66 | -17.69 | 16.27 | missed |
| diffpair_nfet_c offset (mV) | 4 | -0.63 | 6.40 | -19.82 | 18.56 | missed |
| mirror_nfet_a ratio error (%) | 8 | -0.78 | 3.81 | -12.21 | 10.65 | 3 sigma at most 10, missed |
| mirror_pfet_b ratio error (%) | 8 | 0.52 | 2.87 | -8.11 | 9.14 | met |
| mirror_nfet_c ratio error (%) | 4 | 0.33 | 2.31 | -6.59 | 7.24 | met |

The offset bound is the trim range of the front end (+-7.5 mV at the input). These sizes are sweep points for the layout, not the input pairs of A1 and A2. By Pelgrom scaling the sigma of diffpair_nfet_c should be sqrt(2) = 1.41 times that of diffpair_nfet_a, which has twice its gate area. The run gives 6.40 / 4.19 = 1.53, within the spread of a 40-sample estimate of sigma (about 11%). To bring the 3-sigma offset of an NMOS pair inside 7.5 mV, its gate area must grow by about (13.1 / 7.5)^2, to roughly 25 um2 a side.

The benches are checked by tests/test_benches.py, which plants a known imbalance in each kind of cell (one extra finger on one side of a pair, a 5 mV source in series with a gate, 6 output fingers in place of 4 in a 1:2 mirror) and compares the printed figure with the hand value.

## Not covered yet

- The cross-coupled two-row pair (the `rows` parameter of the architecture) is not drawn. Every pair is one row.
- The same primitives on SG13G2 come with the SG13G2 kit table.
