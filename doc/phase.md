# Response over weights of the weight multiplier

A beamformer sets its nulls through the weights, so the multiplier's response must be the same
at every weight, apart from the factor w/256. The bench `phase` measures
H(w) = (outp - outn) / ((w/256)(inp - inn)) at each weight from its own operating point, with an
AC sweep from 1 to 40 MHz in 1 MHz steps into the bench load (2 pF across the outputs and 0.2 pF from each to ground). In CI it runs 40 weights and
w = 0 at every corner. This record runs all 510 weights w ≠ 0 and w = 0 at the four corners, and
sets the CI subset against them. What sets the spread is in
[the note on the phase spread](notes/phase-spread.md).

Every figure here comes from one run, `make phase-records` (output build/phase_records), with
the drawn core extracted from its layout (capacitance only, parallel fingers merged, as in CI)
and the op-amp, drivers and bias as their SPICE netlists. No figure is from the model.

## 1. Figures

The bench's post script (`scripts/measure.py phase`) takes the figures below over the weights
w ≠ 0. Each spread is the largest value less the smallest.

| figure | definition |
|---|---|
| phase_spread_5mhz_deg | spread of the phase of H at 5 MHz |
| phase_spread_20mhz_deg | spread of the phase of H at 20 MHz |
| gain_spread_20mhz_pct | (max \|H\| - min \|H\|) / max \|H\| x 100 at 20 MHz |
| delay_spread_5mhz_ns | spread of the group delay at 5 MHz, from the phase at 4 and 6 MHz |
| phase_sign_5mhz_deg | largest phase difference between +w and -w at 5 MHz |
| feedthrough_w0_db | \|outp - outn\| / \|inp - inn\| at w = 0, worst from 1 to 20 MHz |

Rows of the project hold the first three at every corner in CI, each at most about 10 % above
its worst corner (6.0 deg, 21.5 deg and 21.5 %). They guard against a change, and are not the aim
of 1 deg at 5 MHz and 4 deg at 20 MHz, which is not met.

## 2. The CI subset against every weight

The CI subset is w = 0 and each of the magnitudes 1, 2, 4, 8, 16, 32, 64, 128, 127, 255, 85, 170,
213, 247, 235, 63, 191, 129, 21 and 165 at both signs. It holds the weights where every extreme
of the full sweep falls, so it gives the same spreads at every corner, as the table below shows
(subset / all 510 weights).

| corner | phase spread, 5 MHz (deg) | phase spread, 20 MHz (deg) | gain spread, 20 MHz (%) | group-delay spread, 5 MHz (ns) | +w against -w, 5 MHz (deg) | feedthrough at w = 0 (dB) |
|---|---|---|---|---|---|---|
| tt | 4.18 / 4.18 | 16.07 / 16.07 | 15.96 / 15.96 | 2.29 / 2.29 | 0.055 / 0.055 | -90.8 / -90.8 |
| ss_hot | 5.29 / 5.29 | 19.25 / 19.25 | 19.69 / 19.69 | 2.84 / 2.84 | 0.060 / 0.060 | -85.4 / -85.4 |
| ss_cold | 4.08 / 4.08 | 14.96 / 14.96 | 14.99 / 14.99 | 2.21 / 2.21 | 0.060 / 0.060 | -90.1 / -90.1 |
| ff_cold | 3.18 / 3.18 | 13.03 / 13.03 | 11.80 / 11.80 | 1.77 / 1.77 | 0.049 / 0.049 | -96.3 / -96.3 |

## 3. Where the extremes fall

The weights at the extremes of the full sweep are given below. The least lag is at w = -128 at
every corner and both frequencies (+128 lies within 0.01 deg of it), and the most at the patterns
with many alternating bits, where the summing node sees the most conductance (w = 213 at 5 MHz).
At 20 MHz the summing-node capacitance of the legs that are on counts as well, so the most lag
moves to 247, 255 and 235.

| corner | least lag, 5 and 20 MHz | most lag, 5 MHz | most lag, 20 MHz | lowest \|H\|, 20 MHz | highest \|H\|, 20 MHz |
|---|---|---|---|---|---|
| tt | -128 | 213 | 247 | -213 | 127 |
| ss_hot | -128 | 213 | 255 | -213 | 1 |
| ss_cold | -128 | 213 | 247 | -213 | 127 |
| ff_cold | -128 | 213 | 235 | -165 | 127 |

The gains and phases at 5 and 20 MHz over every weight are plotted below.

![gain and phase against weight](img/phase_response.png)

## 4. Cost

The CI subset took 38 s at tt, 52 s at ss_hot, 49 s at ss_cold and 61 s at ff_cold on one core in
the clean-clone CI run of this version. The whole record took 23.9 minutes on two cores (38.7
minutes of one core).
