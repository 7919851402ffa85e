# mul_drv_en: the weak pull-up on `in` coupled its edges into the latch

**Seen.** The weak pull-up that holds y high with vdd_logic absent was first two 0.3u/50u hv pmos
in series with their gates on `in` (so that it would be weaker when awake, gate at vdd_logic). At
tt, 50 ns after each edge of `in`, the supplies still drew 0.45 uA (vdd) and 0.68 uA (vdd_logic),
the stack's inner node sat at 3.74 V (above vdd = 3.3 V), and during a vdd ramp the same node went
to -7.5 V in the simulation.

**Cause.** Each 50u gate is about 70 fF. Every edge of `in` dumped its charge into y and into the
stack's inner node, which has no other drive and recovers only through the weak devices themselves:
microseconds. The supply currents read were that recovery, not a static current; the inner node's
excursions are a floating node that a single-segment MOS model handles badly.

**Fix.** One 0.15u/100u hv pmos, gate at vss, drain on y, no inner node. It carries 0.10..0.32 uA
while awake (xn1 holding y low) and none in sleep. Sleep current of the cell at ff, 85 C, 3.63 V:
0.73 nA from vdd (12 nA from vdd_logic, mostly the kit buffer ahead of it).
