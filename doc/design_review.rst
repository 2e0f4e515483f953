Design review
=============

Each finding of the design reviews is listed with its failing case, its severity, the fix (or the reason
for none) and the test or run that covers it here. A finding whose part is not built yet names that part
and its row in signoff/pending. Severity is high where the case breaks a specification row, medium where it
hides a fault or costs a row its margin, and low where it only costs time or clarity.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An untrimmed offset of +3.24 mV with a 0.25 mV step. A search that reads only the sign stops at
       3.00 mV, and the step grows 1.63 times at 125 C on SKY130.
     - high
     - The search rounds, and the unit current comes from the trim reference, so the step is a ratio.
     - Not built yet. The trim search and the DAC (project:calibration:sar, project:block:trimdac-\*,
       project:block:trimref-\*) carry the search unit test and the offset row at ss_hot and fs_hot.
   * - DR2
     - Alterparam and reset in one ngspice session draw the mismatch again, so each bit is decided on
       another sample.
     - high
     - One session for each corner and sample, sources changed with ``alter``, never ``reset``.
     - Not built yet (project:calibration:sar). The same-sample test repeats the first code after the
       search.
   * - DR3
     - 133 uA at tt becomes 243 uA at ss_hot, because mobility falls 1.44 times and res_xhigh_po 11%.
     - high
     - ss_hot and fs_hot are the supply-current corners, and the budget at tt is about 105 uA.
     - Not built yet (project:block:bias-sky130, frontend_sky130:spec:idd). The dc bench runs at ss_hot
       and fs_hot. The op-amp alone draws 35.1 and 37.6 uA there (row opamp_idd, doc/opamp.md).
   * - DR4
     - Two pfet_g5v0d10v5 rings at the KLayout deck's 1.27 um n-well spacing pass KLayout and fail Magic's
       nwell.8 (2.0 um).
     - high
     - The SKY130 table takes the stricter value of sky130A_mr.drc and sky130A.tech.
     - tests/test_tech.py, and the cell nwell_spacing_pfet in Magic's full rules in
       ``signoff run signoff/primitives_sky130.toml``. Probed once outside CI: the cell at 1.27 um failed
       nwell.8 in ``signoff run ... --only drc``.
   * - DR5
     - At ss_hot with CENTER = 2.3 V and SPAN = 0.6 V a pfet_g5v0d10v5 pair carries 0.2 nA, and the trip
       point moves 10 mV for a 3.3% gm error.
     - high
     - Thresholds formed as voltages by resistor ratios.
     - Not built yet (project:block:window-\*). The window bench at every corner.
   * - DR6
     - A comparator offset of -7.5 mV with 6 mV of hysteresis passes a rising sweep, and the release
       at VH - 10.5 mV is never measured.
     - medium
     - Sweeps up and down, threshold_error_mv for both edges of both flags.
     - Not built yet (project:block:window-\*).
   * - DR7
     - An input device at a tenth of its width gives about 83 mV of offset, VOUT rails, and the run is
       void instead of a catch.
     - medium
     - The confirmation bisects over +-0.5 V and always prints offset_mv.
     - Not built yet (project:fault:input-pair-tenth-width).
   * - DR8
     - A 10 kOhm NTC bridge gives +0.89 V at 0 C, so the fault-free part flags at most temperatures.
     - medium
     - A strain-gauge bridge, CENTER and SPAN from the fault-free run at each temperature.
     - Not built yet (project:study:fault-coverage).
   * - DR9
     - Model loading of 7.6 s a corner run and a stuck run of 30 minutes take most of CI on 2 cores.
     - low
     - One session for each search, ``minutes`` on each bench, CI time in the README.
     - The README records the CI time with the core count. ``minutes = 2`` on the pair and mirror
       benches.
   * - DR10
     - Ten deliverables in one work item.
     - low
     - Items of three hours.
     - Followed in the issue list, not a test.

Cases from the specification's owner
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - For a common-mode signal A1 and A2 run at unity feedback through the distributed Rf. The
       behavioural study gives -4.3 degrees at 412 kHz and an oscillating step.
     - high
     - A MOS capacitor across each Rf (2 pF gives 96 degrees), and the stability bench of CR5.
     - Rows stage1_cm_pm, stage1_diff_pm and stage1_cm_overshoot on the stability bench at every
       corner (76 and 101 degrees, 19.5 to 21.7% over 40 samples at tt), and on the extracted stage-1
       array ``python3 benches/studies/run_stage1_extracted.py`` (doc/ina.md). After extraction of
       bridge_afe: project:miss:stage1-cm-loop.
   * - SR2
     - A 5 mV offset trimmed at 3.3 V leaves 0.5 mV at 2.97 V when the DAC's unit scales with VDD.
     - high
     - The trim reference (CR1), and the trim bench keeps the code found at 3.3 V.
     - Rows trim_supply (dac_supply bench, codes 0 and 63 from 2.97 to 3.63 V on the front end) and
       trimdac_supply at every corner. The code found by a search and held over supply waits for the
       search: project:miss:trim-code-over-supply.
   * - SR3
     - No window setting puts a threshold below 0.9 V or a span above 0.6 V.
     - medium
     - Settings (0.6, 0.2) V and (1.55, 2.1) V.
     - Not built yet: rule in project:block:window-\*, case in project:miss:window-low-and-wide.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - A PTAT share taken from the strong-inversion master bias makes I x R span 0.86 to 1.19 over
       temperature, so the step reaches only 7.1 mV at cold.
     - high
     - The trim reference has its own weak-inversion beta multiplier with its own start-up.
     - SKY130: trimref has its own weak-inversion beta multiplier and start-up (doc/bias.md); rows
       trimref_ixr and trimref_supply hold in 14 of 15 runs (BT3). SG13G2 not built yet
       (project:block:trimref-sg13g2).
   * - CR2
     - With 20 kOhm units VOUT = 0.5 V at ff_cold draws 13.4 uA through R4, more than a class-A output
       has at -40 C.
     - high
     - Four times the R3 and R4 units, or a class-AB output on A3.
     - SKY130: the op-amp has a class-AB output, and the row opamp_range holds OUT at 0.4 V and VDD - 0.4 V
       into 80 kOhm and 10 pF with at least 88 dB of loop gain at every corner and both supplies, on the
       schematic (``signoff run signoff/frontend_sky130.toml``; after extraction in
       frontend_sky130:spec:opamp_range). SG13G2 not built yet (project:block:opamp-sg13g2).
   * - CR3
     - Magic's resistance extraction can fail on cells with no MOS, which would leave the array row
       without a run.
     - medium
     - ``parasitics = "rc"`` on every cell with MOS devices, and the own klayout.db RC script as
       ``extracted`` for the arrays where Magic fails.
     - ``parasitics = "rc"`` is set for every cell of signoff/primitives_sky130.toml, and Magic's
       resistance extraction runs on the three SKY130 arrays (pex in ``signoff run
       signoff/primitives_sky130.toml``), so no own script stands in on SKY130. The resarray_ratio row
       holds at every corner (worst -0.036%). On SG13G2 the fallback is still to write
       (project:pex:sg13g2-fallback).
   * - CR4
     - Model loading alone for the front end's benches is about 36 core-minutes of the 120 on 2 cores.
     - medium
     - Linear confirmation from two points, one deck for every size of a primitive, CI time budgeted for
       each configuration.
     - The pair and mirror benches each hold every swept size in one deck. The front end is not built
       yet.
   * - CR5
     - Breaking only A1 measures a feedback factor of 2/51, neither loop, and an ideal break loses the
       output impedance near crossover.
     - high
     - A1 and A2 broken together, in phase and in antiphase, by Tian's two runs. Common-mode overshoot
       at most 25%.
     - Not built yet (project:block:ina-\*, project:miss:stage1-cm-loop).

Review of the primitive sweep
-----------------------------

The project was run as a new user would (a clean clone with an empty HOME, the SKY130 configuration
whole, both benches at every corner with mismatch, random primitive parameters, and defective copies
of built rings fed to the closure check).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR1
     - With wire resistance, diffpair_pfet_b has 0.092 to 0.097 mV of systematic offset against the
       0.1 mV row (0.097 mV at sf_cold), and mirror_pfet_b 0.245% of ratio error.
     - medium
     - The end source columns of a row feed one finger where the others feed two, and the p+ contact
       (585 Ohm a contact in Magic's table) dominates the column. Those columns now carry every other
       contact, and dummy-only columns one contact.
     - The binding rows pair_offset and mirror_ratio in ``signoff run signoff/primitives_sky130.toml``
       at every corner, tests/test_contacts.py.
   * - PR2
     - The pair bench with 40 samples at ss_hot, ff_cold and fs_hot printed offsets of -2.0e8 mV and
       4.8e5 mV and a gm of 727 uS, because the unbounded servo left a wrong operating point.
     - high
     - Every servo passes its error through a tanh that ends at the rails and starts from ``.nodeset``
       values, and after ``op`` each deck checks every cell (drain currents balanced to 1e-4 of the
       tail, the tail within 1%, gates between 10% and 90% of VDD, 0.2 V across the tail, DR within
       5 mV of DO, output cascode in saturation). A cell that fails prints an error and the run quits
       before any figure, so signoff voids it. benches/README.md holds the rule for every later bench.
     - tests/test_benches.py: 40 samples of the pair at ss_hot and sf_cold and of the mirror at fs_hot
       with every figure in a physical range, and a void run for each check pushed past its value.
       ``signoff sim signoff/primitives_sky130.toml pair --corner X`` and ``mirror`` at the five corners
       with 40 samples: no void run and no figure outside that range.
   * - PR3
     - A ring width or gate length at an odd multiple of 5 nm puts contacts half a grid step off, and
       DRC fails (licon.1, mcon.1, ct.1, x.1b).
     - high
     - Ring contacts and a dummy's poly contact are placed on the grid step below the half-step centre,
       cuts are placed by their edges, and a size off the grid or below the kit's minimum is refused
       with a message naming the parameter and the step. The writer refuses any shape or label with a
       vertex off the grid.
     - The cells guardring_nfet_odd, diffpair_nfet_odd, diffpair_pfet_odd, mirror_nfet_odd and
       mirror_pfet_odd in DRC of ``signoff run signoff/primitives_sky130.toml``. tests/test_grid.py (odd
       ring width, L, cascode L and W on every vertex, the writer's guard just past half a step, refused
       values, a fixed-seed draw of 20 sets for each generator). Outside CI, two draws of 30 and 110
       random on-grid cells ran clean in both decks and in LVS.
   * - PR4
     - The closure check passed a 5 nm neck, a device moved out of its ring, a p-tap ring in an n-well
       and a ring left out of the declarations.
     - medium
     - The check finds the gates (poly over diffusion) and the tap loops in the layout. Every gate must
       sit in the hole of exactly one closed ring of the tap type its well needs, every tap loop is
       checked, and no ring may be narrower than the kit's tap width (0.15 um, difftap.1). Each
       declaration gives the ring's hole, and the loop found must have exactly that hole.
     - tests/test_closure.py (a case for each miss, necks at 0.005, 0.145 and 0.150 um, both tap
       types in the wrong well, a ring moved one grid step off its declared hole, an open empty tap
       loop inside a ring), ``make closure`` on every built cell, and the guard_ring_gap fault.
   * - PR6
     - The first drawing of the resistor array ran each port along its resistor's track and gave
       -0.144% on R4A/R3A of resarray_stage2 with wire resistance, past the 0.1% row.
     - medium
     - Ports leave on met2 stubs over the ring, and the tracks are as tall as the heads.
     - The binding row resarray_ratio in ``signoff run signoff/primitives_sky130.toml`` at every
       corner, tests/test_resarray.py (links of equal length measured on the drawn met2).
   * - PR7
     - A planted spacing cut between two array units must fail DRC.
     - medium
     - The fault resarray_spacing_cut moves two units below the kit's poly spacing.
     - The faults check of ``signoff run signoff/primitives_sky130.toml`` (caught as poly.2 on
       resarray_divider). SG13G2 does not have it yet (project:fault:resarray-spacing-cut).
   * - PR5
     - ``make test`` drew every layout three times in one CI run.
     - low
     - The layouts are drawn once into build/, and the closure check and signoff read them.
     - The Makefile target build/.layouts.

SG13G2 findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SG1
     - The kit's run_drc.py, flat and deep, misses two wide lines that stand too close together (two
       0.4 um Metal1 lines 0.19 um apart, two 0.5 um Metal2 lines 0.22 um apart, two 6 um TopMetal2
       lines 4 um apart). It flags only a wide line beside a narrow one.
     - medium
     - Our own wide-metal measurement holds every pair of lines, wide or not.
     - tests/test_sg13g2_rules.py (two wide lines for every rule) and ``make rules`` on every SG13G2
       layout.
   * - SG2
     - The kit's LU.b flags an N+ shape only when no part of it comes near a tie, so a long N+ area
       with one end near a tie passes.
     - medium
     - Our LU.b measures the farthest point of every N+ area.
     - tests/test_sg13g2_rules.py (19.995 and 20.005 um, a hand calculation by Pythagoras) and
       ``make rules``.
   * - SG3
     - run_lvs.py exits 0 on a mismatch, and its strict port mode fails a cell with an unlabelled port
       while its lvsdb shows the circuit as matched.
     - medium
     - keibridge/checks/klayout_lvs.py reads both the log and the lvsdb and passes a cell only when
       both agree and a device was extracted.
     - tests/test_klayout_lvs.py (a W changed, a device removed, two nets swapped, a port label
       removed, garbled inputs, a time-out) and ``make lvs-klayout``.
   * - SG4
     - The kit's KLayout LVS merges parallel devices, so two fingers of 2 um match one device of 4 um.
     - low
     - None in our script. signoff's Magic and netgen LVS compares the same cells with sizes.
     - ``signoff run signoff/primitives_sg13g2.toml`` (lvs).

The SG13G2 pair, mirror and array raised three more cases:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SG5
     - Dummy fingers were refused on SG13G2, which has no local interconnect for their ties, so the
       pair and the mirror could not be drawn.
     - high
     - The tie is chosen by the kit's roles: li on SKY130, a Metal1 bar under 0.3 um wide on SG13G2,
       0.22 um from every other Metal1.
     - tests/test_sg13g2_pair_mirror.py, and drc, lvs and closure of ``signoff run
       signoff/primitives_sg13g2.toml``. tests/test_sg13g2_sky130_unchanged.py holds SKY130 unchanged.
   * - SG6
     - The kit's KLayout LVS purges shorted dummy resistors from the layout only, so a schematic that
       lists them fails ``make lvs-klayout``.
     - medium
     - The kit table records that the deck purges shorted devices, and the SG13G2 array netlists leave
       the dummy units out.
     - ``make lvs-klayout`` on the three SG13G2 arrays, tests/test_tech.py.
   * - SG7
     - Newton stalled in 7 of 205 mismatch runs of the extracted SG13G2 mirrors at ff_cold and sf_cold,
       and the runs reached signoff's time-out.
     - medium
     - The SG13G2 mirror deck sets pivrel=0.5, and its bench has ``minutes = 0.25``.
     - tests/test_sg13g2_benches.py runs the seven samples on mirrors that ``signoff extract`` writes.
       ``signoff sim signoff/primitives_sg13g2.toml mirror --corner X`` at every corner with 40
       samples: no void run.

Operational amplifier findings
------------------------------

The SKY130 op-amp (doc/opamp.md) raised these cases while it was designed and characterised.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OA1
     - Any offset that is a current (MP1, MN3, the input pair's current factor) moves with the common
       mode, because gm1 of the weak-inversion pair changes 6% to 9% per volt. With 40 samples at an
       input common mode of 1.2 V, sample 1 gave 79.47 dB of CMRR at ff_cold and 79.96 dB at sf_cold with
       MP1 in 14 fingers of 16/16 um.
     - medium
     - MP1 in 12 fingers of 20/20 um (OA6). The least CMRR at 1.2 V over 40 samples is now 83.2 dB at
       ff_cold and at least 83.2 dB at every corner.
     - The rows opamp_cmrr_samples and opamp_cmrr_low_samples at tt, tests/test_opamp_misses.py (sample 1
       at ff_cold and sf_cold), and ``signoff sim signoff/frontend_sky130.toml opamp_dc --corner X
       --schematic --samples 40`` at every corner (doc/opamp.md).
   * - OA2
     - With an input pair of 20/8 um fingers INN carries 1.9 pF, and in the stage-1 common-mode loop a
       2 pF bypass across Rf still overshoots by 85 to 93%. No single bypass or shorter Rf held 45 degrees
       and 25% at every corner.
     - high
     - Input fingers of 20/4 um (0.98 pF at INN, offset 2.0 mV at 3 sigma, noise up from 3.4 to 4.2
       uVrms). Three options then hold at every corner (doc/opamp.md). The choice belongs to stage 1.
     - ``python3 benches/studies/run_opamp_rf_line.py``, tests/test_opamp_study.py. The stage-1 stability
       bench is not built yet (project:block:ina-sky130, project:miss:stage1-cm-loop).
   * - OA3
     - A loop closed with the wrong sign (inputs swapped) could come to rest on a balanced point of the
       positive-feedback loop and still print a margin.
     - medium
     - opamp_ac.sp requires a loop gain of at least 100 at 10 Hz lagging by less than 90 degrees.
     - tests/test_opamp.py (swapped inputs void the run in every deck).
   * - OA4
     - MC2 reaches its C-V dip (0.95 fF/um2) only with OUT near 0.75 V, which unity feedback cannot
       reach, so no op-amp row measures the margin with MC2 at its dip.
     - medium
     - None here. A3 is the only amplifier that drives OUT so low, and its feedback factor is 1/3.
     - Not built yet: the stage-2 bench (project:block:ina-sky130).
   * - OA5
     - The noise from 1 Hz to 1 kHz is 3.5 to 4.9 uVrms over the corners, temperatures and supplies
       against the 3 uVrms stretch row.
     - low
     - None. The input pair's area was halved for OA2.
     - The stretch row opamp_noise in ``signoff run signoff/frontend_sky130.toml``, and the grid run of
       doc/opamp.md.
   * - OA6
     - With the benches loaded by R4 as kit units and biased by the PTAT model, 40 samples at tt gave
       78.66 dB of CMRR at 1.2 V (sample 19) against the 80 dB row opamp_cmrr_low_samples. Turning off
       the mismatch of one device group at a time in that sample's deck left 78.6 to 79.3 dB for every
       group but MN3 (116 dB without it); a current of 86 nA forced into fold_a of the nominal amplifier
       gave 79.1 dB. The offset current of the fold side, divided by the pair's body-effect-dependent gm,
       is the cause.
     - high
     - Less current in the cascode branches (MP1 in 12 fingers, 2.2 uA a branch against 3.1) and MP1
       in 20/20 um fingers, which cuts the current offset of MN3 and MP1 together. In runs of
       ``signoff sim signoff/frontend_sky130.toml opamp_dc opamp_ac --corner tt --schematic --samples 40``
       on edited copies of the netlist, input fingers of 20/2, 20/6, 20/8, 40/2 and 40/4 um, MN3 in four
       fingers, MP1 in 20/20 um alone and MP1 in 11 fingers each left a sample under 80 dB, and MN3 in
       8/20 um reached 80.1 dB but left 58.9 degrees of margin at tt.
     - Row opamp_cmrr_low_samples at tt (least 83.6 dB), and the 40-sample runs at every corner in
       doc/opamp.md.
   * - OA7
     - With MC1 of four fingers the margin fell to 59.7 degrees in a mismatch sample at sf_cold (62.6
       degrees without mismatch).
     - medium
     - MC1 of five fingers: at least 64.9 degrees over the 40 samples at sf_cold.
     - Row opamp_pm at every corner and ``signoff sim signoff/frontend_sky130.toml opamp_ac --corner
       sf_cold --schematic --samples 40``.

Bias and trim reference findings
--------------------------------

The SKY130 master bias and trim reference (doc/bias.md) raised these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BT1
     - In ngspice the kit's res_xhigh_po has no temperature coefficient (its body is a behavioural
       resistor), and its corners move it by 15%, so the strong-inversion master current was 0.708 of
       the op-amp benches' model at fs_hot and 1.582 at sf_cold and -40 C.
     - medium
     - The master bias is now PTAT (OS6), and the benches' model is a PTAT voltage across R1's own kit
       units, fitted to the cell by benches/bias_model.py, so it follows the resistor corner as the
       cell does. The cell is 0.997 to 1.002 of the model at every corner, temperature and supply.
     - Row bias_ratio (0.9 to 1.1) at every corner at -40, 27 and 125 C and 2.97 and 3.63 V,
       tests/test_opamp_bias_window.py (the op-amp's rows at both ends of that window at every corner
       and binding point), tests/test_spice.py (the resistor over temperature).
   * - BT2
     - Outside the five corners the windows of the strong-inversion bias did not hold: at ff and 125 C
       the op-amp drew 48.3 uA with the cell's current, and at sf, 2.97 V and 125 C its gain was 70.4 dB.
     - medium
     - The PTAT bias and the op-amp's repair (OS1 to OS5). project:miss:opamp-hot-crossings is gone.
     - Rows opamp_dc_gain_hot, opamp_pm_hot, opamp_idd_hot and opamp_dc_gain_cold at every corner, and
       the grid run of doc/opamp.md.
   * - BT3
     - The trim reference's operating point was not found reliably. ngspice finds, besides the designed
       state, states that no circuit can hold: the PTAT resistor's node near -1 kV, where the kit's
       res_xhigh_po turns negative above about 140 V a unit, or the CTAT gate at -0.6 V. Newton's op
       reached them from nodesets, gmin stepping left error lines in 1 to 6 of 40 mismatch samples at
       every corner, a kit unit on the high-impedance output sent the first iterations to 1e150 V, and
       a 10 ms ramp's transient once stepped into the -1 kV state as its loop came on.
     - high
     - The benches no longer use an op on the cell. Each holds the PTAT mirror gate, the CTAT gate and
       the start-up node near the designed state by .ic while the t = 0 point is solved and reads the
       cell after it has settled in a transient; the dc deck holds the output at its voltage and measures
       four Rf-type units apart; the start-up deck compares each copy with its own settled state of
       phase 1 (alterparam and reset keep the sample's mismatch), with steps of at most 5 us. Each deck
       refuses a state with inner nodes outside the rails, the start-up held on, or an output that has
       not settled. All 15 corner runs and 200 mismatch runs of each deck are valid (doc/bias.md).
     - Rows trimref_*; tests/test_trimref.py (held-on start-up, unsettled
       output, start-up node past its bound, the held output against a loaded one).
   * - BT4
     - After a 1 us supply ramp the start-up node rose to the supply, and MS1 kicked the output to 590%
       to 980% above its final value. With the kick limited to the pull-up current, the output still
       overshot by 10.3% at fs_hot and -40 C, because MS1 went on pulling pg until MS2 released st.
     - medium
     - The diode MSD (2 fingers) takes the pull-up current while the loop is off, and MS1 and MS4 mirror
       half of it. The overshoot after the fast ramp is now at most 1.33% at the corners and 1.77% over
       the mismatch samples (ringing_pct).
     - Row trimref_ringing.
   * - BT5
     - The 10 ms ramp took about 24 Newton iterations a time point at ss_hot and 125 C while the supply
       was below a volt, and the run did not end within its time-out. The cause is the pull-up chain's
       inner nodes, held only by junction leakage while their wells sat on VDD.
     - medium
     - Each pull-up step of the trim reference, and of the master bias, sits in its own well on its
       source. The run now takes 15 to 35 s.
     - Rows trimref_startup and bias_startup at every corner and temperature.
   * - BT6
     - When a dipped supply comes back from 1 V to 2.97 V in 1 us, the trim reference's output rises to
       twice its value during the edge and is still up to 12.1% above it as the edge ends (above 10% in 8
       of the 15 corner runs, all at 27 or 125 C). It settles within 2 us.
     - low
     - None yet. A 5 pF capacitor from RP's node or from pg to VDD, and MP2's well on VDD, each made it
       larger (ideal capacitors, study runs only). The DAC carries the excursion only while the supply
       recovers from a brown-out.
     - Stretch row trimref_dip_overshoot (the project's own bound of 10%).
   * - BT7
     - The master bias's decks solve their operating point by op. With 40 mismatch samples at each
       corner, 4 of 200 runs of the start-up deck were void (1 at tt, 2 at ff_cold, 1 at fs_hot), and
       with the PTAT cell the dc deck's corner runs at tt, -40 C, 2.97 V and at ss_hot, -40 C, 3.63 V
       were void: gmin stepping sent a resistor unit's inner node to 1e176 V, where its body expression
       overflowed and printed an error line, or left IA1 1.4 mV short of 1.6 V.
     - medium
     - Clamp diodes to 0.3 V beyond the rails on every node between R1's, RN's and RP's units as well
       as on the cell's inner nodes, in both decks. Three earlier attempts with the trim reference's
       method (.ic near the running state, the reference read from a settled transient) and one with
       ``.options gminsteps=0`` (source stepping then found the cell's zero-current state at -40 C) did
       not remove them. With the clamps one sample of the dc deck at ff_cold still found the
       zero-current state when the supply was altered from 3.63 to 2.97 V under nodesets set for
       3.63 V; the deck now moves the supply by alterparam and reset, so the nodesets follow it (a dc
       sweep of the supply, tried first, fell back to gmin stepping at most points at -40 C and timed
       out). Every corner run, every grid point and every mismatch run of both decks is now valid.
     - ``signoff sim signoff/frontend_sky130.toml bias_dc bias_startup --corner X --schematic --samples
       40`` at every corner; tests/test_bias.py (start-up held on, output on the supply).

Review of the op-amp, bias and trim reference schematics
--------------------------------------------------------

A review ran the op-amp, the master bias and the trim reference through decks of its own at the five
corners and at the crossings of -40 to 125 C and 2.97 to 3.63 V that the corners leave out. Each row
of its table is a finding here (OS1 to OS9), followed by the plan review's OB1 to OB6. The figures
after the fix come from ``signoff run signoff/frontend_sky130.toml`` (rows with `at` points) and from
the grid run of doc/opamp.md (``signoff sim signoff/frontend_sky130.toml opamp_dc opamp_ac opamp_range
opamp_noise --corner X --schematic --samples 0 --at temp=-40,27,125 --at vdd=2.97,3.63``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OS1
     - Op-amp at sf, 125 C, 2.97 V into an ideal 80 kOhm: DC gain 72.6 dB, PM 61.2 degrees, PSRR 84.9
       dB, CMRR 103.0 and 99.0 dB; MN2B 7 mV above saturation (0.41 V at tt).
     - high
     - The PTAT master bias (OS6), MNO and the class-AB stack MB15 at L = 2 um, which lifts gate_n to
       0.748 V there, and MP1 of 12 fingers (OA6). With the sf_cold models at 125 C and 2.97 V into R4
       the gain is 98.2 dB, PM 69.5 degrees, PSRR 113.4 dB, CMRR 133.7 and 128.8 dB, and MN2B keeps 0.242 V over
       saturation (``python3 benches/opamp_operating_point.py sf_cold --temp 125 --vdd 2.97``).
     - Rows opamp_dc_gain_hot and opamp_pm_hot (125 C, 2.97 V) at every corner; the grid run.
   * - OS2
     - Op-amp at ff, 125 C, 2.97 V: DC gain 81.7 dB.
     - medium
     - As OS1: 97.9 dB with the ff_cold models at 125 C and 2.97 V.
     - Row opamp_dc_gain_hot at ff_cold; the grid run.
   * - OS3
     - Into R4 drawn as four 5.73 x 20 um units (28.3 kOhm) the gain was 78.0 dB at sf_cold, 77.5 dB at
       ss, -40 C, 2.97 V, and 66.1 dB at sf, 125 C, 2.97 V, while the benches loaded OUT with an ideal
       80 kOhm.
     - high
     - Every op-amp bench loads OUT with R4 as four res_xhigh_po units of 5.73 x 60 um returned to VDD/2
       and 10 pF. The least gain over the grid of doc/opamp.md is 97.87 dB (ff_cold models, 125 C, 2.97 V).
     - Rows opamp_dc_gain, opamp_dc_gain_hot and opamp_dc_gain_cold; tests/test_opamp.py (the
       follower's deck takes the benches' load lines).
   * - OS4
     - A1 in a gain-50 stage driving R3 of two such units at sf, 125 C, 2.97 V: stage gain 47.82
       (-0.39 dB) against the gain row's 40 dB +-0.5 dB.
     - high
     - The op-amp's own gain is now at least 97.9 dB into R4 at every binding point, which leaves a
       gain-50 stage 0.06% short. The stage itself is not built yet.
     - Not built yet: project:block:ina-sky130; its ac bench holds the gain row.
   * - OS5
     - The op-amp's worst supply current was 38.8 uA at ff, 125 C, 3.63 V, not at fs_hot as
       doc/opamp.md said.
     - low
     - doc/opamp.md names the worst case from the grid: 31.70 uA with the ff_cold models at 125 C and 3.63 V.
     - Row opamp_idd_hot (125 C, 3.63 V) at every corner; the grid run.
   * - OS6
     - Master bias cascodes MN2C and MP1C -137 and -95 mV from saturation at ss_hot, -284 and -287 mV
       at tt, 125 C, 2.97 V, and -570 and -482 mV at sf, 125 C, 2.97 V (MN2 itself -78 mV), against
       +219 mV at 27 C.
     - high
     - A PTAT beta multiplier in weak inversion (MN1 2 fingers and MN2 16 fingers of 20/2 um, K = 8,
       R1 of two 0.69 x 12 um units), 1.03 uA at tt. Over every corner, -40, 27 and 125 C and 2.97 and
       3.63 V the least Vds - Vdsat of the core and cascode devices is +95 mV (MN2 at fs_hot, -40 C,
       2.97 V); MN2C keeps at least +765 mV and MP1C +1228 mV.
     - ``python3 benches/bias_operating_point.py --margins`` and tests/test_bias_operating_point.py;
       rows bias_output_resistance and bias_supply at every corner and point.
   * - OS7
     - Master bias output from 2.97 to 3.63 V at 125 C moved 1.5% (tt), 3.8% (ss), 5.4% (ff) and 11.6%
       (sf), against 0.07% at 27 C.
     - high
     - As OS6. The output moves at most 0.054% over the supply (fs_hot, -40 C) and 0.023% at 125 C.
     - Row bias_supply (within 0.5%) at every corner at -40, 27 and 125 C and 2.97 and 3.63 V.
   * - OS8
     - Master bias at ss with low R, 125 C, 3.63 V: 2.478 uA and 17.4 uA of supply against the 15 uA
       row bias_idd.
     - medium
     - As OS6. The PTAT cell gives 1.590 uA and draws 11.31 uA there
       (``python3 benches/bias_operating_point.py ss_hot 125 3.63 --res low``); the row's worst corner
       point is 11.37 uA at ff_cold, 125 C, 3.63 V. No miss row is needed.
     - Row bias_idd at every corner and point; the crossing itself is a command of doc/bias.md, run
       outside CI.
   * - OS9
     - ngspice's op with kit resistor units as the load converged in 3 of 75 operating points to a false
       state (OUT 3.8 V off, mA of supply) with no error line.
     - high
     - Clamp diodes to 0.3 V beyond the rails on the load's inner nodes, and every op-amp deck refuses a
       supply current outside 5 to 200 uA, OUT away from its target and any inner or load node more
       than 0.1 V outside the rails. No run of the grid or of the 40-sample runs at every corner was
       void.
     - tests/test_opamp.py: supply current in milliamperes, an inner node below the rail and a load node
       far outside the rails each void the run of every deck.
   * - OB1
     - The op-amp loses its gain at sf and 125 C (OS1).
     - high
     - OS1.
     - OS1.
   * - OB2
     - The benches loaded the op-amp with a round number (OS3, OS4).
     - high
     - OS3.
     - OS3, OS4.
   * - OB3
     - The strong-inversion master bias at 125 C (OS6 to OS8).
     - high
     - OS6.
     - OS6 to OS8.
   * - OB4
     - res_xhigh_po has no temperature coefficient in ngspice: a unit moves under 0.1% from -40 to 125 C
       against +17.7% and -21.6% that the kit's coefficients intend.
     - medium
     - The architecture states it. Ratios are immune; absolute currents run once more with the
       coefficients on the instance line in the crossing study.
     - tests/test_spice.py (the resistor over temperature). The crossing study is not run yet
       (project:study:corner-crossings).
   * - OB5
     - The trim reference's output copies sit at 0.27 and 0.24 V of source-drain voltage against 0.90
       and 1.10 V at their diodes, so its output is 6.6% below the sum that it copies.
     - medium
     - MP1 and MPC are wide-swing diodes behind cascodes like their copies'; RC went from 21 to 28
       units to flatten I x R again (doc/bias.md).
     - Row trimref_copy within 1% at every corner and temperature (0.010 to 0.075%);
       tests/test_trimref.py puts the bare diodes back and reads -6.0%.
   * - OB6
     - A res_xhigh_po unit of 0.5 or 0.505 um fails Magic's poly.1a, while the KLayout deck, LVS and
       extraction pass it; the kit table's floor is 0.5 um.
     - medium
     - The kit table's generator takes res_width + 2 x 0.08 um = 0.51 um, and the resistor generator
       refuses a shorter unit with a message that names the unit length.
     - tests/test_resarray.py: 0.505 um refused, 0.51 um clean in Magic's full rules, and a 0.505 um
       array drawn past the refusal fails poly.1a.

Change review of the bias, the stage-1 units and the crossing rows
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR6
     - With a fixed bias from 0.7 to 2.0 uA the op-amp stayed under 80 dB at sf, 125 C, 2.97 V (74.0 dB
       at the PTAT current), because of MN2B's headroom, not the current.
     - high
     - More headroom under gate_n: MNO and MB15 at L = 2 um (OS1).
     - Rows opamp_dc_gain_hot at every corner; tests/test_opamp_bias_window.py (the op-amp's rows at 0.9
       and 1.1 of the bias model at every corner and binding point).
   * - CR7
     - Rf of 250 kOhm as 0.69 x 1.62 um units spreads G1 over -0.55 to +0.60 dB in 40 samples.
     - high
     - Rf and Rg from 2.85 x 7.1 um units.
     - Row gain over 40 samples at every corner: 39.81 to 40.14 dB.
   * - CR8
     - A 2 pF bypass with 0.2 pF at the Rf and Rg junction overshoots 26.3 to 30.8% at every corner.
     - high
     - 4.44 to 4.50 pF, with 0.45 pF on each junction in the stability bench.
     - Row stage1_cm_overshoot at every corner; tests/test_frontend.py holds the bypass at 4 pF or more.
   * - CR9
     - Rows at every temperature and supply on eight benches would take half of frontend_sky130's CI
       budget in model loading.
     - medium
     - `at` points only where the op-amp binds (gain and margin at 125 C and 2.97 V, current at 125 C
       and 3.63 V, gain at -40 C and 2.97 V) and on the bias dc deck, whose runs take under a second;
       the full grid of the op-amp runs outside CI.
     - The README's CI times; the grid run of doc/opamp.md.
   * - CR10
     - A 25 nA trim unit leaves the range at +-6.9 mV at the trim reference's worst sample.
     - high
     - A unit of 27.8 nA at tt (the trim reference over 24).
     - Row trim_range at every corner (8.55 to 9.13 mV); over 40 samples at each corner the least is
       7.76 mV, at sf_cold (dac bench, doc/ina.md).

Stage 1, stage 2 and trim DAC findings
--------------------------------------

The SKY130 amplifier and trim DAC (doc/ina.md, doc/trimdac.md) raised these cases while they were
built and characterised.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IN1
     - From a cold start Newton fails on the whole front end at every operating point; gmin stepping
       then takes 10 to 20 s for each, and at some points printed overflow errors of the resistor
       model, which void a run.
     - medium
     - A nodeset for every node off the rails from the front end's own solution at each corner and
       supply (benches/frontend_op.csv), picked in the deck by the kit's threshold shift and the supply.
     - tests/test_frontend.py (every corner and supply picks its column); the CI times in the README.
   * - IN2
     - The master bias's outputs for the window comparator and the current sensor floated when left
       open, and Newton then failed from any start.
     - medium
     - They return to VSS in bridge_afe until those blocks take them.
     - Every front-end bench.
   * - IN3
     - The code source's first B sources rounded some codes wrong (code 7 gave bits of 3); the dac
       bench's single bits did not see it.
     - high
     - A rounding offset of 1e-6 in place of 0.25 and 0.125.
     - tests/test_frontend.py: every code's levels read back in one DC sweep, and all 64 codes against
       the dac bench's sum of bits.
   * - IN4
     - With 1 MOhm on the bypass's gate node a common-mode step left a tail of 6% of the step with an
       18 us time constant.
     - medium
     - About 10 MOhm (14 units of 0.35 x 100 um); the overshoot is read against the start plus the step.
     - Row stage1_cm_overshoot; tests/test_stability.py.
   * - IN5
     - The common-mode step overshoots about 20% with 76 degrees of loop margin: the bypass against the
       junction's and A1's input capacitance lifts the high-frequency feedback factor, so the margin
       does not predict the step.
     - low
     - None needed inside the 25% row; a larger bypass would lower it at the cost of area.
     - tests/test_stability.py: the transient against the closed-loop response's step, within 2 points.
   * - IN6
     - Near DC Tian's two runs give loop gains of 1e5 and more, whose combination loses its sign
       (-177 degrees at 0.1 Hz at sf_cold).
     - medium
     - The sense of the loop is judged where the loop gain first falls below 30.
     - tests/test_stability.py (positive feedback refused).
   * - IN7
     - Magic's extraction puts 172 fF of wiring on one Rf beside the kit's 133 fF of body, 2.4 times
       the architecture's estimate.
     - medium
     - None needed: the loops hold with it.
     - ``python3 benches/studies/run_stage1_extracted.py`` at every corner (doc/ina.md).
   * - IN8
     - The input noise from 1 Hz to 1 kHz is 4.9 to 6.6 uVrms over the corners and 40 samples at each,
       against the 5 uVrms stretch row.
     - low
     - Not fixed: it is the op-amps' NMOS flicker noise (doc/opamp.md).
     - The noise bench at every corner; stretch row noise.
   * - IN9
     - With the wide-swing diodes the trim reference's output overshoots up to 24.9% after a supply dip
       comes back in 1 us (12.1% before).
     - low
     - Not fixed: it settles within 2 us, before any search step.
     - Stretch row trimref_dip_overshoot, project:miss:trimref-dip-overshoot.

Known limits of the repaired checks, each written down here and not listed as a miss because no case
of ours fails on it:

- The closure check compares only the bounding box of a ring's hole with its declaration, so a notch
  in the inner edge that stays outside the guarded devices passes. A second closed loop of the same
  material around a declared ring fails as two loops, which would also refuse a deliberate double ring
  of one tap type.
- The pair bench's servo is proportional, so it holds the drain currents to 1e-4 of the tail only up to
  about 100 mV of offset. A pair with a larger offset (an input device at a tenth of its width) voids
  the run rather than printing its offset. The front end's offset bench must bisect instead (DR7).
- The mirror bench's saturation check moves DO only, so mirror devices in triode on both branches alike
  are not flagged.
