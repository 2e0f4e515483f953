# Stage 1, stage 2 and the front end on SKY130

The amplifier is cell `ina` in cells/sky130/ina.spice, typed out by cells/sky130/ina.py (`python3 cells/sky130/ina.py > cells/sky130/ina.spice`). Stage 1 is A1 and A2 with Rf, Rg and Rf between their outputs, G1 = 1 + 2 x 49/2 = 50. Stage 2 is A3 with R3 and R4, G2 = 4/2 = 2, referred to REF. The trim DAC (doc/trimdac.md) sinks its units from the two Rf and Rg junctions JA and JB. All three amplifiers are the op-amp of doc/opamp.md. The top, `bridge_afe` in cells/sky130/bridge_afe.spice, holds what is built so far: the master bias, the trim reference and `ina`. Every resistor of the gain path is a count of one unit, so the gain is a ratio of counts.

| Pin of bridge_afe | Function |
|---|---|
| VDD, VSS | supply |
| INP, INN | bridge outputs |
| REF | output reference, normally VDD/2 |
| VOUT | REF + 100 (INP - INN) |
| TRIM0 to TRIM5 | offset-trim code |

The master bias's outputs IWIN and IIDD return to VSS until the window comparator and the current sensor take them. Left open, their nodes float, and Newton's method then failed from any start.

## Circuit

| Part | Devices | Value at tt |
|---|---|---|
| RFA, RFB (Rf) | 49 units of res_xhigh_po 2.85 x 7.1 um each | 251.1 kOhm |
| RG (Rg) | 2 units of the same | 10.25 kOhm |
| R3A, R3B | 2 units of res_xhigh_po 5.73 x 60 um each | |
| R4A, R4B | 4 units of the same | |
| CFA, CFB (Rf bypass) | two pfet_g5v0d10v5 stacks of 16 fingers of 20/10 um, back to back, wells on the two ends of Rf, gates joined | 4.47 pF |
| CFAR, CFBR | 14 units of res_xhigh_po 0.35 x 100 um from the bypass's gate node to VDD | about 10 MOhm |

The gain arrays are drawn by the library's resistor array (keibridge/build.py): resarray_stage1 holds RFA, RG and RFB in one row with RG's two units in the centre and RFA and RFB interleaved about them, and resarray_stage2 holds R3A, R3B, R4A and R4B in a common-centroid order. Both are signed off in signoff/primitives_sky130.toml. The schematic's units are in the same counts, and the block's own layout is not drawn yet.

### Resistor units

The stage-1 unit is 2.85 x 7.1 um. A narrower unit would leave Rg a small body and so spread G1: 0.69 x 1.6 um units give Rg 2.2 um2 and 40 samples of the network alone spread G1 over -0.55 to +0.60 dB, against -0.14 to +0.10 dB with 2.85 um units. Rf near 250 kOhm keeps the common-mode loop stable with the bypass (below), and it sets the DAC's unit at about 28 nA. Stage 2 takes 5.73 x 60 um units (about 20 kOhm), as the op-amp's benches load it. The unit length of res_xhigh_po may not fall below 0.51 um, because Magic reads the head 0.08 um into the body and then fails poly.1a. The kit table takes that value and the generator refuses a shorter unit (tests/test_resarray.py).

### Rf bypass

For a common-mode signal Rg carries no current, so A1 and A2 run at unity feedback through Rf. Rf against A1's own input capacitance and the junction's capacitance would make that loop ring (design review SR1), so each Rf has a MOS capacitor across it. The two ends of Rf sit at one DC voltage (about VDD/2 + 0.2 V and VDD/2), so the capacitor is two pfet_g5v0d10v5 back to back: wells on the ends, gates joined on a node held at VDD through a high resistance. Each half is then 1.4 to 1.7 V into accumulation, where the gate gives 2.85 fF/um2 (the architecture's C-V table), and the pair gives 0.70 fF/um2 of total gate. 2 x 3200 um2 of gate give 4.44 to 4.50 pF at the five corners at 100 kHz (tests/test_frontend.py, `stage1_parts`).

The gate node's resistance sets how long a common-mode step takes to leave the bypass. A step moves the gate node with the wells, and the node then leaks back to VDD, driving its current through Rf: with 1 MOhm this left a tail of 6% of the step with an 18 us time constant. 14 units of 0.35 x 100 um give about 10 MOhm, and the tail falls to about 0.6% of the step.

## Benches

The front end's decks are typed out by benches/frontend.py (`python3 benches/frontend.py`), from one deck body: VDD from {vdd}, the bridge as an ideal differential source about VDD/2, REF at VDD/2, 10 pF on VOUT, and the TRIM levels from one code source VCODE through B sources, so that one `alter` sets a code. Every deck checks its operating point before it prints: the supply current between 20 and 400 uA, both loops of stage 1 and the loop of A3 closed within 10 mV, every inner node of the resistor chains and the watched nodes within 0.1 V of the rails, and at the mid code the DAC's drop across Rf between 0.1 and 0.4 V, which the trim reference's zero-current state would leave at zero. A test holds a dc deck with the trim reference's output cut to that failure. The dac deck checks its first point in full and the later ones (another input or code from the same state) only for the supply current and the closed loops, because the rail check of every node costs about 2 s a point.

From a cold start, Newton's method fails on the whole front end at every operating point, and gmin stepping then takes 10 to 20 s for each, even next to a solved point. The decks therefore carry a nodeset for every node off the rails, taken from the front end's own solution at each corner and at 2.97 and 3.63 V, which `python3 benches/frontend.py --ops` writes to benches/frontend_op.csv. The deck picks the corner by the kit's threshold shift of nfet_g5v0d10v5 (0, 0.02, -0.02, -0.045 and 0.045 V in tt, ss, ff, sf and fs) and moves the value with the supply parameter, so that alterparam and reset to another supply start near the solution too. An operating point then takes about 0.2 s. A start away from the table (a sample, another temperature) still reaches the solution through gmin stepping, and the checks judge the state whatever the start. The table must be written again after a change of any cell's nodes.

| Bench | Kind | What it does | Prints |
|---|---|---|---|
| ac | deck | mid code 32; differential gain from 1 mHz to 10 MHz, then the common-mode gain at DC | gain_db at 10 Hz, bw_khz, cmrr_db, r4a_r3a, r4b_r3b |
| dc | deck | mid code, inputs at VDD/2 | idd_ua |
| dac | deck | code 0 and each bit alone in one session; the output at every code as the sum of its bits | trim_least_step_mv, trim_step_mv, trim_range_mv |
| dac_supply | deck | codes 0 and 63 at 2.97 and 3.63 V (alterparam and reset) | trim_supply_change_pct |
| noise | deck | .noise of VOUT referred to the differential input, 1 Hz to 1 kHz | vn_uvrms |
| stability | command (benches/stability.py) | A1 and A2 broken together at their outputs by Tian's two runs, in phase and in antiphase, with 0.45 pF on each junction; a 100 mV common-mode step at the inputs | cm_pm_deg, diff_pm_deg, cm_step_overshoot_pct, cm_unity_khz, diff_unity_khz, cm_peak_db |

The dac deck takes each code as the sum of its bits, because the loops hold the junctions and a unit's current does not see the code. tests/test_frontend.py sweeps all 64 codes at tt in one session and finds the same least step within 2%. The sweep found a fault that the single bits did not: the code source's first B sources rounded code 7 to 3.

The stability bench inserts its probes between each amplifier's output and the network, so it rewrites a copy of the netlist that signoff hands it (the OUT pins of XA1 and XA2 in `ina`). The loop gain is Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), from the voltage run's Tv = -v(amplifier)/v(network) and the current run's Ti = i(probe)/(1 - i(probe)). The 0.45 pF on each junction stands for the bypass's n-well on the junction side (about 5000 um2 and 300 um of edge at 0.049 fF/um2 and 0.41 fF/um reverse biased by 1.65 V, from the kit's ps2nw diode), the DAC's outputs and the wiring, which the schematic does not hold. The common-mode step's overshoot is read against the start plus the step, because stage 1 follows a common-mode step with a gain of 1.

## Figures

Over 40 mismatch samples at each corner (`signoff sim signoff/frontend_sky130.toml ac --corner X --schematic --samples 40`, and the same for dc):

| Corner | gain_db | cmrr_db, least | bw_khz | idd_ua |
|---|---|---|---|---|
| tt | 39.812 to 40.136 | 81.07 | 24.6 to 27.4 | 66.3 to 73.5 |
| ss_hot | 39.808 to 40.133 | 80.79 | 22.3 to 24.6 | 74.2 to 81.1 |
| ff_cold | 39.813 to 40.136 | 81.97 | 28.1 to 31.7 | 63.5 to 71.6 |
| sf_cold | 39.811 to 40.136 | 80.44 | 29.3 to 33.3 | 59.3 to 65.9 |
| fs_hot | 39.809 to 40.132 | 82.17 | 21.7 to 23.9 | 78.9 to 86.8 |

The gain spread of +-0.17 dB is the mismatch of the stage-1 and stage-2 units. The least CMRR does not come from stage 2: in sample 24 R4A/R3A and R4B/R3B stand 0.18% apart, which alone would give 98.4 dB. A common-mode step moves each of A1 and A2 by its own input offset over its CMRR, and stage 1 amplifies the difference by G1, so the front end's CMRR follows the op-amps' (opamp_cmrr_samples, at least 80 dB in every sample). The supply current of what is built is 62 to 82 uA at the corners and at most 111.1 uA at 125 C and 3.63 V (ff_cold's models), against the 146 uA that the budget table gives these blocks at ss_hot.

At the corners without mismatch (`signoff run signoff/frontend_sky130.toml`):

| Corner | cm_pm_deg | diff_pm_deg | cm_step_overshoot_pct | trim_step_mv | trim_range_mv | trim_supply_change_pct | vn_uvrms |
|---|---|---|---|---|---|---|---|
| tt | 76.21 | 102.14 | 19.46 | 0.279 | 8.80 | 0.094 | 5.70 |
| ss_hot | 76.40 | 102.58 | 20.01 | 0.283 | 8.92 | 0.104 | 6.56 |
| ff_cold | 75.82 | 101.90 | 18.93 | 0.278 | 8.76 | 0.104 | 5.00 |
| sf_cold | 75.46 | 102.48 | 19.70 | 0.271 | 8.55 | 0.096 | 5.00 |
| fs_hot | 76.63 | 102.19 | 19.40 | 0.290 | 9.13 | 0.130 | 6.55 |

The dac_supply bench moves the correction by 0.090 to 0.136% over 40 samples at each corner. Over 40 samples at each corner (`signoff sim signoff/frontend_sky130.toml stability --corner X --schematic --samples 40`) the common-mode margin spans 73.4 to 77.4 degrees (least at sf_cold) and the overshoot 19.1 to 22.1%. At tt the least code step is 0.144 mV and the least range 8.06 mV (dac bench). Over 40 samples at the other corners (`signoff sim signoff/frontend_sky130.toml dac --corner X --schematic --samples 40`) the least range is 8.26 mV at ss_hot, 7.93 at ff_cold, 7.76 at sf_cold and 8.46 at fs_hot, and the least step 0.172, 0.117, 0.119 and 0.173 mV. The trim reference's worst sample of its own deck (-11.8% at sf_cold) and the DAC mirror's worst (-2.6%) would together leave +-7.37 mV; no sample of the front end has come that low.

## Stability on the extracted stage-1 array

`python3 benches/studies/run_stage1_extracted.py` draws resarray_stage1, extracts it with Magic (`extresist`, as signoff's rc extraction does, by benches/studies/extract_stage1_array.py), and runs the stability bench at every corner with the extracted array in place of the schematic's RFA, RG and RFB, with the same 0.45 pF on each junction. Magic adds 172 fF of wiring on the 48 inner nets of one Rf to the kit's own 133 fF of body, 7.2 fF on each junction and 3.2 fF on each output.

| Corner | cm_pm_deg | cm_unity_khz | diff_pm_deg | diff_unity_khz | cm_peak_db | cm_step_overshoot_pct |
|---|---|---|---|---|---|---|
| tt | 76.34 | 1127 | 102.1 | 31.83 | 1.87 | 21.15 |
| ss_hot | 76.54 | 1024 | 102.5 | 28.91 | 1.91 | 21.73 |
| ff_cold | 75.94 | 1294 | 101.8 | 36.51 | 1.82 | 20.61 |
| sf_cold | 75.60 | 1365 | 102.4 | 38.54 | 1.90 | 21.33 |
| fs_hot | 76.75 | 989 | 102.1 | 27.92 | 1.85 | 21.10 |

The rows' limits (45 degrees and 25%) hold at every corner with Rf of 49 units of 2.85 x 7.1 um and the 4.5 pF bypass.

The common-mode loop keeps about 76 degrees, as on the schematic, and the step's overshoot rises by 1.5 to 1.7 points over the schematic's 18.9 to 20.0%. The margin is set by A1 and the loop's feedback factor, and the overshoot by the lift of the closed-loop common-mode response near 400 kHz, where the bypass against the junction's and A1's input capacitance (about 1.4 pF) makes the high-frequency feedback factor 4.5/(4.5 + 1.4).

## Second routes

| Figure | Second route | Result |
|---|---|---|
| gain_db | (1 + 2 x 49/2) x R4/R3 from the unit counts and the simulated R4/R3 of each side | within 0.05 dB at tt |
| bw_khz | 1/(1/f_loop + 1/f_bypass), f_loop = 1.605 MHz/50 (the op-amp's gain-bandwidth at tt), f_bypass = 1/(2 pi Rf Cb) from a deck of Rf and the bypass alone | within 20% at tt |
| cmrr_db | one R4B unit 2% longer; the stage-2 common-mode gain G_A/(1 + G_A) (1 + G_B) - G_B from the simulated R4/R3 | within 1 dB at tt |
| cm_pm_deg | the voltage run's loop gain alone, which ignores the loading at the break | within 5 degrees at tt |
| cm_step_overshoot_pct | the step response of the small-signal closed-loop common-mode response | within 2 points at tt |
| trim_least_step_mv, trim_range_mv | every code in one session against the sum of bits | within 2% at tt |

All run in tests/test_frontend.py and tests/test_stability.py. The overshoot is not predicted from the margin alone: a loop of 76 degrees would ring by about 1%, and the 20% come from the feedback factor's lift, which the closed-loop response holds and the loop gain does not.

## Open

- No layout of `ina` or `bridge_afe` exists, so every row stands on the schematic (ROW/schematic) and is pending after extraction.
- The noise stretch row (at most 5 uVrms) is missed: 5.70 uVrms at tt, 5.00 at ff_cold and sf_cold and 6.56 at ss_hot and fs_hot, and 4.94 to 6.62 uVrms over 40 samples at each corner (`signoff sim signoff/frontend_sky130.toml noise --corner X --schematic --samples 40`). Each op-amp's NMOS pair gives 3.5 to 4.65 uVrms (doc/opamp.md), and stage 1 adds A1's and A2's.
- The supply current row of the specification (idd) holds only what is built; the window comparator and the current sensor are not.
