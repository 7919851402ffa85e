# mul_drv_en: en3 rose during a vdd ramp with vdd_logic at 0

**Seen.** First cut of `mul_drv_en` (ratioed shifter, weak pull-up on y, xn3 making z = not y, no
caps). vdd ramped 0 -> vdd in 1 us with vdd_logic held at 0 and en requested high: en3 climbed to
1.4 V (tt), 2.55 V (ss, -40 C, 2.97 V) and 2.74 V (ss, -40 C, 3.63 V) during the ramp and fell only
at 1.75..1.86 us, when the weak pull-up at last won. Same in the order vdd first, vdd_logic second.
R7 asks for en3 low throughout.

**Cause.** With vdd_logic absent both pull-downs are off, so at power-up the latch is a race of
xp1 (charging y) against xp2 (charging z), each gated by the other node, both starting at 0 V. The
weak pull-up (a fraction of a uA) and xn3 (off until y passes Vt) are far too small to decide the
race while vdd is only just above |Vtp|, so z often won first.

**Fix.** MIM caps y-to-vdd and z-to-vss (cap_cmim 4u x 4u, about 25 fF each, about twice each
node's own capacitance): y rides up with vdd and z stays at vss before any MOS conducts, so xp1
turns on first and xp2 stays off; the latch powers up in the sleep state. MOS caps would not do:
at these biases they have no inversion layer. Cost: en driver delay 2.1 ns tt, 3.6 ns ss_hot.

The bench `startup` holds it as the row enable_without_logic_supply: en3 stays at 5.6 nV or less
at every corner of the CI run, and at 1.7 pV at the crossing ss_cold_hv (doc/crossings.md).
