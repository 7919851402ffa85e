# mul_core: systematic MSB-carry step at ss_hot (open)

**Seen.** The nominal step at the MSB carry (127 to 128) is -0.507 LSB at ss_hot in bench `codes`,
against -0.021 LSB at tt and -0.031 LSB at ss_cold, and -0.797 LSB at the crossing of ss MOS with
low-R passives at 85 C (doc/crossings.md). At ff_cold the step grows instead: the model puts it at
+0.30 LSB (model bench). The code error stays at 0.203 % FS at worst, and the locked dnl row is
held at tt, where it is met.

**Cause.** The correction is exact only where Ron was measured (tt). The leg TG's Ron rises from
39.0 to 70.0 Ohm at ss_hot (bench `ron`), while the rppd scales by 1.11, so every 2R leg, the
termination and the feedback are long by about 70.0 - 1.11 x 39.0 = 26.7 Ohm, 0.6 % of 2R. The
series R arms carry no TG and do not follow. Each ladder node then sends slightly less than half of
its current into its own leg, so the MSB leg weighs less than the sum of legs 6..0 and the step at
the MSB carry shrinks. The sign selector's tracking (R5) cancels the gain error at m = 255 but not
the ratio between legs. At ff_cold the legs are short and the step grows.

**Fix.** None yet. An always-on TG of half the leg's Ron in each series arm, its rppd shortened by
the same amount, would let every element of the ladder track. Those TGs see part of the signal
swing, so they need both halves, as the sign selector's do. A lower Ron shrinks the step in
proportion but raises C_sum against its aim. The item stays in `signoff/pending` (msb-carry-dnl).
