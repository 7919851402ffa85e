# mul_core: systematic MSB-carry step at ss_hot (open)

**Seen.** First cut of `cells/mul_core.spice` (leg TG nmos 88/0.45 + pmos 22/0.45, Ron 38.95 Ohm
at tt), checked in a scratch deck with an ideal high-gain differential summer, no source resistance,
+1 V differential input, sgn = 1. Magnitude error in % FS at m = 127 and m = 128:

| corner | m = 127 | m = 128 | step 127 -> 128 |
|---|---|---|---|
| tt | +0.006 | +0.001 | -0.01 LSB |
| ss_cold | +0.017 | +0.002 | -0.04 LSB |
| ss_hot | +0.188 | -0.016 | **-0.52 LSB** |
| ff_cold | -0.072 | +0.040 | +0.29 LSB |

The code error stays inside the 0.4% FS schematic budget at every corner (worst 0.19% FS), and the
locked DNL row is held at tt only, where the step is -0.01 LSB before mismatch. At ss_hot the step
is already past -0.5 LSB on its own.

**Cause.** The correction is exact only where Ron was measured (tt). The leg TG's Ron rises from
38.95 to 70.0 Ohm at ss_hot (benches/ron.sp), while the rppd scales by 1.11: every 2R leg, the
termination and the feedback are long by 70.0 - 1.11 x 38.95 = 26.8 Ohm, 0.6% of 2R, and the series
R arms, which carry no TG, are not. Each ladder node then sends slightly less than half of its
current into its own leg, so the MSB leg weighs less than the sum of legs 6..0 and the step at the
MSB carry shrinks. The sign selector's tracking (R5) cancels the gain error at m = 255 but cannot
touch the ratio between legs. At ff_cold the legs are short by 12.6 Ohm and the step grows instead.

**Fix.** Not applied yet; the corners are closed in the next piece of work. The whole-circuit
bench `codes` confirms the step: -0.507 LSB at the -128/-127 carry at ss_hot (first whole run).
Options:
- a lower Ron: the step scales with Ron's corner spread (about -0.52 LSB x Ron/39 Ohm), but
  C_sum at m = 255 (3.31 pF at tt for 38.95 Ohm) grows as 1/Ron against its 4.0 pF budget;
- an always-on TG of half the leg's Ron in each series R arm (its rppd shortened by the same
  amount), so that every element of the ladder tracks; those TGs see part of the signal swing, so
  they need both halves, as the sign selector's do;
- or leave it: the DNL row is held at tt only and the code-error row holds, and the step stays
  recorded as a corner figure.
