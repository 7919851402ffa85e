# codes: the 511-weight DC sweep took too long, and timed out at ss_cold

**Seen.** The first whole signoff run (all corners and 30 mismatch samples) spent 41 minutes
in its spec checks. Most of that time went to the `codes` bench. Its nested `.dc` sweep took
about 4 minutes at tt, and some mismatch samples took 16 minutes or more. At ss_cold it had not
finished after the 30-minute limit. The operating point also failed on its own: gmin stepping,
source stepping and the transient fallback all failed in the whole circuit.

**Cause.** Three things:
- **The drivers' latches.** A DC solve of one ratioed-latch flip took ngspice about 24 Newton
  iterations at tt and about 140 at ss -40 C, often with a fall-back to gmin stepping. The
  pull-downs (4u) sank only 2.3x the cross pmos's current there, so the solve crossed a long,
  strongly regenerative region. The analog blocks alone needed 5 iterations a point.
- **Sweep order.** Weight was the inner sweep, so every latch flipped twice per weight.
- **Starting point.** Without a good initial guess the first point began with the transmission
  gates off, which left the ladders floating (singular matrix).

**Fix.**
- The weight drivers' pull-downs went to 12u: about 7x the pmos at that corner, and 17 iterations
  a flip at both tt and ss -40 C (scratch: one driver, 100 flips).
- The sweep now has the input inside and the weight outside, so the latches flip 511 times.
- mul_top carries `.nodeset` initial guesses for the op-amp's nodes, the outputs and the summing
  nodes.
- `rshunt`, tried as a convergence aid, was dropped: it doubled the iterations.
