# mul_ota: both outputs rose by 0.9 V at wake

**Seen.** Bench `wake`, schematic: within 15 ns of the enable edge both outputs rose together by
0.84 to 0.99 V (to about 2.5 V at ss_cold), stayed there about 30 ns, and undershot by 0.44 V
before settling. The post script prints the peak as `vcm_excursion_v`, the largest
|(outp + outn)/2 - vcm| after the edge.

**Cause.** ibn falls from vdd within 10 ns of en3, so the stage-2 sources xp6a/xp6b come on at
once, while the drivers' gates x1p/x1n start at 0 V and stage 1 has no current yet. Nothing sinks
the outputs until their rise, coupled through Cc, lifts x1p/x1n to the drivers' Vgs. The tails,
pulled to vss in sleep, also stepped by 2.4 V at wake into the pairs' wells, and so into the
summing nodes and vcms, which cut the input pair off.

**Fix.** The tails are held at dump in sleep (Vsg = 0, so the pairs stay off), and xp6a/xp6b take
their gate through 21 kOhm (rppd 0.5u x 40u, no DC current), which delays stage 2 about 10 ns. A
larger resistor let the drivers pull both outputs low before xp6 conducted. With 1u tail switches
the ss_cold start-up transient stopped on "timestep too small", so they are 2u. The excursion is
held by the own row wake_cm_excursion (max 0.7 V), and about 0.55 V remains, because the drivers'
gates still start from 0 V. Holding x1p/x1n near Vgs in sleep would draw current from dump through
the clamps.
