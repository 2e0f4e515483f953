# keibridge-selftest

We build a front end for resistive bridges (strain gauges and thermistors) with built-in self-test, on SKY130 and on SG13G2 at 3.3 V. It amplifies the bridge by 100, trims its own offset with a 6-bit DAC, and watches itself: a test mode swaps the bridge for an on-chip reference, a window comparator flags an output outside the window that Center and Span set, and a supply-current sensor flags a current outside its band. Every layout is drawn by our own Python generators with gdstk (the package `keibridge`). No kit cell or PCell is placed.

The library now holds the SKY130 kit table, HV MOS devices (nfet_g5v0d10v5 and pfet_g5v0d10v5 in rows of fingers, with contacts, gate straps, dummies and buses to met2), taps, res_xhigh_po resistor units, the closed guard ring, the common-centroid differential pair, the cascode current mirror and the interdigitated resistor array. Their SKY130 sweep (doc/primitives.md) is checked by signoff in CI. On SG13G2 the same code draws the HV MOS devices (sg13_hv_nmos, sg13_hv_pmos), rppd units, the guard ring, the pair, the mirror and the array from the kit's own table (doc/sg13g2.md), and both configurations end SIGNOFF PASS in CI. The first block of the front end is drawn as a schematic: the operational amplifier of A1, A2 and A3 on SKY130 (cells/sky130/opamp.spice, doc/opamp.md), characterised by signoff/frontend_sky130.toml at every corner and over 40 mismatch samples. The master bias (a PTAT beta multiplier in weak inversion) and the trim reference follow (cells/sky130/bias.spice and trimref.spice, doc/bias.md). The op-amp's rows hold at the crossings of temperature and supply where it binds, with the benches loaded by the stage-2 resistor R4 as kit units, and the full grid of -40 to 125 C and 2.97 to 3.63 V is run once outside CI (doc/opamp.md). The amplifier itself follows on the schematic: A1 and A2 with Rf, Rg and Rf, the trim DAC at their junctions and A3 with R3 and R4 (cells/sky130/ina.spice and trimdac.spice, doc/ina.md and doc/trimdac.md), in the top cell bridge_afe with the master bias and the trim reference. Its gain, CMRR and bandwidth rows hold over 40 samples at every corner, with the stage-1 loops' margins and the DAC's range, steps and move over supply. None of these has a layout yet, so that configuration ends SIGNOFF OPEN with every row listed in signoff/pending. The design and its known traps are in the architecture notes and the design review. doc/design_review.rst lists each review finding with its severity, its fix and the test or run that covers it.

## Set-up and use

On a fresh machine with the chip tools:

    make          # installs the package, draws every layout and netlist once, runs our own checks and signoff
    make test     # the same, with pytest first

CI runs `bash .ci/run`, which installs the Debian and Python packages that the project uses and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, the specification and the planted faults |
| ngspice | simulation of benches |
| Magic, netgen | extraction and LVS, run by signoff |
| KLayout (klayout.db) | DRC, run by signoff, and our closure check |
| gdstk | drawing every layout |

`signoff` is a tool that the project needs. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that all stand in signoff/pending with their reasons, and CI prints that list.

## Layout

| Folder | Contents |
|---|---|
| keibridge/tech | kit tables and `generate.py`, which makes them from the kit's files (`make tech`) |
| keibridge/devices | MOS fingers, resistor units, contacts, vias, taps |
| keibridge/primitives | one generator for each primitive, and its netlister |
| keibridge/checks | closure check of guard rings and shields, SG13G2 rule measurements, the kit's KLayout LVS on SG13G2 |
| doc | design notes, characterisation and the design review table |
| keibridge/build.py | the primitive sweep of each kit, written to build/ |
| cells | schematics of the blocks, each typed out by the script of the same name beside it |
| benches | ngspice decks of the characterisation benches (the primitive decks written by `write_benches.py` from the sweep, the front end's decks by `frontend.py`, the other block decks hand-written, the stage-1 stability bench a Python command) and their notes (benches/README.md); benches/studies holds studies of the plan |
| signoff | configurations, locked limits, pending list |
| tests | pytest; tests/faults holds the planted-fault patches |

Built files go to build/ and are never committed.

## Checks of our own

The closure check (`python3 -m keibridge.checks.closure --kit KIT GDS ...`) finds the devices (gates, poly over diffusion, and resistor bodies, poly under the resistor markers) and the tap loops in each layout itself. Every device must sit in the hole of exactly one closed ring of the tap type that its well needs (p-tap outside n-well, n-tap inside it), every tap loop must be closed, and no ring may be narrower than the kit's minimum tap width anywhere. Metal over a gap does not close a ring. The declarations file (CELL.rings.json, written by the build) names the rings and gives each ring's hole, and each declared ring must match a loop found in the layout with exactly that hole. The check prints each ring's narrowest width.

The planted fault guard_ring_gap (tests/faults/guard_ring_gap.patch) opens a gap of one grid step in every ring. signoff applies it to a copy, rebuilds the layouts there and requires the closure check to fail. The planted fault resarray_spacing_cut (tests/faults/resarray_spacing_cut.patch) moves two units of every array below the kit's poly spacing, and signoff requires DRC to fail on it. The planted faults opamp_miller_one_finger and opamp_fold_source_short leave each Miller capacitor of the op-amp one finger and take one finger from a fold source, and signoff requires its phase-margin and offset rows to fail. bias_kick_removed leaves out the master bias's start-up kick, and its start-up row must fail. shorted_gain_segment shorts one unit of Rg, so G1 is 99, and the gain row must fail.

On SG13G2 two more checks run on every layout. `make lvs-klayout` runs the kit's KLayout LVS deck (run_lvs.py, deep mode) against each schematic and fails on any mismatch, and `make rules` measures LU.b and the spacing beside wide metal with klayout.db and prints the margin of each. Both are described in doc/sg13g2.md.

## CI time

The last full runs of .ci/run on clean clones with an empty HOME (2026-12-25, commit 3c5d3e1: the primitive sweeps of both kits, the op-amp, master bias, trim reference and trim DAC rows of signoff/frontend_sky130.toml with their `at` points, the front end's ac, dc, dac, dac_supply, noise and stability benches on bridge_afe, and the four planted faults), as `make test` prints them. The two runs went side by side on one 8-core machine, each held to its cores by `taskset`; while the 6-core run ran pytest, two mismatch studies shared its cores 6 and 7.

| Step | 6 cores (`taskset -c 2-7`) | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| pytest | 652 s | 636 s |
| signoff run signoff/frontend_sky130.toml | 599 s | 1421 s |
| signoff run signoff/primitives_sg13g2.toml | 22 s | 53 s |
| signoff run signoff/primitives_sky130.toml | 28 s | 66 s |
| the rest (packages, layouts, closure, rules, KLayout LVS) | 63 s | 62 s |
| .ci/run in all | 1364 s | 2238 s |

The limit is 60 minutes on 2 cores, and frontend_sky130 is budgeted at 30 minutes on 2 cores for the whole front end. It took 23.7 of those minutes in the 2-core run above, with the window comparator, the current sensor and the trim search still to come. pytest runs its simulations on at most 2 threads, so it gains little from more cores.
