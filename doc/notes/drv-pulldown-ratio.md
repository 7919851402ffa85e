# mul_drv: slow DC solve of each latch flip at ss, -40 C

**Seen.** First cut of `mul_drv` with 4u/0.45u pull-downs: ngspice's DC solve of each latch flip
took about 140 Newton iterations at ss, -40 C, and often fell back to gmin stepping. The DC trip
of `in`, swept without the kit buffer, lay at 0.54..0.70 V with at most 42 mV of hysteresis.

**Cause.** At the worst ratio corner (ss, -40 C, 3.63 V, 1.08 V) a pull-down with vdd_logic on its
gate sank only 2.3x what a cross pmos gives with its full gate drive, both at vdd/2. R9 asks for
one DC state at each input level, so the old state must be no DC solution, and 2.3x left little
margin for that.

**Fix.** Pull-downs 12u/0.45u (4 fingers of 3u). They sink about 7x the cross pmos at that corner,
and a flip takes 17 iterations. The wider pull-downs also move the DC trip of `in` lower.
