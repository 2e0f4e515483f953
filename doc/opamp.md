# Operational amplifier on SKY130

A1, A2 and A3 of the front end are one design, `opamp` in cells/sky130/opamp.spice. The netlist is typed out by cells/sky130/opamp.py from a table of devices, one instance for each finger, so the script is edited and the netlist regenerated (`python3 cells/sky130/opamp.py > cells/sky130/opamp.spice`). tests/test_opamp.py holds the two equal. Only pfet_g5v0d10v5 and nfet_g5v0d10v5 are used.

## Topology

The amplifier is two-stage and Miller compensated:

- The input pair (MN1A, MN1B) is NMOS, because an HV PMOS pair cannot take 2.1 V of common mode at 2.97 V. Each device is 8 fingers of 20/4 um (640 um2 of gate) in weak inversion.
- The tail is cascoded (MT1, MT2) and carries 7.8 uA at tt. Its cascode gate comes from a self-cascode pair (MB5, MB6), which sets the drain of MT1 about 0.1 V above its saturation voltage, so the tail still fits under an input common mode of 1.2 V.
- The first stage is a folded cascode. PMOS sources (MP1A, MP1B, 12 fingers of 20/20 um, 6.1 uA each at tt) feed the fold nodes, and PMOS cascodes (MP2A, MP2B) carry 2.2 uA into a Monticelli summing circuit: a floating current source (MPFA, MNFA) in the left branch, the class-AB control pair (MPAB, MNAB) in the right branch, and an NMOS cascode mirror (MN2A, MN2B, MN3A, MN3B) under both.
- The output stage is class AB (MPO, and MNO of 5/2 um). The translinear loops MB13 to MB15 and MB16 to MB18 set the quiescent current, 3.2 uA at tt. MNO and its loop's diode MB15 are 2 um long, which lifts gate_n to 0.88 V at tt and 0.75 V at sf_cold, 125 C and 2.97 V, so that the mirror cascode MN2B stays in saturation there.
- The compensation is cascoded Miller. MC1 connects OUT to the source of the PMOS cascode (fold_b) and MC2 connects OUT to the source of the NMOS cascode (mirror_b). These are low-impedance nodes, so there is no right-half-plane zero and no nulling resistor.

The bias current enters at IBIAS into the diode MB1 (1.03 uA at tt, from the master bias). Every other current is mirrored from it in units of 0.5 uA a finger. The PMOS cascode bias (MB11, MB12) and the mirror cascode bias (MB8, MB9) are self-cascode pairs as well, so the voltage across MP1 and MN3 follows their saturation voltage over the corners.

| Port | Function |
|---|---|
| VDD, VSS | supply |
| INP, INN | non-inverting and inverting inputs |
| OUT | output |
| IBIAS | bias current in, 1.03 uA at tt, into a diode to VSS |

A3 holds OUT at 0.4 V only in its gain-2 network, where its inputs sit near 1.3 V. As a unity follower at 0.4 V its NMOS pair runs out of common mode (the input range starts near 1.2 V), so no mode of the front end may use it that way.

## Devices and operating point

The table is the operating point at tt in the servo of benches/opamp_dc.sp (OUT and both inputs at VDD/2), printed by `python3 benches/opamp_operating_point.py tt`. The current is that of all fingers together. MB6, MB9 and MB12 are the triode halves of the self-cascode pairs, and their negative or small margins are intended.

| Device | W/L (um) | Fingers | Current (uA) | Vgs (V) | Vds (V) | Vds - Vdsat (V) | gm/Id (1/V) |
|---|---|---|---|---|---|---|---|
| MB1 | 16/4 | 2 | 1.03 | 0.782 | 0.782 | +0.720 | 18.1 |
| MB2 | 16/4 | 2 | 1.05 | 0.782 | 2.115 | +2.053 | 18.0 |
| MB3 | 20/20 | 2 | 1.05 | 1.185 | 1.185 | +1.026 | 10.7 |
| MT1 | 16/4 | 16 | 7.81 | 0.782 | 0.151 | +0.090 | 18.0 |
| MT2 | 10/1 | 8 | 7.81 | 0.830 | 0.492 | +0.436 | 19.2 |
| MB4 | 20/20 | 1 | 0.54 | 1.185 | 2.319 | +2.159 | 10.6 |
| MB5 | 10/1 | 1 | 0.54 | 0.807 | 0.807 | +0.757 | 19.3 |
| MB6 | 2/6 | 1 | 0.54 | 0.981 | 0.175 | +0.010 | 8.5 |
| MB7 | 20/20 | 1 | 0.54 | 1.185 | 2.129 | +1.970 | 10.6 |
| MB8 | 5/1 | 1 | 0.54 | 0.878 | 0.878 | +0.820 | 19.1 |
| MB9 | 1/10 | 1 | 0.54 | 1.171 | 0.293 | +0.009 | 4.7 |
| MB10 | 16/4 | 1 | 0.52 | 0.782 | 1.895 | +1.833 | 18.1 |
| MB11 | 10/1 | 1 | 0.52 | 1.093 | 1.093 | +1.026 | 19.6 |
| MB12 | 1/6 | 1 | 0.52 | 1.405 | 0.312 | -0.087 | 3.4 |
| MN1A | 20/4 | 8 | 3.90 | 1.007 | 2.378 | +2.317 | 19.7 |
| MN1B | 20/4 | 8 | 3.90 | 1.007 | 2.378 | +2.316 | 19.7 |
| MP1A | 20/20 | 12 | 6.10 | 1.185 | 0.279 | +0.120 | 10.8 |
| MP1B | 20/20 | 12 | 6.10 | 1.185 | 0.279 | +0.120 | 10.8 |
| MP2A | 10/1 | 2 | 2.20 | 1.126 | 0.610 | +0.526 | 18.0 |
| MP2B | 10/1 | 2 | 2.20 | 1.126 | 0.620 | +0.536 | 18.0 |
| MPFA | 5/0.5 | 3 | 2.08 | 1.106 | 1.467 | +1.397 | 18.6 |
| MNFA | 2/0.5 | 3 | 0.12 | 0.800 | 1.467 | +1.421 | 19.2 |
| MPAB | 5/0.5 | 3 | 1.70 | 1.096 | 1.519 | +1.453 | 19.0 |
| MNAB | 2/0.5 | 3 | 0.50 | 0.862 | 1.519 | +1.472 | 18.9 |
| MN2A | 5/1 | 2 | 2.20 | 0.907 | 0.680 | +0.610 | 18.2 |
| MN2B | 5/1 | 2 | 2.20 | 0.907 | 0.618 | +0.547 | 18.2 |
| MN3A | 8/10 | 2 | 2.20 | 0.944 | 0.264 | +0.117 | 10.2 |
| MN3B | 8/10 | 2 | 2.20 | 0.944 | 0.264 | +0.117 | 10.2 |
| MB13 | 20/20 | 1 | 0.53 | 1.185 | 1.556 | +1.397 | 10.7 |
| MB14 | 2/0.5 | 1 | 0.53 | 0.932 | 0.932 | +0.879 | 18.4 |
| MB15 | 5/2 | 1 | 0.53 | 0.812 | 0.812 | +0.744 | 17.4 |
| MB16 | 16/4 | 1 | 0.52 | 0.782 | 1.305 | +1.243 | 18.1 |
| MB17 | 5/0.5 | 1 | 0.52 | 1.101 | 1.101 | +1.035 | 19.1 |
| MB18 | 5/0.5 | 1 | 0.52 | 0.894 | 0.894 | +0.834 | 17.9 |
| MPO | 5/0.5 | 4 | 3.21 | 0.899 | 1.650 | +1.585 | 17.2 |
| MNO | 5/2 | 2 | 3.21 | 0.882 | 1.650 | +1.550 | 14.0 |
| MC1 | 20/16 | 5 | capacitor | +1.371 (gate to well) | | | |
| MC2 | 20/16 | 4 | capacitor | -1.386 (gate to well) | | | |

`python3 benches/opamp_operating_point.py CORNER COMMON` at every corner and at input common modes of 1.2 V, VDD/2 and VDD - 0.9 V gives a least margin (Vds - Vdsat, leaving out the triode halves) of 0.076 V for MT1 at ff_cold and 1.2 V, and 0.077 V for MP1A and MP1B at sf_cold; MT2 keeps 0.097 V at fs_hot and 1.2 V. With `--temp 125 --vdd 2.97` at sf_cold, MN2B keeps 0.242 V and MN3B 0.178 V (`python3 benches/opamp_operating_point.py sf_cold --temp 125 --vdd 2.97`).

The quiescent output current (MPO's row) spreads from 2.02 uA (sf_cold) to 4.93 uA (fs_hot) at the five corners, and from 1.73 uA (fs_hot models, -40 C, 2.97 V) to 6.70 uA (ff_cold models, 125 C, 3.63 V) with `--temp` and `--vdd` at the crossings, because the two translinear loops track NMOS and PMOS separately and the bias rises with temperature. The phase margin holds at both ends.

## Miller capacitors

Each Miller capacitor is a pfet_g5v0d10v5 of 20/16 um fingers, MC1 of five (1600 um2) and MC2 of four (1280 um2), with its gate on the inner node and its source, drain and well on OUT, so the well's junction capacitance loads the output and not the inner node. `python3 benches/studies/run_mos_cv.py` runs the C-V curve of one finger at tt (ac at 1 kHz from the gate, -3 to +3 V in 0.1 V steps, tests/test_mos_cv.py). Its depletion minimum is 0.955 fF/um2 at -0.5 V, it is 2.58 fF/um2 at -1.5 V and 2.79 fF/um2 at +1.5 V, and its maximum is 2.87 fF/um2, 2.3% under the oxide's 2.94 fF/um2 (toxe of 11.75 nm in the kit's model).

At the operating point of the table MC1 sits at +1.37 V and MC2 at -1.39 V; tests/test_opamp.py reads them at those voltages as 4.45 pF and 3.14 pF. MC1 stays in accumulation for every output below VDD - 0.8 V. MC2 reaches its dip only with OUT near 0.75 V, which unity feedback never reaches, because the input common mode cannot fall below 1.2 V. The case of A3 with OUT near 0.75 V, where MC2 is at its dip, runs with the stage-2 feedback factor of 1/3 and is left to the stage-2 bench. MC1 has five fingers because with four the least margin over 40 mismatch samples at sf_cold was 59.7 degrees against 64.9 with five (`python3 benches/studies/run_opamp_variant.py mc1_four_fingers opamp_ac --corner sf_cold --samples 40`).

## Benches

The bias of every bench is the master bias's model: an ideal voltage of 78.11 mV x (T/300.15 K)^0.963 across two kit units of the master bias's R1 (res_xhigh_po 0.69/12 um), whose current a current-controlled source feeds into IBIAS from the supply outside the current sense, so idd_ua is the amplifier's own. `python3 benches/bias_model.py` fits the law to the cell from -40 to 125 C (largest error 0.096%), and the model follows the resistor corner as the cell does (doc/bias.md). OUT carries 10 pF and R4 as the stage-2 network draws it: four res_xhigh_po units of 5.73 x 60 um (about 21 kOhm each) in series, returned to VDD/2. Diodes to 0.3 V beyond the rails hold the nodes between the load's units: without them Newton's op reached a false state with OUT 3.8 V off and milliamperes of supply in the review's runs.

| Bench | Circuit | Prints |
|---|---|---|
| benches/opamp_dc.sp | a tanh-bounded servo moves the differential input until OUT sits at VDD/2, once at an input common mode of VDD/2 and once at 1.2 V; small-signal runs at 0.1 Hz around each point | idd_ua, offset_mv (the input that holds OUT at VDD/2), psrr_db, cmrr_db (VDD/2), cmrr_low_db (1.2 V), dc_gain_db at both |
| benches/opamp_ac.sp | unity feedback, loop broken at INN by Tian's two runs, at input common modes of 1.2 V, VDD/2 and VDD/2 + 0.5 V | gbw_mhz and pm_deg at each |
| benches/opamp_range.sp | the servo holds OUT at 0.4 V and at VDD - 0.4 V | range_loop_gain_db, the open-loop gain less 9.54 dB (A3's feedback factor of 1/3) |
| benches/opamp_noise.sp | unity feedback, .noise from 1 Hz to 1 kHz | vn_uvrms, referred to the input |

Each deck checks its operating point before it prints a figure (servo not railed, OUT within 1 mV of its target or within 5 mV of INP, supply current between 5 and 200 uA, IBIAS between 0.3 and 1.6 V in the dc bench, every inner node of the cell and every node of the load within 0.1 V of the rails), and quits with an error otherwise. tests/test_opamp.py gives each deck a false state (a supply current in milliamperes, an inner node below the rail, a load node far outside the rails) and each run is void. The loop bench also requires a loop gain of at least 100 at 10 Hz lagging by less than 90 degrees, so a loop closed with the wrong sign cannot print a margin. The rules are those of benches/README.md.

## Figures over corners

From `signoff sim signoff/frontend_sky130.toml opamp_dc opamp_ac opamp_range opamp_noise --corner X --schematic --samples 40` at each corner (the corner's own point and the rows' `at` points; the same figures as the items ROW/schematic of `signoff run signoff/frontend_sky130.toml`). The ranges are over the common modes of each bench, and for the range row over both ends and both supplies (2.97 V and 3.63 V).

| Corner | DC gain (dB) | GBW (MHz) | PM (deg) | CMRR at VDD/2, 1.2 V (dB) | PSRR (dB) | idd (uA) | Range loop gain (dB) | Noise (uVrms) |
|---|---|---|---|---|---|---|---|---|
| tt | 102.4 to 102.8 | 1.54 to 1.93 | 71.9 to 74.0 | 138.6, 130.8 | 117.8 | 19.1 | 96.3 to 105.1 | 4.03 |
| ss_hot | 99.5 to 99.7 | 1.40 to 1.65 | 71.5 to 73.3 | 134.9, 129.6 | 115.2 | 21.6 | 94.5 to 102.4 | 4.64 |
| ff_cold | 103.9 to 104.4 | 1.78 to 2.35 | 72.0 to 74.3 | 142.1, 132.2 | 118.2 | 18.3 | 95.8 to 106.4 | 3.53 |
| sf_cold | 100.5 to 100.7 | 1.80 to 2.74 | 67.2 to 72.5 | 136.5, 130.9 | 120.0 | 16.4 | 96.9 to 109.0 | 3.53 |
| fs_hot | 100.4 to 100.9 | 1.36 to 1.50 | 73.3 to 74.7 | 140.8, 130.9 | 113.4 | 23.4 | 91.6 to 100.0 | 4.63 |
| Limit | at least 80 | at least 1 | at least 60 | at least 90 | at least 70 | at most 44 (24 at tt) | at least 60 | at most 3 (stretch) |

The rows' `at` points at every corner (same runs): the gain at 125 C and 2.97 V is at least 97.87 dB (ff_cold) and at -40 C and 2.97 V at least 98.18 dB (fs_hot), the margin at 125 C and 2.97 V at least 69.5 degrees (sf_cold), and the supply current at 125 C and 3.63 V at most 31.70 uA (ff_cold).

With 40 mismatch samples at each corner (same runs, 41 runs for each bench and corner) no run was void. At tt the offset is 1.40 mV at 3 sigma about a mean of +0.04 mV (-1.36 to +1.45 mV, the row's figure), and the worst of the 40 samples are -0.87 and +1.28 mV; at the other corners 3 sigma is 1.39 to 1.41 mV. The least CMRR is 87.8 dB at VDD/2 and 83.5 dB at 1.2 V at tt (rows opamp_cmrr_samples and opamp_cmrr_low_samples), and over every corner 86.8 dB (sf_cold) and 83.2 dB (ff_cold). The gain stays above 95.5 dB, the gain-bandwidth above 1.31 MHz (fs_hot), the margin above 64.9 degrees (sf_cold), the range loop gain above 92.3 dB, the supply current under 25.1 uA (fs_hot), and the noise within 3.49 to 4.67 uVrms.

## Full grid of temperature and supply

The rows hold the op-amp at the points where it binds. The whole grid, -40, 27 and 125 C at 2.97 and 3.63 V at every corner's process and passives (30 points, each bench), was run once outside CI:

```
signoff sim signoff/frontend_sky130.toml opamp_dc opamp_ac opamp_range opamp_noise --corner X --schematic --samples 0 --at temp=-40,27,125 --at vdd=2.97,3.63
```

for X in tt, ss_hot, ff_cold, sf_cold and fs_hot. No run was void. The worst figures:

| Figure | Worst over the grid | Where | Limit |
|---|---|---|---|
| DC gain | 97.87 dB | ff_cold models, 125 C, 2.97 V | at least 80 |
| Phase margin | 67.2 degrees | sf_cold models, -40 C, 2.97 V | at least 60 |
| Gain-bandwidth | 1.29 MHz | fs_hot models, -40 C, 2.97 V | at least 1 |
| CMRR at VDD/2, 1.2 V | 133.2 dB, 123.3 dB | fs_hot models, -40 C, 2.97 V | at least 90 |
| PSRR | 111.5 dB | ff_cold models, 125 C, 2.97 V | at least 70 |
| Supply current | 31.70 uA | ff_cold models, 125 C, 3.63 V | at most 44 |
| Range loop gain | 91.6 dB | fs_hot models, 125 C, 2.97 V | at least 60 |
| Noise | 4.65 uVrms | fs_hot models, 125 C, 2.97 V | at most 3 (stretch) |

The worst supply current is with the ff devices and low resistance at 125 C and 3.63 V, where the bias is highest (1.59 uA) and the quiescent output current reaches 6.70 uA. fs_hot at its own point draws 23.4 uA.

## What limits each figure

- **Phase margin and gain-bandwidth.** The gain-bandwidth is gm1/(2 pi (C1 + C2)) and follows I/T of the weak-inversion input pair; the PTAT bias holds it between 1.29 and 2.74 MHz over the grid, and the capacitors' C-V curve adds the spread between common modes. The margin is set by the output pole (the quiescent current into 10 pF), by the capacitance at gate_n and by the pole of the cascode mirror at sum_a_bottom. A capacitor of 0.208 pF more at gate_n (one pfet_g5v0d10v5 finger of 7.5/10 um on VDD) costs 15.4 degrees at sf_cold, from 67.2 to 51.8 degrees, and 10.8 degrees at 125 C and 2.97 V (`python3 benches/studies/run_opamp_variant.py gate_n_02pf opamp_ac --corner sf_cold`), so the layout must keep gate_n short. The input pair at L = 8 um in place of 4 um at equal W loses 2.7 to 3.3 degrees at tt and gains 0.93 uVrms of noise back (`python3 benches/studies/run_opamp_variant.py input_l8 opamp_ac opamp_noise --corner tt`).
- **DC gain.** It is least with the ff_cold models at 125 C and 2.97 V (97.87 dB), where the output resistance of the cascode branches is lowest.
- **CMRR under mismatch.** Any offset that is a current rather than a gate voltage (MP1, MN3) is divided by gm1, and gm1 of a weak-inversion pair moves with the common mode, because the slope factor follows the source-to-body voltage. The nominal amplifier with MP1A 1% wider has -0.78 mV of offset, 86.0 dB of CMRR at VDD/2 and 82.3 dB at 1.2 V at tt (`python3 benches/studies/run_opamp_variant.py mp1a_one_percent opamp_dc --corner tt`). The cascode branches carry 2.2 uA (MP1 of 12 fingers), which keeps MN3's current offset small, and MP1's 20 um wide fingers keep its own (design review OA6).
- **Offset.** 1.40 mV at 3 sigma, against the 3.5 mV row, from the input pair's 640 um2 and the current offsets of MP1 and MN3.
- **Supply current.** 19.1 uA at tt, at most 31.7 uA over the grid (ff_cold models, 125 C, 3.63 V). The bias rises 1.31 times from 27 to 125 C.
- **Noise.** 3.5 to 4.7 uVrms, missing the 3 uVrms stretch row. `python3 benches/studies/run_opamp_noise_split.py tt` splits the output noise power of the noise bench at tt: the input pair gives 80.3%, the mirror MN3 17.5% and MP1 2.0%. The input pair's gate area was halved for the stability of the stage-1 common-mode loop (see below); at L = 8 um the noise is 3.09 uVrms.

## Second routes

tests/test_opamp.py compares the figures that signoff does not re-simulate with a second route at tt:

| Figure | Second route | Result |
|---|---|---|
| pm_deg at VDD/2, 71.89 degrees | 10 mV step in unity feedback with the same load; the two-pole overshoot for 71.89 degrees is 0.60% | no overshoot, so the margin is at least 76.35 degrees (critical damping), within the 8 degrees allowed |
| gbw_mhz at VDD/2, 1.605 MHz | gm1 = 76.98 uS from the operating point, C1 = 4.448 pF (five fingers) and C2 = 3.144 pF (four) from one capacitor finger at the operating voltages | 1.614 MHz, 0.5% above (30% allowed) |
| gbw_mhz and pm_deg together | 10% to 90% rise time of the same step against 0.35 over the closed-loop bandwidth of a two-pole loop | 131.4 ns against 151.4 ns (a factor of 1.6 allowed) |
| Tian's formula | the deck's control section on a behavioural stand-in whose loop gain is known in closed form, with and without a capacitor from OUT to INN | within 0.01% and 0.01 degrees without; 0.1% and 0.1 degrees with 2 pF against the two-port expression |

A loop gain halved or doubled moves the margin by 10 to 20 degrees and the rise time by more than a factor of 2, so these tolerances catch a factor of 2 or a swapped sign. Without overshoot the step bounds the margin from below only, and the rise time covers the other side.

The planted faults opamp_miller_one_finger (one finger in each Miller capacitor, which leaves at most 35.5 degrees of margin at any corner and common mode) and opamp_fold_source_short (MP1B one of its 12 fingers short, -8.24 mV of offset) must fail opamp_pm and opamp_offset in `signoff run signoff/frontend_sky130.toml`, and both do.

## Stage-1 common-mode loop through Rf

For a common-mode signal Rg carries no current, so A1 and A2 each run at unity feedback through Rf. The behavioural study (benches/studies/stage1_cm_loop.md) found this loop unstable with a 1 MHz amplifier. benches/studies/opamp_rf_line.sp repeats it with this amplifier. OUT drives Rf as a ladder of 20 T sections (1 MOhm and 2 pF, ideal R and C, line pole 193 kHz), one unit of Rg hangs open from the far end, and the loop is broken at INN by Tian's two runs. A 10 mV step on INP gives the overshoot, and the swing ratio (peak-to-peak late in the run over early) tells a growing oscillation. The MOS bypass is two pfet_g5v0d10v5 back to back with their gates joined and held at VDD through an ideal 10 GOhm resistor, which stands in for a high-resistance bias. Its size comes from 0.70 fF/um2 of total gate, and a second copy between two sources gives the capacitance that the model delivers. A shorter Rf scales R and C of Rf and Rg together. The differential bandwidth is the hand estimate of the behavioural study, 1/(G1/GBW + 2 pi Rf Cb) with G1 = 50.

The figures come from `python3 benches/studies/run_opamp_rf_line.py` (40 runs, about 60 s on 2 cores, in build/studies/opamp_rf_line/), over the five corners:

| Variant | Phase margin | Overshoot | Oscillating corners | Worst corner (margin) | DM bandwidth, estimate |
|---|---|---|---|---|---|
| none | -36.0 to -20.6° | - | tt, ss_hot, ff_cold, sf_cold, fs_hot | ss_hot | 25.8 to 50.2 kHz |
| 0.5 pF bypass | 41.0 to 58.2° | 177.6 to 217.4 % | none | ff_cold | 23.9 to 43.4 kHz |
| 2 pF bypass | 84.0 to 87.5° | 65.4 to 70.1 % | none | ss_hot | 19.5 to 30.9 kHz |
| 8 pF bypass | 73.3 to 79.1° | 18.4 to 19.0 % | none | ss_hot | 11.2 to 14.3 kHz |
| Rf / 2 | -8.5 to 3.7° | - | tt, ss_hot, fs_hot (rings at ff_cold, sf_cold) | ss_hot | 25.8 to 50.2 kHz |
| Rf / 4 | 9.1 to 21.2° | 79.7 to 134.7 % | none | ss_hot | 25.8 to 50.2 kHz |
| Rf / 64 | 56.0 to 67.3° | 1.2 to 14.7 % | none | ss_hot | 25.8 to 50.2 kHz |
| Rf / 4 and 8 pF bypass | 71.4 to 75.8° | 8.4 to 9.5 % | none | ss_hot | 19.5 to 30.9 kHz |

INN carries 0.98 pF of its own at tt (`python3 benches/opamp_operating_point.py --input-capacitance tt`, an ac run at 100 kHz with the servo of the dc bench slowed), between the 0.75 and 1.27 pF that the input device's gate-to-body capacitance and half or all of its gate-to-source capacitance give. Above 1/(2 pi Rf (Cb + Cin)) the feedback falls to about Cb/(Cb + Cin), so at 1 MOhm the overshoot of the bypassed line is set by Cb against Cin: 2 pF overshoots by 65 to 70% and 8 pF by 18.4 to 19.0%. Without a bypass Rf and Cin make a pole of their own, so Rf / 4 still leaves 9 to 21 degrees. The same runner on the earlier netlist, with input fingers of 20/8 um and about 1.9 pF at INN, found no remedy but Rf / 4 with 8 pF that held at every corner: 8 pF alone overshot by up to 25.2% and 2 pF by 85 to 93%.

Against the limits of the stage-1 stability bench (at least 45 degrees and at most 25% overshoot), three options hold at every corner:

- An 8 pF bypass at the full 1 MOhm: 73.3 degrees and 19.0% at worst, but the estimated differential bandwidth falls to 11.2 to 14.3 kHz against the 10 kHz row, and each bypass takes about 11 400 um2 of gate.
- Rf / 64 (15.6 kOhm) without a bypass: 56.0 degrees and 14.7% at ss_hot. The gain network then draws 64 times the current from A1 and A2, and a trim current moves the junctions 64 times less.
- Rf / 4 with an 8 pF bypass: 71.4 degrees and 9.5% at worst, with 19.5 to 30.9 kHz of differential bandwidth, the same gate area for the bypass, and a quarter of the impedance in the gain network.

The study does not model the n-well of the bypass devices against the substrate, which adds to Cin on the junction side, and the differential loop is only estimated. The stage-1 issue that follows chooses between these options, and its stability bench confirms the choice after extraction.

## Known limits

- The noise row (stretch) is missed by 0.5 to 1.7 uVrms.
- benches/studies/opamp_rf_line.sp still biases the op-amp with the earlier model (an ideal 1 uA x (T/300.15 K)^2 source) and loads it with an ideal 80 kOhm; its figures above come from the earlier netlist and were not rerun with this one. The stage-1 stability bench supersedes it.
- The op-amp has no layout yet. Every row stands in signoff/pending until it holds after extraction.
