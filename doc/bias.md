# Master bias and trim reference on SKY130

Every block takes its current from one master bias (cell `bias`), and the trim DAC takes its unit from a reference of its own (cell `trimref`), whose current times an Rf-type resistor must not move with the supply and should move little with temperature. Both are typed out by scripts beside their netlists in cells/sky130/ (`python3 cells/sky130/bias.py > cells/sky130/bias.spice`, and the same for trimref), from pfet_g5v0d10v5, nfet_g5v0d10v5 and res_xhigh_po only. Their rows are in signoff/frontend_sky130.toml, judged on the schematic until the layouts exist.

## Master bias

The master bias is `bias` in cells/sky130/bias.spice, typed out by cells/sky130/bias.py from a table of devices with one instance for each finger (`python3 cells/sky130/bias.py > cells/sky130/bias.spice`). It is a beta multiplier in weak inversion of nfet_g5v0d10v5 and pfet_g5v0d10v5 with a res_xhigh_po source resistor, so its current is PTAT. Five cascoded PMOS outputs each source 1.03 uA at tt into the NMOS diode of a block (the op-amp's IBIAS pin).

| Port | Function |
|---|---|
| VDD, VSS | supply |
| IA1, IA2, IA3 | bias of the three op-amps |
| IWIN | bias of the window comparator |
| IIDD | bias of the supply-current sensor |

### Circuit

- MN1 is two fingers of 20/2 um as a diode, and MN2 is sixteen such fingers (K = 8) with R1 in its source. In weak inversion the source of MN2 rises by n Vt ln K, so the current is n Vt ln 8 / R1, proportional to absolute temperature. At 1.03 uA MN1 runs at about 50 nA a square, at the edge of moderate inversion.
- MP1 and MP2 mirror the two branches 1:1. MP1C, MP2C and the NMOS cascodes MN1C and MN2C hold the drains of the core.
- The cascode gates come from resistors in the diode branches: RP (10 units) lies between the gate of the PMOS mirror (pg) and the gate of its cascodes (pc), and RN (8 units) between the gate of the NMOS cascodes (nc) and the gate of MN1 (ng). Each drop is the master current times res_xhigh_po units, so it rises with the current over temperature, as the saturation voltages that it must cover do.
- Each output is a copy of MP1 and MP1C.

The PMOS cascodes are 8/4 um and not 8/2 um. In the model bin of L = 2 to 4 um the pfet_g5v0d10v5 has a gate-induced drain leakage of 36 to 320 nA at the ss corner (8/2 um, gate 1 V above the drain), which made an output fall by 4.9% from 0.5 V to 1.6 V at ss_hot in the first, strong-inversion design. The bins of L = 1 um and of 4 um and longer show under 0.01 nA.

| Device | W/L (um) | Fingers | Function |
|---|---|---|---|
| MN1 | 20/2 | 2 | diode of the beta multiplier |
| MN2 | 20/2 | 16 | K = 8 side, source on R1 |
| MN1C, MN2C | 20/1 | 2 each | NMOS cascodes |
| MP1, MP2 | 8/8 | 1 each | PMOS mirror |
| MP1C, MP2C | 8/4 | 1 each | PMOS cascodes |
| MO_X, MOC_X | 8/8, 8/4 | 1 each | output source and cascode of each output X |
| MSU | 0.42/20 | 6 in series, each well on its source | start-up pull-up, gate on ng |
| MSS | 20/2 | 2 | start-up sense, gate on ng |
| MSD | 1/4 | 2 | start-up diode |
| MSK | 1/4 | 1 | start-up kick from pg to VSS |
| R1 | res_xhigh_po 0.69/12 | 2 units in series | source resistor, 75.7 kOhm at tt |
| RN | res_xhigh_po 0.69/12 | 8 units in series | NMOS cascode bias |
| RP | res_xhigh_po 0.69/12 | 10 units in series | PMOS cascode bias |

The operating point at tt, 27 C and 3.3 V comes from `python3 benches/bias_operating_point.py tt 27 3.3` (the dc bench's deck up to its control section, with an op and the devices' values; `--res low` or `--res high` swaps the resistor corner). MN1 has 0.735 V of Vgs and 0.204 V over its saturation voltage, MN2 0.137 V, MP1 and MP2 0.147 V, and the cascodes 0.44 V (MN1C) to 1.73 V (MP1C). Over every corner, at -40, 27 and 125 C and at 2.97 and 3.63 V, the least Vds - Vdsat of the core and cascode devices is +95 mV, for MN2 at fs_hot, -40 C and 2.97 V (`python3 benches/bias_operating_point.py --margins`). The cascodes that the strong-inversion design lost at 125 C keep at least +765 mV (MN2C, sf_cold, 125 C, 2.97 V) and +1228 mV (MP1C, fs_hot, 125 C, 2.97 V), and MN1C keeps +152 mV at sf_cold and 125 C.

### Start-up

Without current, ng sits at VSS. MSU, whose gate is ng, then pulls the node `start` up, the diode MSD holds it at a Vgs, and MSK, which mirrors half of MSD's current, pulls pg down. This turns on the PMOS mirror and raises ng until MSS, whose gate is also ng, pulls `start` down and MSK turns off. Once started, the start-up draws only the current of MSU through MSS in triode, 0.16 uA at tt. Each step of the pull-up sits in its own well on its source (see the trim reference's Start-up and stability). A kick from pg straight into ng had to pass both diode-connected cascode stacks, four thresholds in series, and left the loop off after the 10 ms ramp at tt and -40 C. tests/test_bias.py holds that the loop stays off without the kick.

### Benches

| Bench | Circuit | Prints |
|---|---|---|
| benches/bias_dc.sp | every output into an NMOS diode of 2 fingers of 16/4 um through a 0 V sense source; IA1 moved to 0.5 V and 1.6 V by that source; the supply moved to 2.97 V and 3.63 V (alterparam and reset, so the nodesets follow it) with IA1 brought back to 1.6 V at each | model_ratio (once for each output, the current over the op-amp benches' model), output_ua (IA1, a 1:1 copy of the master current), idd_ua (the cell with its outputs), output_change_pct (IA1 from 0.5 V to 1.6 V, signed, scaled to 1.1 V), supply_change_pct (IA1 from 2.97 V to 3.63 V, signed) |
| benches/bias_startup.sp | the same loads, supply ramped from 0 V to VDD in 1 us and in 10 ms, and a 2.97 V supply that falls to 1 V in 1 us, stays for 10 us and returns in 1 us | settled_error_pct (three times: 300 us after the fast ramp, 0.3 ms after the slow one, 300 us after the dip, against the operating point at the final supply, signed, of the worst output), overshoot_pct (greatest output current after the fast ramp over its final value) |

The op-amp benches' model of the master bias is an ideal voltage of 78.11 mV x (T/300.15 K)^0.963 across two kit units of R1's size, fed into IBIAS by a current-controlled source. `python3 benches/bias_model.py` fits it: it runs the cell at tt from -40 to 125 C in steps of 15 C, divides each output current into the voltage that it makes across R1's units, and prints the fit, whose largest error against the cell is 0.096%. Because the model's resistor is a kit unit, it follows the resistor corner as the cell does; model_ratio therefore tests the cell's law at every corner, not the resistor corner.

Both decks check their operating point (every pin from 0.3 V to 1.6 V, supply current 1 to 50 uA, the start-up node, the source resistor's node and the inner nodes between the rails) and quit with an error before any figure, and the start-up deck also voids a transient that stops early. A cell that does not start is not void, but prints a settled error near -100%. Newton's op on the kit's res_xhigh_po sent inner nodes to 1e100 V and more, where a unit's expression overflows: with nodesets near the running point and clamp diodes to 0.3 V beyond the rails on the cell's inner nodes, the dc deck's corner runs at tt, -40 C, 2.97 V and at ss_hot, -40 C, 3.63 V were still void, as 4 of 200 mismatch runs of the start-up deck had been with the strong-inversion cell. The decks now clamp every node between R1's, RN's and RP's units as well. `.options gminsteps=0` was tried and dropped: source stepping then found the cell's zero-current state at -40 C (design review BT7). With the clamps, one mismatch sample of the dc deck at ff_cold (3.63 V) still found the zero-current state when the supply was altered to 2.97 V, because its nodesets were set for 3.63 V; the deck now moves the supply with alterparam and reset, which keeps the sample's mismatch (its supply change stays 0.055%, where a new draw would move the output by percent), and every run below is valid. A run of the dc deck takes under a second and one of the start-up deck 7 to 11 s.

### Figures

The table comes from `signoff sim signoff/frontend_sky130.toml bias_dc --schematic --samples 0` (every corner, its process and passives, at -40, 27 and 125 C and at 2.97 and 3.63 V). The output current is the same for the five outputs, so the output column is also the master current. The output and model_ratio are at 2.97 V, idd_ua at 3.63 V, output_change_pct is the larger in size of the two supplies, and supply_change_pct is from 2.97 V to 3.63 V.

| Corner | T (C) | Output (uA) | model_ratio | idd_ua at 3.63 V | output_change_pct | supply_change_pct |
|---|---|---|---|---|---|---|
| tt | -40 | 0.808 | 0.9987 | 5.91 | -0.0153 | 0.047 |
| tt | 27 | 1.032 | 1.0004 | 7.45 | -0.0109 | 0.032 |
| tt | 125 | 1.354 | 0.9991 | 9.69 | -0.0089 | 0.022 |
| ss_hot | -40 | 0.704 | 1.0002 | 5.15 | -0.0147 | 0.049 |
| ss_hot | 27 | 0.899 | 1.0021 | 6.49 | -0.0102 | 0.033 |
| ss_hot | 125 | 1.179 | 1.0005 | 8.44 | -0.0081 | 0.023 |
| ff_cold | -40 | 0.949 | 0.9967 | 6.94 | -0.0164 | 0.045 |
| ff_cold | 27 | 1.212 | 0.9984 | 8.74 | -0.0121 | 0.031 |
| ff_cold | 125 | 1.591 | 0.9975 | 11.37 | -0.0102 | 0.023 |
| sf_cold | -40 | 0.949 | 0.9974 | 6.89 | -0.0170 | 0.043 |
| sf_cold | 27 | 1.212 | 0.9989 | 8.71 | -0.0127 | 0.030 |
| sf_cold | 125 | 1.591 | 0.9978 | 11.34 | -0.0107 | 0.023 |
| fs_hot | -40 | 0.703 | 0.9989 | 5.18 | -0.0144 | 0.054 |
| fs_hot | 27 | 0.899 | 1.0014 | 6.52 | -0.0099 | 0.035 |
| fs_hot | 125 | 1.179 | 1.0002 | 8.47 | -0.0079 | 0.023 |

The output rises 1.31 times from 27 C to 125 C and falls to 0.78 of its room value at -40 C at every corner, and the resistor corner moves it by about 15% (0.90 uA at the hot corners with res high, 1.21 uA at the cold ones with res low, at 27 C). The model holds the cell to 0.997 to 1.002 everywhere. The supply current of the cell with its outputs is 7.39 uA at tt (row bias_idd_tt, at most 8) and at most 11.37 uA, at ff_cold, 125 C and 3.63 V (row bias_idd, at most 15). At ss with res low, 125 C and 3.63 V, a crossing that no corner carries, the cell gives 1.590 uA and draws 11.31 uA (`python3 benches/bias_operating_point.py ss_hot 125 3.63 --res low`).

With 40 mismatch samples at each corner (`signoff sim signoff/frontend_sky130.toml bias_dc --corner X --schematic --samples 40`, and the same for bias_startup; the samples run at the corner's own temperature and supply) every one of the 205 runs of each deck is valid. model_ratio spans 0.921 to 1.057 at tt and 0.905 to 1.061 over all corners (ff_cold), the supply current 6.97 to 7.71 uA at tt and at most 8.78 uA (fs_hot), the output change -0.019% to -0.007% and the supply change 0.020% to 0.057%. Every sample starts: the settled error is within -0.058% and +0.048% (sf_cold), and the overshoot after the fast ramp at most 2.60% (sf_cold).

The start-up rows hold at every corner at -40, 27 and 125 C (same runs): the worst settled error is -0.055% (ss_hot, -40 C) against +-2%, and the overshoot after the fast ramp is at most 8.13% at ss_hot and -40 C against the 10% row bias_ringing (5.29% at fs_hot, 3.90% at tt, both at -40 C; under 0.03% at 27 and 125 C). This is the narrowest margin of the cell. The planted fault bias_kick_removed (no MSK) must fail bias_startup in `signoff run`.

### Hand calculation

tests/test_bias.py compares output_ua at tt with two routes. The core alone (MN1 and MN2 with R1, with MN2's drain current forced equal to MN1's in a dc sweep) balances at the bench's current within 3%. The weak-inversion law Vt ln 8 / R1 gives 0.71 uA against the simulated 1.03 uA: MN1 runs at about 50 nA a square, at the edge of moderate inversion, where the source of MN2 rises by 78 mV, not by Vt ln 8 = 54 mV. That case stays in the file as a strict xfail, listed as project:miss:bias-weak-inversion-law.

## Trim reference

The trim reference (cells/sky130/trimref.spice, written by cells/sky130/trimref.py) gives the trim DAC its unit current. It adds a PTAT current from its own beta multiplier to a CTAT current Vgs/R. Both currents are set by res_xhigh_po_0p69 units of L = 20.005 um, so I x R in a unit of the same kind depends on the two voltages alone and tracks the resistor over process and temperature. The master bias's PTAT current alone would make I x R rise with temperature (1.31 times from 27 C to 125 C), so the reference sums a PTAT share of its own with a CTAT one.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V +-10% |
| IOUT | current out | cascoded PMOS output, 0.67 uA at tt, sourced into the DAC |

The trim DAC mirrors IOUT down by 24 to its unit of 27.8 nA (doc/trimdac.md). The reference runs at the larger current so that leakage at 125 C and the mirrors' offsets stay small against it.

### Circuit

- PTAT core. MP1 (4 fingers) and MP2 (32 fingers, K = 8) share their gate, and MP2's source and well sit on RP (5 units, 315 kOhm). The NMOS mirror MN1/MN2 with the cascode MN1C forces equal currents, so I_P = n Vt ln 8 / RP, 0.29 uA at tt. MP2C cascodes MP2 against the supply. The wells of MP1 and MP2 are on their sources, so the difference of their gate voltages is n Vt ln K with no body term.
- CTAT core. MP6 copies I_P into MNC1 (2 fingers of 20/2 um, weak inversion). The follower MNC2 puts MNC1's Vgs across RC (28 units, 1.76 MOhm), so I_C = Vgs/RC, 0.38 uA at tt. The diode MPC carries I_C. MCC (100 um2 of NMOS gate) on the loop's high-impedance node cd sets its dominant pole.
- Cascode bias. MN3 with the self-cascode stack MP3/MP4 gives pcas, and MP5 with MN4/MN5 gives ncas, both from I_P.
- Diodes. MP1 and MPC are cascoded as their copies are: MP1C and MPCC (gates on pcas) sit between each diode and the node that drives its gate (pg and cm), so each diode's drain is at the same voltage as its copy's.
- Output. MPOP (4 fingers against MP1's 4) and MPOC (2 fingers against MPC's 2) copy the two currents 1:1 into IOUT through the cascodes MPOPC and MPOCC.
- Start-up. A chain of ten PMOS (0.42/20 um, gates on VSS, each in its own well on its source) pulls st up with 0.11 to 0.35 uA (0.20 uA at tt). While the loop is off, the diode MSD (2 fingers of 1/4 um) takes that current, and MS1 and MS4 (1 finger each) mirror half of it: MS1 pulls the PMOS gate pg down, and MS4 pulls pcas down, because pcas comes from I_P and holds MP1C and MP2C off until the loop runs. Once nb rises, MS2 (8 fingers, 4 times MN2) takes the pull-up current and holds st near 10 mV, where MS1, MS4 and MSD are off. Without MS1 and MS4 the loop does not start from a ramp at sf_cold.

| Device | Type | W/L (um) | Fingers | Role |
|---|---|---|---|---|
| MP1 | pfet | 20/2 | 4 | PTAT unit side, diode through MP1C |
| MP1C | pfet | 10/1 | 2 | cascode of MP1 |
| MP2 | pfet | 20/2 | 32 | PTAT wide side, on RP |
| MP2C | pfet | 10/1 | 2 | cascode of MP2 |
| MN1, MN2 | nfet | 2/8 | 2 each | PTAT mirror |
| MN1C | nfet | 4/1 | 2 | cascode of MN1 |
| MP5, MP6, MPOP | pfet | 20/2 | 4 each | copies of I_P |
| MP5C, MP6C, MPOPC | pfet | 10/1 | 2 each | their cascodes |
| MNC1 | nfet | 20/2 | 2 | CTAT device |
| MNC2 | nfet | 4/1 | 2 | follower onto RC |
| MPC, MPOC | pfet | 4/4 | 2 each | CTAT diode (through MPCC) and output |
| MPCC, MPOCC | pfet | 10/1 | 2 each | cascodes of MPC and MPOC |
| MN3 | nfet | 2/8 | 2 | pcas current |
| MP3, MP4 | pfet | 10/1, 1/6 | 1 each | pcas self-cascode |
| MN4, MN5 | nfet | 4/1, 1/10 | 1 each | ncas self-cascode |
| MCC | nfet | 10/10 | 1 | CTAT loop capacitor |
| MS3_0 to MS3_9 | pfet | 0.42/20 | 1 each, in series, each well on its source | start-up pull-up |
| MSD | nfet | 1/4 | 2 | start-up diode |
| MS2 | nfet | 2/8 | 8 | start-up release |
| MS1, MS4 | nfet | 1/4 | 1 each | start-up pull-down of pg and pcas, half of MSD's current |
| RP | res_xhigh_po_0p69 | 0.69/20.005 | 5 in series | PTAT resistor |
| RC | res_xhigh_po_0p69 | 0.69/20.005 | 28 in series | CTAT resistor |

The cell draws 2.71 uA at tt and 2.62 uA at ss_hot (at most 3.61 uA, at ff_cold and 125 C), inside the budget of 6 and 7 uA.

### Output copies

With bare diodes the copies ran at 0.27 V (MPOP) and 0.24 V (MPOC) of source-drain voltage against 0.90 V and 1.10 V at MP1 and MPC, and IOUT was 6.6% below the sum of the two diode currents at tt (0.7245 against 0.776 uA). Cascoding each diode as its copy is cascoded puts the diode's drain at its copy's drain voltage, because the two cascodes carry the same current density under the same gate. The copies at 0.24 to 0.27 V are then matched, not merely saturated.

benches/trimref_dc.sp prints copy_error_pct, IOUT against the sum of the drain currents of MP1's and MPC's fingers, at the corner's supply, at 3.63 V and at 2.97 V. It reads the devices' currents, so it needs `--schematic` until the extracted netlist keeps their names. Row trimref_copy holds it within +-1% at every corner at -40, 27 and 125 C. From `signoff sim signoff/frontend_sky130.toml trimref_dc --corner X --schematic --samples 40 -j 3`, the corner runs give +0.010% to +0.075% (fs_hot, 125 C). tests/test_trimref.py puts the bare diodes back and reads -6.0% at tt.

Under mismatch the copy error spreads with a sigma of 2.6% at tt (2.0% to 3.1% over the corners, extremes -7.4% and +7.3%). The pairs (160 um2 of gate for MP1 and MPOP each, 32 um2 for MPC and MPOC) are small and near weak inversion, where sigma I/I = sigma Vt / (n Vt), so holding 1% in every sample would take about 60 times their gate area. The error is a gain error of the die's trim step, already inside the sample spread of I x R below, and the search absorbs it, so the row holds the systematic error only.

### Weights

I x R of the PTAT share rises as T, and MNC1's Vgs falls by 1.5 mV/K. With the copies matched, I_P rises by 0.147 uA and I_C (with 21 units in RC) falls by 0.195 uA from -40 C to 125 C at tt, so the CTAT share had to shrink by 0.75 times: RC has 28 units. The PTAT share at the output is then 0.77 of the CTAT one. This differs from the 1.10 of the architecture's candidate, because MNC1 runs in weak inversion, where its Vgs falls faster than in that candidate. I x R at tt is 169.00, 168.09 and 169.15 mV at -40, 27 and 125 C, a bow of +0.6% with no slope; 27 units leave +0.85% at -40 C and +0.19% at 125 C.

The hand value a n Vt ln K / RP + b Vgs / RC, with n and Vgs read from single devices, gives 171.6 mV, 2.1% above the simulated 168.1 mV, and tests/test_trimref.py holds it within 5%. With bare diodes it was 11% above, most of which was the copies' loss.

### I x R over corners and temperature

benches/trimref_dc.sp holds IOUT at VDD/2 + 168.09 mV, where the DAC's units meet the Rf junctions, and four Rf-type units between the same two voltages give the resistance; I x R is the output current times that resistance. It prints ixr_mv, ixr_error_pct against the tt value of 168.09 mV, ixr_supply_spread_pct, idd_ua and copy_error_pct. tests/test_trimref.py runs the deck at tt a second way, with the four units on the output itself, and the two agree within 0.2%.

The figures below come from `signoff sim signoff/frontend_sky130.toml trimref_dc --corner X --schematic --samples 40 -j 3` at each corner, which runs the corner at -40, 27 and 125 C and 40 mismatch samples at the corner's own temperature. All 15 corner runs and all 200 mismatch runs are valid; each takes about 3 s.

| Corner | -40 C (mV) | 27 C (mV) | 125 C (mV) | Error range | Supply spread | idd_ua |
|---|---|---|---|---|---|---|
| tt | 169.00 | 168.09 | 169.15 | 0.00 to +0.63% | 0.065 to 0.075% | 2.54 to 3.04 |
| ss_hot | 170.88 | 169.96 | 170.80 | +1.11 to +1.66% | 0.065 to 0.080% | 2.16 to 2.62 |
| ff_cold | 167.38 | 166.52 | 167.87 | -0.93 to -0.13% | 0.064 to 0.077% | 3.06 to 3.61 |
| sf_cold | 163.37 | 162.50 | 163.82 | -3.33 to -2.54% | 0.056 to 0.064% | 2.84 to 3.47 |
| fs_hot | 174.82 | 173.94 | 174.85 | +3.48 to +4.02% | 0.076 to 0.091% | 2.36 to 2.75 |

The worst error is +4.02% at fs_hot and 125 C, against +-12%. The process spread comes from the two device types' thresholds (sf against fs), which move Vgs of MNC1.

With mismatch, I x R spreads with a sigma of 5.3 to 6.7 mV (3.1% to 4.0%) over the 40 samples of each corner, from 148.2 mV (sf_cold, -11.8%) to 187.1 mV (fs_hot, +11.3%). The row holds the corners, not the samples; the spread is a spread of the trim step from die to die, which the trim DAC's range must cover.

### Supply

The deck holds the corner's supply for 1 ms, then steps it to 3.63, 3.3 and 2.97 V at 0.8 V/ms and reads I x R 1.2 ms after each step. The spread (greatest less least, over the value at 3.3 V) is at most 0.091% at the corners and 0.096% over the mismatch samples (both fs_hot). A 7.5 mV correction found at 3.3 V therefore moves by at most 7 uV over 2.97 to 3.63 V, against the 0.1 mV that tests/test_trimref.py allows at tt, ss_hot and ff_cold. The same transient raises the return by 0.1 V at 2.97 V, and the run voids if the output moves by more than 1%.

### Operating point

ngspice finds, besides the designed state, states of the cell that no circuit can hold. The kit's res_xhigh_po multiplies its body resistance by 1.12 - 0.12 sqrt(1 + (1.30 V Efac)^2), which turns negative above about 140 V across a unit, and with it Newton's op reached a state with RP's node near -1.3 kV and the start-up held on, whose output is close to the right one. From nodesets near the designed state, Newton's op at ff_cold and -40 C ended with the CTAT gate at -0.6 V and 14 uA out. In gmin stepping a unit's expression overflows and prints an error line, which signoff counts as a void run: 2 to 6 of 40 mismatch samples at every corner, and the corner run at sf_cold and 125 C, were void that way. A kit unit on the high-impedance output node itself sent Newton's first iterations to 1e150 V.

The decks therefore use no op on the cell. Each holds RP's node, the PTAT mirror gate nb, the CTAT gate cg, the CTAT loop node cd and the start-up node st near the designed state by .ic while the t = 0 point is solved, and the transient releases them, so the cell settles into its designed state without a start-up. cd is held since the CTAT diode has its cascode: with cg held below its value (0.6 V against 0.75 V at ff_cold and -40 C) the t = 0 point put cd at the rail, and the first time step went to the CTAT gate at -0.6 V or at 152 kV in 3 of 200 mismatch samples (tt samples 14 and 30, ff_cold sample 39). The dc deck reads its operating point at 1 ms, with method=gear: with the trapezoidal rule the output swung by 0.02% with a period near 200 us at fs_hot, which a gear run with steps of 0.2 us showed to be the integration's own ringing. Each deck refuses a state with an output outside 0.1 to 2 uA, an inner node outside the rails, RP dropping less than 20 or more than 300 mV, st above 0.2 V, or an output that moved by more than 1e-4 over the last half millisecond. tests/test_trimref.py shows each refusal: a cell without MS2 (start-up held on), st's bound at 5 mV, an output read 2 us after release, an open output and a missing diode current.

### Start-up and stability

benches/trimref_startup.sp runs three copies of the cell in two phases. In phase 1 each copy holds its final supply (the corner's for fast and slow, 2.97 V for dip) and settles from the .ic values above for 1 ms; that is the copy's own operating point, with its own mismatch, which a run keeps across alterparam and reset. In phase 2 the same lines hold those nodes at 0 V with the supplies at 0 V: fast ramps to the supply in 1 us, slow in 10 ms, and dip ramps to 2.97 V in 1 us, falls to 1 V at 5 ms for 10 us and comes back in 1 us. It prints settled_error_pct for each copy's output at 12 ms against phase 1 and then for its pg, nb, cg and cm (row trimref_startup, within 2%, so that a loop left in another state fails even with its output near its value), state_error_mv for each copy (the largest difference of pg, nb, cg, cm and st from phase 1, printed without a row), ringing_pct (the largest output above its final value after the fast ramp) and dip_overshoot_pct (the same after the dipped supply has come back). Both transients take steps of 5 us at most: at 20 us, the slow copy at ff_cold and -40 C took one step of 1.25 us, as its loop came on at 1.41 V, into the -1.3 kV state. The deck runs at reltol=1e-5: at 1e-4 the dip copy at ff_cold and 27 C stepped from 12 mV to 38 V on the CTAT gate in 0.12 us as its CTAT loop came on after the 1 us ramp, and stayed at 135 kV. The loads are ideal 252 kOhm resistors.

From `signoff sim signoff/frontend_sky130.toml trimref_startup --corner X --schematic -j 3` at each corner, every copy starts at every corner and temperature: the settled error is within 2.6e-5% and the state error within 0.5 uV in all 15 corner runs, and the same holds in the 40 mismatch samples at tt (`--samples 40`). A run takes 25 to 35 s. Without MS1 and MS4 the copies do not start at sf_cold.

The overshoot after the fast ramp is at most 4.50% (ss_hot, -40 C) at the corners (3.84% at sf_cold, 2.88% at tt, both at -40 C, and under 0.1% at 27 and 125 C), and at most 0.09% over the samples at tt. Two changes brought it there. With st bare, the pull-up raised it to the supply, and MS1 kicked the output to 590% to 980% above its final value for under a microsecond; the diode MSD now holds st at a Vgs and MS1 mirrors a share of the pull-up current. With MSD of one finger the output still overshot by 10.3% at fs_hot and -40 C, because MS1 went on pulling pg after the loop had come on, until MS2 released st; with two fingers MS1 carries half the pull-up current.

The pull-up chain's steps each sit in their own well on their source. With the wells on VDD the 10 ms ramp took about 24 Newton iterations a time point while the supply was below a volt (2918 iterations for 121 time points over the first 30 us of the slow copy alone at ss_hot and 125 C, with signoff's ngspice settings), and the run did not end within its time-out; the chain's inner nodes were held only by junction leakage. With the wells on the sources the same 30 us take 43 iterations for 20 time points.

When the dipped supply comes back from 1 V to 2.97 V in 1 us, the output is up to 24.9% above its value as the edge ends (fs_hot, -40 C), above 10% in 8 of the 15 corner runs, and 10.6% to 12.5% over the samples at tt; it settles within 2 us. With bare diodes it was at most 12.1%. At 1 V the loop stays on, and during the edge pg and pcas lag the supply, so the copies' gates sit low against their sources; pg now follows the edge only through MP1C. The project's own stretch row trimref_dip_overshoot (10%) misses, and it stands as project:miss:trimref-dip-overshoot (design review BT6). In study runs outside signoff, a 5 pF ideal capacitor from RP's node or from pg to VDD, and MP2's well on VDD, each made it larger with the bare diodes; the cause is not settled yet.

## Supply budget

The configuration's goal supply_total_ua adds three op-amps at their worst supply current over the rows (opamp_idd_hot, 31.70 uA at ff_cold, 125 C and 3.63 V), the master bias at its worst point (bias_idd, 11.37 uA at ff_cold, 125 C and 3.63 V), the trim reference (trimref_idd) and 51 uA for the blocks that are not built yet (window comparator 26 uA, current sensor 22 uA, trim DAC 3 uA, from the budget table's ss_hot column). `signoff run signoff/frontend_sky130.toml` prints it against 200 uA.
