# mul_drv: out and outb crossed near vss

**Seen.** First cut of `mul_drv` (pre-drivers nmos 1.5u, pmos 3u; drivers 10u/20u; 1 pF loads,
in from a sg13g2_buf_2): delays 0.8..2.4 ns, but out and outb crossed at 0.13..0.41 V (4..11% of
vdd) at every corner, the falling output leading the rising one by about 0.8 ns at tt. The
transmission gates in mul_core see both gates, so both halves were nearly off together.

**Cause.** Each output follows one node of the latch (out from z, outb from y). At each input edge
the node pulled down by its nmos falls at once, the other rises only after the weak (0.5u/1u)
cross pmos charges it; the output behind the falling node was early by that rise time.

**Fix.** Nmos-heavy pre-drivers (nmos 3u, pmos 1u): the pre-driver output that rises (giving the
falling output) is slowed, the one that falls is sped up. Crossing now at 1.13..1.88 V (38..52% of
vdd) at tt, ss_cold, ss_hot, ff_cold, ff 85 C and the crossings; delays 0.83..2.10 ns.
mul_drv_en got the same change (nmos 2.5u, pmos 0.4u against its slower latch).
