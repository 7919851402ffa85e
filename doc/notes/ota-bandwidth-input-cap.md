# mul_ota: multiplier bandwidth fell below 24 MHz when the input pair grew

**Seen.** With the pair at 288u x 1u (for offset) and Cc = 2.0 pF: -3 dB of the closed loop at
w = 255, ss_hot = 23.5 MHz (limit 24 MHz on the schematic).

**Cause.** Each pmos input adds about 0.9 pF to its summing node (0.45 pF at L = 0.5u); the high-
frequency feedback factor Cf/(Cf + C_sum + C_in) falls, and so does the loop's crossover. A larger
Rz in the Miller leg does the same: 945 Ohm gave 24.0 MHz, 690 Ohm 25.3 MHz, 490 Ohm 26.6 MHz (pair
at L = 0.5u).

**Fix.** Cc 2.0 -> 1.7 pF (34u x 34u), Rz 490 Ohm: 26.0 MHz at ss_hot; phase margins stay >= 52 deg
(DM and CM, w = 0 and 255, tt/ss_hot/ss_cold/ff_cold). Load loops (stage-1 loads at 32u x 3u) had
also cost CM margin (46.7 deg at ff_cold) and were returned to 40u x 2u.

**Later.** The block's design decks (scratch, schematic, the input pair as one 288u device a side)
gave the figures below for the finished cell. The op-amp had two 4 kOhm / 1 pF feedback legs,
C_sum 2 pF at w = 0, or 4 pF and 2.41 kOhm at w = 255, and a load of 2 pF + 2 x 0.2 pF. The
corners were tt, ss_hot, ss_cold and ff_cold.

| figure | value |
|---|---|
| loaded DC gain at w = 255 | >= 78.0 dB (ss_hot) |
| GBW | 138 MHz (tt) |
| phase margin, DM (Middlebrook, probes at the drivers) | >= 53.1 deg |
| phase margin, CM | >= 57.1 deg |
| multiplier -3 dB at w = 255 | >= 26.1 MHz (ss_hot) |
| noise, 5 MHz to 20 MHz | 5.6 nV/rtHz (tt) |
| saturation margin at outputs VCM +- 0.5 V | 0.2 V for every device (ss_cold, ff_cold) |
