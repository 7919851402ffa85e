# stab: the CM phase margin read about 8 deg high

**Seen.** The stab bench printed a CM phase margin of 69.4 deg at tt and 67.0 deg at ff_cold,
with 49.0 dB of low-frequency CM loop gain. A probe that breaks the CM loop at the CMFB pair's gate
gives 61.1 deg at tt and 58.0 deg at ff_cold, with 37.9 dB at weight 0.

**Cause.** The bench put its AC on the vcm sense line and read the return ratio at the sense
divider's midpoint (vcms). The vcm line also drives the gates of the stage-2 cascodes (xn7a/b), so
the injected signal reached the outputs by a second path, which added gain and phase lead to the
figure. The loop itself was never broken.

**Fix.** `mul_ota` brings out the sense divider's midpoint (vcms) and the CMFB pair's gate (vcmg)
as a pair of ports. `mul_top_split` brings them out, and `mul_top` joins them, as it does with the
op-amp outputs oap and oan. The stab bench breaks the CM loop between them with a series voltage
source and a shunt current source into the gate side, with vcm quiet, and takes
T = (Tv Ti - 1)/(Tv + Ti + 2) as for the DM loop. The DM figures are unchanged.

The figures below come from `signoff sim signoff/multiplier.toml stab --corner
tt,ss_hot,ss_cold,ff_cold` with the core extracted, worse of weights 0 and +255.

| corner | CM phase margin (deg) | CM crossover (MHz) | CM loop gain at 10 kHz, w = 0 / +255 (dB) | DM phase margin (deg) |
|---|---|---|---|---|
| tt | 61.1 | 33.3 | 37.9 / 46.7 | 60.3 |
| ss_hot | 63.1 | 27.1 | 33.7 / 42.3 | 62.4 |
| ss_cold | 64.9 | 34.6 | 34.5 / 43.0 | 68.6 |
| ff_cold | 58.0 | 41.9 | 40.6 / 49.4 | 57.8 |

Each is above the 45 deg of the stability_cm row, and the op-amp was not changed. On the core
redrawn for the resistor gradient, the same run gives a CM margin of 61.0 deg at tt and 57.9 deg
at ff_cold.
