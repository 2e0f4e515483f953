# Review table

The design review of the plan lists ten findings, DR1 to DR10. This table names, for each, the test or sign-off run that covers it in this repository now. A finding whose part is not built yet says so and names the part that will carry it.

| ID | Finding | Covered by | State |
|---|---|---|---|
| DR1 | trim search truncates, and its step grows when hot | search unit test and the offset row at ss_hot and fs_hot | not covered yet: comes with the trim search (keibridge/calib) and the trim DAC |
| DR2 | trim search redraws mismatch at every step | same-sample test of the trim search | not covered yet: comes with the trim search |
| DR3 | SKY130 supply current is worst at the hot corners | dc bench at ss_hot and fs_hot | not covered yet: comes with the front-end schematic and its dc bench |
| DR4 | SKY130 rule table misses Magic's rules | tests/test_tech.py (nwell.8 is 2.0 um in the table, every rule is the stricter of the KLayout deck and Magic's technology file) and Magic's full DRC in `signoff run signoff/primitives_sky130.toml` | covered for the SKY130 table and every SKY130 primitive cell, including nwell_spacing_pfet, two PMOS ring cells whose HV n-wells stand at the table's 2.0 um |
| DR5 | differential-difference window thresholds cannot cover the range | window bench at every corner | not covered yet: comes with the window comparator |
| DR6 | window bench measures one edge of each flag | window bench printing both edges | not covered yet: comes with the window comparator |
| DR7 | planted input-pair fault gives a void run, not a catch | the input_pair_tenth_width fault failing spec:offset with a value | not covered yet: comes with the trim search and the front end |
| DR8 | thermistor bridge rails the output in the fault study | fault-free run of the fault study raising no flag | not covered yet: comes with the fault study |
| DR9 | CI time goes to model loading and stuck runs | measured bench times and `minutes` on each bench, CI time in the README | partly: the README records the CI time; no bench exists yet |
| DR10 | work items several times too large | order of work in three-hour items | followed in the issue list; not a test |

DR4 was also probed once outside CI: nwell_spacing_pfet rebuilt with its wells at the KLayout deck's 1.27 um passed the KLayout deck and failed Magic's full rules with nwell.8 in `signoff run signoff/primitives_sky130.toml --only drc`.

## Second review of the plan

A second reading of the plan and the specification raised three cases. Each held for the plan as it stands. None of the three parts is built yet, so each rule is written into the part's row in signoff/pending and each case stands there as a `project:miss:` row until its bench or test exists.

| ID | Case | How it was shown | State |
|---|---|---|---|
| SR1 | Stage 1 has about zero phase margin in common mode. Both ends of Rg move together, so A1 and A2 run at unity feedback through the distributed Rf. | `ngspice -b benches/studies/stage1_cm_loop.sp`, a behavioural study (1 MHz op-amp, Rf as a 20-section line with its pole at 200 kHz). The loop crosses unity at 412 kHz with -4.3 degrees of margin, and a common-mode step oscillates. 2 pF across each Rf gives 96 degrees and costs 21% of the differential bandwidth (21.0 to 16.7 kHz). benches/studies/stage1_cm_loop.md has the figures and the hand check. | not built yet: rule in project:block:ina-*, case in project:miss:stage1-cm-loop |
| SR2 | A trim code found at 3.3 V is wrong at another supply, because the DAC's unit current scales with VDD and the mismatch offset does not. | Hand calculation: an offset of 5 mV trimmed at 3.3 V leaves 5 x (1 - 2.97 / 3.3) = 0.5 mV at 2.97 V, over the 0.3 mV limit, and supply ripple reaches VOUT at 100 x 5 mV / 3.3 V = 0.15 V/V. The trim bench searches again at each corner's supply, so the offset row cannot show it. | not built yet: rule in project:block:trimdac-*, case in project:miss:trim-code-over-supply |
| SR3 | The window bench never places a threshold below 0.9 V or a span above 0.6 V, although thresholds must hold from 0.5 V to 2.6 V. | Reading the bench's four settings: thresholds at 1.45 and 1.85 V, 0.9 and 1.1 V, 2.0 and 2.6 V, and REF. The settings (0.6, 0.2) V and (1.55, 2.1) V reach 0.5 V and a span of 2.1 V. | not built yet: rule in project:block:window-*, case in project:miss:window-low-and-wide |
