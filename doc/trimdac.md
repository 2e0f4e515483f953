# Trim DAC on SKY130

The trim DAC (cell `trimdac`, cells/sky130/trimdac.spice, typed out by `python3 cells/sky130/trimdac.py > cells/sky130/trimdac.spice`) steers 63 unit currents between the two junctions of Rf and Rg in stage 1. It is an NMOS current-steering DAC of six binary-weighted bits. Every weight is built from repeated unit devices, so the DAC is monotonic by matching. The unit is the trim reference's output mirrored down by 24, 27.8 nA at tt, so that with Rf = 245 kOhm and G1 = 50 the input-referred step 2 x I_unit x Rf / G1 is 0.272 mV and the range of +-31.5 steps is +-8.58 mV. The cell uses pfet_g5v0d10v5, nfet_g5v0d10v5 and res_xhigh_po only.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V +-10% |
| IREF | current in | the trim reference's IOUT (0.59 to 0.78 uA over the corners) |
| JA | current in | junction of Rf and Rg on the A1 side |
| JB | current in | junction of Rf and Rg on the A2 side |
| TRIM0 to TRIM5 | digital in | code, VSS to VDD; bit k high sinks its 2^k units from JA, low from JB |

Code c sinks c units from JA and 63 - c from JB. JA and JB sit at the bridge's common mode, and the DAC holds its current from 1.2 V to VDD - 1.0 V at every supply from 2.97 to 3.63 V.

## Circuit

- Mirror. IREF enters the node that gates every cascode, crosses RB (8 units of res_xhigh_po_0p69, 20.005 um, 504 kOhm) to ng, the gate of every unit, and is sunk by MD (24 unit fingers) through its cascode MDC (24 cascode fingers). MD is a diode through MDC, so its drain dm sits at the units' drain voltage: dm = I x RB + Vgs(MD) - Vgs(MDC), 0.34 to 0.41 V over the corners and temperatures. I x R of the trim reference is flat, so RB's drop is the same 0.34 V everywhere, and only the difference of the two Vgs moves dm.
- Bits. Bit k has 2^k unit fingers (MU) and 2^k cascode fingers (MC) into its node c_k, and two switches, MSA to JA and MSB to JB. Every unit carries its current at the same density and the same drain voltage as the fingers of MD, so the ratio of 1/24 holds without a systematic error from the drain.
- Switches. The switch that is on runs as a second cascode with its gate at VDD, and c_k sits 1.44 to 1.80 V above VSS. The switch that is off has its gate at VSS and its source at c_k, so it is held off by more than a volt.
- Inputs. Each TRIM pin drives an inverter whose output b_k gates MSB, and a second inverter gives a_k for MSA.

| Device | Type | W/L (um) | Fingers | Role |
|---|---|---|---|---|
| MD | nfet | 0.5/20 | 24 | mirror diode, through MDC |
| MDC | nfet | 0.5/2 | 24 | cascode of MD |
| MU0 to MU5 | nfet | 0.5/20 | 1, 2, 4, 8, 16, 32 | unit sinks of each bit |
| MC0 to MC5 | nfet | 0.5/2 | 1, 2, 4, 8, 16, 32 | their cascodes |
| MSA0 to MSA5, MSB0 to MSB5 | nfet | 1/1 | 1 each | steering switches to JA and JB |
| MPB, MNB, MPA, MNA of each bit | pfet, nfet | 1/1 | 1 each | the two input inverters |
| RB | res_xhigh_po_0p69 | 0.69/20.005 | 8 in series | cascode bias drop |

The unit is 0.5/20 um because 20 um is the longest bin of the kit's nfet_g5v0d10v5. At 28 nA it runs in moderate inversion, and a longer or narrower single device would need a series stack. The step at the carry into bit 5 differs from one unit by the errors of all 63 units, so its spread is sqrt(63) times a unit's. With the kit's Pelgrom coefficient (8.2 mV um in models_global.spice, drawn twice for each device) the 10 um2 unit leaves that step above 0.55 LSB in every sample below. Weak inversion would more than double gm/Id and with it the spread.

The cell has 993 um2 of MOS gate (870 um2 in the 87 unit fingers) and 110 um2 of resistor body. The 87 unit fingers at a pitch of about 2 x 21 um would take about 3700 um2, inside the DAC's 5000 um2; the layout is not drawn yet. The DAC carries 2.42 uA at tt (IREF and the 63 units from JA and JB, the inverters draw no static current), at most 2.84 uA at the corners (ff_cold, 125 C) against the budget of 3 uA.

## Bench

benches/trimdac_dc.sp feeds the DAC from its own trimref instance and holds JA and JB with sources at VDD/2, which VSHIFT moves together. One ngspice session runs, without a reset, so every figure of a run sees the same mismatch sample:

1. A transient with the trim reference held near its designed state by .ic, as in its dc deck. It reads the unit current at code 32 after 1 ms at the corner's supply, and JA and JB at codes 0 and 63 at 3.63 V and at 2.97 V, each 1.2 ms or more after the supply's step.
2. A dc sweep of the code from 0 to 63. The B sources on the TRIM pins decode it. The trim reference would need an op from scratch here, which finds its false states, so it is unpowered and cut off by an ideal switch, and IFEED carries the current that it gave at 1 ms. rshunt ties the unpowered reference's nodes.
3. Two dc sweeps of both junctions from 1.2 V to VDD - 1.0 V, at code 63 and at code 0.

The deck checks the reference's state, the DAC's nodes and every current before it prints a figure, and ends with `quit 1` where one fails.

| Figure | Meaning |
|---|---|
| unit_na | (JA + JB) / 63 at code 32 |
| current_ua | IREF, JA, JB and the supply current of the cell at code 32 |
| ja_codeC_na, jb_codeC_na | current into JA and JB at codes 0, 31, 32 and 63 |
| least_step_lsb | least step of JA over the 64 codes, over the mean unit |
| junction_change_pct | JA at code 63, then JB at code 0, from 1.2 V to VDD - 1.0 V on both junctions |
| supply_change_pct | JA - JB from 2.97 V to 3.63 V at code 0, then at code 63, junctions at VDD/2, the reference's own move included |

| Row | Figure | Limit | Where |
|---|---|---|---|
| trimdac_unit | unit_na | 20 to 40 nA | every corner |
| trimdac_unit_tt | unit_na | 27 to 28.6 nA | tt |
| trimdac_monotonic | least_step_lsb | at least 0.5 LSB | 40 samples |
| trimdac_monotonic_corners | least_step_lsb | at least 0.5 LSB | every corner |
| trimdac_junction | junction_change_pct | -1 to 1% | every corner at 125 C, 2.97 and 3.63 V |
| trimdac_supply | supply_change_pct | -1 to 1% | every corner |
| trimdac_current | current_ua | at most 3 uA | every corner |

A least step of 0.5 LSB lets the rounding search leave at most half a step plus a quarter step of the DAC's own error, inside the offset row.

## Figures

From `signoff sim signoff/frontend_sky130.toml trimdac_dc --corner X --schematic -j 3` at each corner. These runs held every row at -40, 27 and 125 C at every corner (the junction row also at 2.97 and 3.63 V), and trimdac_monotonic over 40 mismatch samples at the corner's own temperature and supply. All 250 runs are valid, and one takes 8 to 12 s. In CI the rows run at the corners and the junction row at 125 C with both supplies, where leakage is greatest, to keep the configuration inside its time budget.

| Corner | unit_na | least_step_lsb | least over 40 samples | junction_change_pct | supply_change_pct | current_ua |
|---|---|---|---|---|---|---|
| tt | 27.77 to 27.99 | 0.9985 | 0.631 | 0.006 to 0.018 | 0.098 to 0.114 | 2.42 to 2.44 |
| ss_hot | 24.42 to 24.59 | 0.9983 | 0.704 | 0.007 to 0.020 | 0.100 to 0.122 | 2.13 to 2.14 |
| ff_cold | 32.35 to 32.66 | 0.9987 | 0.557 | 0.006 to 0.016 | 0.097 to 0.108 | 2.82 to 2.84 |
| sf_cold | 31.59 to 31.90 | 0.9987 | 0.572 | 0.007 to 0.017 | 0.088 to 0.100 | 2.75 to 2.78 |
| fs_hot | 24.98 to 25.15 | 0.9984 | 0.695 | 0.006 to 0.019 | 0.111 to 0.129 | 2.17 to 2.19 |

The unit current follows the resistor corner, as the reference's does, so the step 2 x I_unit x Rf / G1 does not (with Rf's units tracking the reference's). At tt the 40 samples give 26.31 to 30.87 nA. The off side carries 0.02 nA at every corner (the junctions' gmin and the shunts of the sweep), and the supply change is mostly the reference's own spread over supply (0.056 to 0.091%, doc/bias.md). Sample 34 has the least step at every corner.

Over the 200 samples of all corners, the step relative to tt (the unit current times the resistor corner, which the reference's dc deck gives as I x R over I) spans 0.913 (sf_cold, sample 28) to 1.144 (fs_hot, sample 18), so the range is at least +-7.83 mV and the step at most 0.311 mV. The mirror's own error, the unit against IREF / 24, spans -2.6% to +1.8% over those samples. Stacked on the reference's worst sample of its own deck (-11.8% at sf_cold), it would leave +-7.37 mV; a mirror of 23 units (29.0 nA) would bring that back above 7.5 mV at a step of 0.284 mV.

## Tests

tests/test_trimdac.py checks that the committed netlist is the script's output, has the ports in order and only the kit's devices with no m=, and that the weights are 1 to 32 unit fingers (63 in all) beside the 24 of the mirror. At tt it holds the unit current to the reference's own output (its dc deck) over 24 within 3%, and JA and JB at codes 0, 31, 32 and 63 to their unit counts within 1%. Bits 4 and 5 with swapped weights give a least step of -31 LSB. An open mirror, a missing node, a bound on the supply current that a sound run misses, and the reference read before it has settled each void the run with no figure printed. The file takes about 45 s.
