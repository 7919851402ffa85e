# mul_ota: multiplier bandwidth fell below 24 MHz when the input pair grew

**Seen.** With the pair at 288u x 1u (for offset) and Cc = 2.0 pF the closed-loop -3 dB at
w = 255 fell to 23.5 MHz at ss_hot, under the schematic's aim of 24 MHz.

**Cause.** Each pmos input adds about 0.9 pF to its summing node, so the high-frequency feedback
factor Cf/(Cf + C_sum + C_in) falls, and the loop's crossover with it. A larger Rz in the Miller
leg does the same.

**Fix.** Cc 1.7 pF (34u x 34u) and Rz 490 Ohm. The bandwidth and phase margins of the finished
multiplier are those of the sign-off run (doc/datasheet.md, section 4). Stage-1 loads tried at
32u x 3u cost CM margin and were returned to 40u x 2u.
