# Stage 1 common-mode loop with distributed feedback resistors

Stage 1 is two non-inverting amplifiers A1 and A2 with Rf, Rg and Rf between their outputs, G1 = 1 + 2Rf/Rg = 50. Rf is 49 units of one resistor and Rg is 2 units, with Rf = 1 MOhm. Rf is a distributed RC line over substrate with its pole near 200 kHz. A reviewer holds that with a 1 MHz single-pole amplifier the common-mode loop crosses unity near 420 kHz with about zero phase margin, and that 2 pF across each Rf restores the margin. We checked this with a behavioural ngspice deck.

The figures below come from `ngspice -b benches/studies/stage1_cm_loop.sp`, which runs on one thread in about 13 s and prints each figure as a `name = number` line.

## Model

The amplifier is a transconductance into 1 MOhm and 1.59 nF, which gives 80 dB of DC gain, a pole at 100 Hz and 1 MHz of gain-bandwidth. A unity buffer and a 1 kOhm output resistance follow it. The variant marked "10 MHz pole" adds an RC pole at 10 MHz between the buffers. Every output carries 10 pF in every run.

Rf is a ladder of 20 T sections with 1 MOhm in total. We define the line's pole as the frequency where the voltage at the open far end falls 3 dB below the voltage at the driven near end, with the near end driven by an ideal source and nothing connected at the far end. For a uniform line that ratio is 1/cosh(sqrt(jwRC)), which falls 3 dB at wRC = 2.4324. A 200 kHz pole therefore needs C = 1.936 pF in total. The ladder itself puts the pole at 199.9 kHz (`line_pole_hz`). Rg is modelled as the same line material, 2 units with 1/49 of that capacitance per unit.

We did not model the amplifier's input capacitance, any pole of a real amplifier other than the 10 MHz variant, slew and output limits, mismatch between the two halves, the bypass capacitor's own parasitic capacitance, or any voltage dependence of the line. The substrate is an ideal AC ground.

## Loop topology

By symmetry the midpoint of Rg carries no current for a common-mode signal and stays at AC ground for a differential one. Each amplifier's loop is therefore Rf from its output to the Rg junction, with half of Rg (one unit, 20.4 kOhm) hanging from the junction. That half is open at the midpoint in common mode and grounded there in differential mode. We took the midpoint of Rg as the mirror point because grounding the whole Rg would give a gain of 25.5 instead of 50.

We break the loop at the inverting input. The model's input draws no current, so driving it from an ideal AC source and reading the voltage that returns at the Rg junction gives the exact loop gain, T = -v(junction)/v(test). No DC feedback trick is needed because the model is linear and every node rests at 0 V.

The closed-loop responses and the step use the full stage with both amplifiers and the whole of Rg. The common-mode step is 100 mV on both inputs with a 10 ns edge.

## Results

Loop gain of one amplifier. The 10 MHz pole column gives the phase margin of the variant.

| Bypass across each Rf | CM unity gain | CM phase margin | CM margin, 10 MHz pole | DM unity gain | DM phase margin |
|---|---|---|---|---|---|
| none | 412 kHz | -4.3° | -6.6° | 20.0 kHz | 87.8° |
| 0.5 pF | 328 kHz | 61.1° | 59.2° | 20.0 kHz | 91.3° |
| 2 pF | 723 kHz | 95.9° | 91.7° | 20.4 kHz | 102.0° |

Closed-loop stage and the common-mode step. The differential gain is 33.94 dB (49.7) in every case.

| Bypass across each Rf | CM gain peak | DM bandwidth | CM step response |
|---|---|---|---|
| none | 31.1 dB at 407 kHz | 21.0 kHz | oscillates at 406 kHz, swing 740 times larger at 90 to 100 µs than at 10 to 20 µs |
| 0.5 pF | 9.9 dB at 288 kHz | 19.7 kHz | 106 % overshoot, 25 % undershoot, settles to 1 % in 7.0 µs |
| 2 pF | 3.5 dB at 178 kHz | 16.7 kHz | 40 % overshoot, no undershoot, settles to 1 % in 7.0 µs |

With the 10 MHz pole the bandwidths move by less than 0.3 %. The unbypassed step then oscillates at 402 kHz and grows 23 500 times, and the bypassed steps overshoot 0.6 to 2.6 points more. The 0.01 % undershoot printed for 2 pF is the 80 dB gain error, so that response does not ring. The model has no output limits, so the growth shows the instability and not the amplitude it would reach in silicon.

## Hand check

For an ideal amplifier and the bare line, T = (1 MHz/jf)/cosh(sqrt(j 2.4324 f/200 kHz)). |T| = 1 at 421 kHz, where the line lags 91.8° and the phase margin is -1.8°. The deck gives 412 kHz and -4.3°. Most of the difference comes from the half of Rg on the junction and from the 1 kOhm output resistance into the 10 pF load and the line. A calculation with the same line formulas that includes them gives 413 kHz and -4.3°.

A lumped pole at 200 kHz in place of the line gives 425 kHz and 25° of margin. At 421 kHz such a pole lags 64.6°, while the line lags 91.8°. The lumped estimate misses that extra phase, and the margin it shows is not there.

For the differential bandwidth with a bypass, the closed-loop gain is close to G1/(1 + jf/(GBW/G1) + jf/f_b) with f_b = 1/(2 pi Rf Cb). For 2 pF, f_b = 79.6 kHz and the estimate is 1/(1/20 kHz + 1/79.6 kHz) = 16.0 kHz, against 16.7 kHz from the deck. Without the bypass the estimate is 20 kHz, against 21.0 kHz.

## Conclusion

The reviewer's case holds for the plan. Without a bypass the common-mode loop crosses unity at 412 kHz with a negative phase margin, and the stage oscillates after a common-mode step in this model. The differential loop is not at risk, since it crosses at 20 kHz with 88° of margin.

The 2 pF bypass restores the common-mode loop to 96° of margin, and the step no longer rings. It still overshoots by 40 %, in line with the 3.5 dB peak of the common-mode gain at 178 kHz. With 96° of margin we read this as the bypassed line still attenuating the feedback at that frequency, not as a loop close to instability. The cost in differential bandwidth is 21 kHz down to 16.7 kHz, about 21 %, at unchanged gain. A 0.5 pF bypass keeps 19.7 kHz but leaves 61° of margin, a 9.9 dB common-mode peak and a ringing step.
