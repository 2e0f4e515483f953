# Benches

Each bench is a plain ngspice deck with a title line. signoff runs it on the extracted netlists at every corner and over the mismatch samples, and judges every figure that it prints as `name = number`. One deck holds every swept size of a primitive, so the primitive decks are written by `write_benches.py` from the sweep in `keibridge.build.SWEEPS`, with the mirror ratio and reference current taken from each cell. tests/test_bench_decks.py requires the committed decks to equal its output, so after a change to the sweep we run

    python3 benches/write_benches.py

and commit the decks with the sweep.

## Pair offset

`pair_offset.sp` runs each differential pair at 10 uA of tail current from an ideal source. Both drains are fed through 1 kOhm from one voltage (VDD - 1 V for an nfet pair, 1 V for a pfet pair), GB sits at the common mode, and a servo drives GA until the two resistors drop the same voltage. The input offset is V(GA) - V(GB), printed as `offset_CELL_mv` and once more for each cell as `offset_mv`. The servo gain of 1e8 V/A leaves 0.02% of the offset. The servo reaches GA through a low-pass at 0.16 uHz, so the ac run that follows holds GA still and gives gm per side (`gm_CELL_us`).

An nfet pair sits at VDD/2. A pfet pair sits at VDD/2 - 0.3 V, because at VDD/2 its tail keeps only 0.13 V at sf_cold.

## Mirror ratio

`mirror_ratio.sp` forces each reference current (5 uA for each reference finger) into DR and holds DO at 1.2 V from its source rail, with the cascode gates at 1.9 V from it. A servo drives G until DR sits within about 1 mV of DO. The ratio error I(DO) / (N x Iref) - 1 is printed as `ratio_error_CELL_pct` and once more for each cell as `ratio_error_pct`.

## Resistor array ratio

`resarray_ratio.sp` measures each resistor of each swept array alone, in an operating point of its own. The measured resistor has 0.1 V across it centred on VDD/2, where the front end's gain resistors sit (VDD/2 - 0.05 V on its first port, VDD/2 + 0.05 V on its second). The other resistors of every array idle at VDD/2 + 0.15 V on both ports, and the body sits at 0 V. Its resistance is 0.1 V over the current, and the error of each ratio that the array's spec lists, (R_num / R_den) / (n_num / n_den) - 1 for unit counts n, is printed as `ratio_error_CELL_NUM_DEN_pct` (for example `ratio_error_stage2_r4a_r3a_pct`) and once more for each ratio as `ratio_error_pct`. The bench has no servo.

Every resistor sees the same 0.1 V, so each sits at about the same mean potential against the body, and the body and voltage terms of the res_xhigh_po model nearly cancel in a ratio. What is left is at most 0.003%, and with the kit's units in series it is 0.0007% for R4/R3 and 0.0018% for RFA/RG and RFB/RG. The idle potentials make a short from the measured resistor to another resistor or to the body draw a current that only one of its two sources carries.

On the extracted arrays the worst ratio error is -0.040% (RFB/RG and RFA/RG of resarray_stage1 at ff_cold and sf_cold, -0.034% at tt, in `signoff run signoff/primitives_sky130.toml`), and the worst stage-2 ratio is -0.012% (R4A/R3A). The figures hardly depend on the supply, so ss_hot equals fs_hot to 0.0001%, and they are smallest where the sheet resistance is highest, because the wire resistance then counts for less. On the schematics the bias alone leaves 0.0007% in R4/R3 and 0.0018% in RFA/RG and RFB/RG at every corner (`signoff sim signoff/primitives_sky130.toml resarray --schematic --samples 0`).

## Rules for every bench

Every servo is bounded to the rails. Ours pass their error through a tanh, so G swings from 0 V to VDD and GA from 0 V to twice its common mode. The earlier decks used an unbounded B source with a gain of 1e9, and at fs_hot, ff_cold and sf_cold some samples settled with a gate at 465 V or -264 kV, which the pair bench then printed as an offset.

A run without a valid operating point fails and prints no figure. After `op` the deck checks every cell. For a cell that fails, it prints `Error: CELL has no valid operating point` and the checked values, and after the last cell it ends with `quit 1`, before any figure is printed. signoff voids a run on either the error line or the exit code, and a binding row with a void run fails.

Each check of the pair and mirror decks passes only through its `if` branch, whose condition holds when every checked value is a number inside its limit. ngspice reads a missing vector in a condition as false and compares a NaN as false, so either one fails the cell. ngspice also keeps a vector's old value when a new one cannot be read, so each check starts with `unlet` and a cell is not judged on the values of the cell before.

| Bench | Checked | Limit | Worst of 205 extracted runs |
|---|---|---|---|
| pair | difference of the drain currents | at most 1e-4 of the tail | 1.6e-5 |
| pair | sum of the drain currents | the tail within 1% | 1.000 |
| pair | V(GA) | 10% to 90% of VDD | 39% to 50% |
| pair | voltage across the tail source | at least 0.2 V | 0.36 V |
| mirror | V(DR) - V(DO) | within 5 mV | 0.87 mV |
| mirror | V(G) | 10% to 90% of VDD | 28% to 70% |
| mirror | I(DO) with DO 0.1 V nearer its source rail | within 1% | 0.11% |
| resarray | current of each resistor against 0.1 V / (units x 2 kOhm/sq x L/W) | within a factor of 3 | 0.79 to 1.17 |
| resarray | difference of the currents in the two ports | at most 1e-4 of the current | 5.4e-9 |

The resarray figures of this table were read on the arrays of 5.73 x 20 and 0.69 x 20 um units, before the gain arrays moved to the units of doc/ina.md; they were not read again.

The last mirror check finds a cascode out of saturation. It needs a first operating point with every output moved, so the mirror deck solves twice.

Two settings follow from the same runs:
- At the default reltol of 1e-3 each current is known to 0.1% only, and in one sample at fs, 125 C and 3.3 V the earlier pair deck converged with its servoed gate 0.8 mV off, eight times the offset row. Both decks set reltol=1e-6.
- A bounded servo stalls Newton's method when it starts far from its operating point. Each servo therefore starts from `.nodeset` values near it, and ngspice then needs no gmin stepping. With a mirror gain ten times higher, one sample in 205 failed gmin and source stepping and ran into signoff's time-out.

## Tests

tests/test_benches.py runs the committed decks with the kit's models and the cells' schematics:
- planted imbalances (an extra finger, a 5 mV source in series with a gate, 6 output fingers in place of 4) against hand values,
- 40 mismatch samples of the pair at ss_hot and sf_cold and of the mirror at fs_hot, with every printed figure in a physical range (offset within 50 mV, gm within a factor of 2 of tt and under I / (kT/q), ratio error within 30%),
- a void run, with no figure, for a tail of 10 mA, a pair side with its gates on S, a leak from the tail node, a mirror reference of 10 mA, a mirror gate on S, drains at 0.4 V, and each check pushed past the value of a sound tt run,
- a void run, with no figure, for each checked value of the first cell when it is missing (the line names a node or source that the deck lacks) or NaN (inf - inf added to it), and for each checked value of the second cell when it is missing and the first cell is sound.

With the earlier decks, the sf_cold samples printed an offset of 1.06e6 mV here. The whole file takes about 40 s on 2 cores.

tests/test_resarray_bench.py runs the resistor array deck on the arrays' schematics and on cells of its own, each resistor being its kit units in series:
- the drawn counts, with every ratio within 0.01%,
- planted counts (3 units in R3A, 50 in RF, 3 in RB) against hand values,
- 40 mismatch samples at ss_hot, with every ratio within 10%,
- a void run for an open unit, a shorted RG, R3A joined to R3B through 1 Ohm, a 100 MOhm leak from RF to the body, RB with one unit of four, each check pushed past a sound run and a vector that no plot holds,
- RG as an ideal resistor at 2.99 and 3.01 times its nominal value and at the inverse, and with a leak to the body of 0.99e-4 and 1.01e-4 of its current.

ngspice keeps the old value of a vector whose new value cannot be read, and reads a missing vector in a condition as false. Each check of this deck therefore starts with `unlet` and passes only through its `if` branch, so a missing or unreadable current fails.

The same file measures 40 samples at tt of a divider of two equal 5.73 x 20 um units and of two 0.69 x 20 um units, for the architecture's table. With seeds 1 to 40 the ratio about 0.5 spans -0.65% to +0.86% (sigma 0.36%) and -1.91% to +2.51% (sigma 1.05%). The table gives -0.4% to +0.9% and -1.3% to +2.7%. The sigmas are 18% above the kit's 4.64% / sqrt(W x L) for each unit, and the extremes of 40 samples move by 0.1% to 0.6% when the netlist draws its random numbers in another order (the arrays' own schematic, with two dummies, gives -0.57% to +0.66% and -1.67% to +1.95%).

## Operational amplifier

The four op-amp decks (opamp_dc.sp, opamp_ac.sp, opamp_range.sp, opamp_noise.sp) are hand-written and described in doc/opamp.md. Each biases the amplifier with the master bias's model (78.11 mV x (T/300.15 K)^0.963 across two kit units of R1's size, fitted by bias_model.py) and loads OUT with R4 as four res_xhigh_po units of 5.73 x 60 um returned to VDD/2 and 10 pF, with clamp diodes on the nodes between the units. They keep the rules above: the servo of the dc and range decks passes its error through a tanh, so the differential input stays within +-0.5 V, and every deck checks its operating point and quits with an error before it prints a figure. ngspice keeps each analysis's vectors in its own plot, so the decks carry a figure from an earlier analysis by the plot's name (`{$point_mid}.idd_ua`) or in a string variable, and print every figure at the end.

| Bench | Checked | Limit |
|---|---|---|
| opamp_dc, opamp_range | servo output | within +-0.4 V |
| opamp_dc, opamp_range | OUT against its target | within 1 mV |
| opamp_ac, opamp_noise | OUT against INP in unity feedback | within 5 mV |
| every op-amp deck | supply current | 5 to 200 uA (400 uA with OUT held at a rail) |
| opamp_dc | V(IBIAS) | 0.3 to 1.6 V |
| opamp_ac | loop gain at 10 Hz | at least 100, lagging by less than 90 degrees |
| every op-amp deck | inner nodes of the cell and nodes of the load | within 0.1 V of the rails |

With `signoff sim signoff/frontend_sky130.toml BENCH --corner X --schematic --samples 40 -j 5` each bench took 13 to 22 s for its 41 runs (the noise deck 6 to 7 s), and the slowest single run took 3 s. The configuration sets `minutes` to 0.2 (dc), 0.3 (ac), 0.15 (range) and 0.1 (noise), four to six times that.

tests/test_opamp.py runs the decks with the kit's models on the schematic: the void runs of each deck (bias open, inputs swapped, a load too heavy to hold, each check of the dc deck just past its limit, each checked value missing), 6 mismatch samples at ss_hot and sf_cold with every figure in a physical range, Tian's formula on a behavioural stand-in, and the second routes of doc/opamp.md. The file takes about 90 s on 2 cores.

## Master bias and trim reference

bias_dc.sp, bias_startup.sp, trimref_dc.sp and trimref_startup.sp are hand-written and described in doc/bias.md. The bias decks load every output with an NMOS diode of the op-amp's bias input, solve their operating points by op from nodesets, with clamp diodes to 0.3 V beyond the rails on every inner node of the cell and every node between its resistor units, and check them before any figure. bias_dc.sp moves the supply with alterparam and reset, so its nodesets follow the supply. The trim reference's decks use no op on the cell, because ngspice also finds states of it that no circuit can hold: they hold five inner nodes near the designed state by .ic (the CTAT loop's cd among them), let the transient release them, and refuse a state with inner nodes outside the rails, the start-up held on, or an output that has not settled. trimref_dc.sp holds the output at VDD/2 + 168.09 mV and measures four Rf-type units apart, and prints copy_error_pct, the output against the drain currents of the two diodes that it copies (read by device name, so on the schematic only); trimref_startup.sp reads each copy's own operating point in a first phase and starts the same copy from 0 V in a second (alterparam and reset keep the sample's mismatch). The start-up decks ramp the supply in 1 us and in 10 ms and dip a 2.97 V supply to 1 V. A cell that does not start prints a settled error near -100%, which is a figure and not a void run; a transient that stops early voids the run. One run of a dc deck takes under 3 s, one of bias_startup.sp 7 to 11 s, and one of trimref_startup.sp 15 to 35 s.

## Trim DAC

trimdac_dc.sp is hand-written and described in doc/trimdac.md. A trim reference feeds the DAC in a transient that reads the unit current at code 32 and the move over supply at codes 0 and 63; DC sweeps of the code and of both junctions follow in the same session, with the reference's current replayed by a source because its own operating point cannot be solved from scratch.

## Front end

ac.sp, dc.sp, dac.sp, dac_supply.sp and noise.sp are typed out by benches/frontend.py, and stability.py is a command bench; doc/ina.md describes them. Every front-end deck carries the nodeset table benches/frontend_op.csv, written by `python3 benches/frontend.py --ops` from the front end's own solution at each corner and at 2.97 and 3.63 V. Write it again after a change of any cell's nodes: a stale table costs gmin stepping (10 to 20 s an operating point), not a wrong figure, because every deck checks its state. One run of ac, dc or noise takes about 5 s after the model load, dac about 9 s, dac_supply about 15 s and stability about 35 s.

## SG13G2

`write_benches.py` writes the same three decks for SG13G2 into benches/sg13g2/ from `SWEEPS["sg13g2"]`. The benches, servos and checks are the same. A small table of kit data in the script sets what differs:

| | SKY130 | SG13G2 |
|---|---|---|
| devices | nfet_g5v0d10v5, pfet_g5v0d10v5 | sg13_hv_nmos, sg13_hv_pmos |
| pfet pair common mode | VDD/2 - 0.3 V | VDD/2 - 0.3 V (tail keeps 0.67 V at sf_cold) |
| pair source nodeset, n and p | 1.05 V, 1.3 V from the gate | 0.9 V, 1.15 V from the gate |
| mirror DO and cascode gates, from the source rail | 1.2 V, 1.9 V | 1.5 V, 1.7 V |
| mirror G nodeset, n and p | 1.1 V, 1.3 V from the source rail | 0.82 V, 1.05 V from the source rail |
| sheet resistance of the array check | 2000 Ohm/sq (res_xhigh_po) | rsh_rppd of res_typ in the kit's cornerRES.lib (260 Ohm/sq) |
| pivot threshold of the mirror deck (pivrel) | 1e-3 (the default) | 0.5 |

With DO at 1.5 V and the cascode gates at 1.7 V, the mirror output moves by at most 0.03% when DO is brought 0.1 V nearer its rail, against 0.13% with the SKY130 values. rppd has no body or voltage term that shows in a ratio, so the bias alone leaves under 1e-6 % in every ratio.

On the extracted SG13G2 mirrors with mismatch on, Newton stalled at the default pivot threshold in 7 of 205 runs (ff_cold samples 9, 10, 33 and 37, sf_cold samples 13, 26 and 31). Gmin and source stepping failed there as well, and the runs reached signoff's time-out. Gate nodesets at the solved values and itl1=500 left at least one of them stalled. With pivrel=0.5 every one of the 205 runs converges, although every run at ff_cold and fs_hot and 8 of 41 at sf_cold still pass through dynamic gmin stepping. The figures of the runs that converged before moved by at most 4e-7 of the output current (4.3e-5 % in a sample at tt, 9e-8 % in a corner figure), which is below the reltol of 1e-6. With `signoff sim ... mirror --corner X -j 2` the 41 runs take 13 s at tt and ss_hot, 15 s at sf_cold, 43 s at fs_hot and 54 s at ff_cold, and the slowest run takes 3.8 s (at ff_cold). The schematics converge in the same samples at either threshold, so tests/test_sg13g2_benches.py runs those samples on the mirrors that `signoff extract` writes from the layouts of the build.

The IHP models need the kit's .spiceinit (the OSDI models and the model path) and PDK=ihp-sg13g2. Mismatch is switched on by the `_mismatch` sections of cornerMOShv.lib and cornerRES.lib, which signoff reads for its samples, and `.option seed` picks the sample.

tests/test_sg13g2_benches.py runs the SG13G2 decks with the kit's models on cells of its own, written from the swept sizes, and on the project's schematics of the swept cells. It covers the same planted imbalances and void runs as the SKY130 tests, 40 mismatch samples of each bench at one hot and one cold corner (pair at ss_hot and sf_cold, mirror at fs_hot and ff_cold, arrays at ss_hot and ff_cold), and compares the spread at tt with the kit's Pelgrom coefficients. The file takes about 70 s on 2 cores.

## Run times

Measured with `signoff sim ... --corner X -j 2` on the extracted cells, 41 runs (the corner and 40 samples):

| Bench | Time on 2 cores | One run |
|---|---|---|
| pair | 15 to 18 s | 0.7 s |
| mirror | 24 to 28 s | 1.1 s |
| resarray | 15 to 19 s | 0.4 to 0.7 s |

Each bench has `minutes = 0.1` (6 s a run) in signoff/primitives_sky130.toml, about five times the longer run, so a stuck run fails quickly. The SG13G2 mirror bench has `minutes = 0.25` (15 s), about four times its slowest run (3.8 s at ff_cold, where every run steps gmin); the other SG13G2 benches keep 0.1.
