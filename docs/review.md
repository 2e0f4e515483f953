# Review table

The design review of the plan lists ten findings, DR1 to DR10. This table names, for each, the test or sign-off run that covers it in this repository now. A finding whose part is not built yet says so and names the part that will carry it.

| ID | Finding | Covered by | State |
|---|---|---|---|
| DR1 | trim search truncates, and its step grows when hot | search unit test and the offset row at ss_hot and fs_hot | not covered yet: comes with the trim search (keibridge/calib) and the trim DAC |
| DR2 | trim search redraws mismatch at every step | same-sample test of the trim search | not covered yet: comes with the trim search |
| DR3 | SKY130 supply current is worst at the hot corners | dc bench at ss_hot and fs_hot | not covered yet: comes with the front-end schematic and its dc bench |
| DR4 | SKY130 rule table misses Magic's rules | tests/test_tech.py (nwell.8 is 2.0 um in the table, every rule is the stricter of the KLayout deck and Magic's technology file) and Magic's full DRC in `signoff run signoff/primitives_sky130.toml` | covered for the SKY130 table and the guard-ring cells; the two-PMOS spacing cell comes with the differential pair |
| DR5 | differential-difference window thresholds cannot cover the range | window bench at every corner | not covered yet: comes with the window comparator |
| DR6 | window bench measures one edge of each flag | window bench printing both edges | not covered yet: comes with the window comparator |
| DR7 | planted input-pair fault gives a void run, not a catch | the input_pair_tenth_width fault failing spec:offset with a value | not covered yet: comes with the trim search and the front end |
| DR8 | thermistor bridge rails the output in the fault study | fault-free run of the fault study raising no flag | not covered yet: comes with the fault study |
| DR9 | CI time goes to model loading and stuck runs | measured bench times and `minutes` on each bench, CI time in the README | partly: the README records the CI time; no bench exists yet |
| DR10 | work items several times too large | order of work in three-hour items | followed in the issue list; not a test |
