# codes: the 511-weight DC sweep is slow, and timed out at ss_cold

**Seen.** The first whole signoff run (every corner, 30 mismatch samples) spent 41 minutes on its
spec checks, most of it in the `codes` bench:

- its nested `.dc` sweep took about 4 minutes at tt;
- it took 10 to 16 minutes in several mismatch samples;
- at ss_cold it had not finished within the run's time limit;
- the operating point of the whole circuit failed on its own: gmin stepping, source stepping and
  the transient fallback all failed.

**Cause, as far as it was traced.** The numbers below are Newton iterations, counted with
`rusage` in scratch decks:

- The drivers' ratioed latches. With 4u pull-downs, one latch flip took about 24 iterations at
  tt and about 140 at ss -40 C. Those pull-downs sank only 2.3x the cross pmos's current there.
- Sweep order. The weight was the inner sweep, so every latch flipped twice per weight.
- Drivers and op-amp together. Each alone is quick: the analog blocks with ideal gate sources
  take 5 iterations a point at every corner and in mismatch samples, and the drivers alone about
  20. Together, some corners and some mismatch samples fall into a regime of 100 to 1000
  iterations a point, with gmin stepping at many points. Which cases do this changed with small
  details: initial guesses, `rshunt`, and which sign the weight had. No single cause was found:
  - it was not the kit buffers, the drivers' MIM caps, the 0.5 Ohm supply wiring, reltol or gmin;
  - `itl2` up to 400 did not help;
  - `.nodeset` guesses in mul_top helped at tt and in the samples but made ss_cold slow, because
    ngspice applies them again at each point of a `.dc`;
  - transient stepping of the weights was no quicker: at ss_cold about 250 time points per weight
    change.

**Fix so far.**
- The weight drivers' pull-downs are now 12u: about 7x the pmos's current at ss -40 C, and 17
  iterations a flip at both tt and ss -40 C.
- The input is now the inner sweep and the weight the outer one, so the latches flip 511 times.
- The `.nodeset` guesses were taken out of mul_top. They now sit in `benches/inc/op_guess.inc`,
  which func, ac, thd, step and noise include. `codes` does not, and neither does `stab`,
  whose operating point failed with them at ss_cold. Without them the operating point of `step`
  failed at tt.
- The `codes` deck carries `rshunt` (10 TOhm). Without it the first operating point failed at tt;
  with 1 TOhm the sweep stopped at ss_cold, at the step from -1 to negative zero.
  So do `step` (its operating point at tt) and `startup`.
- In `startup`, without it a start-up transient at ss_cold
  stopped with "timestep too small" while vdd ramped. It is not a global option: with it,
  the operating point of `stab` failed at ss_hot, and with the guesses in `stab` too, at
  ss_cold.
- The sweep stops at negative zero (s = 1, m = 0) between -1 and 0, so the sign selector's
  drivers and the magnitude's never switch at the same point. In one mismatch sample of the
  whole run, the step from -1 to 0 was the point where every fallback failed.
- The bench may run for up to 60 minutes.

At tt a sweep now takes about a minute. The slow regime is still open: in some mismatch samples
and at some corners a sweep still takes 10 minutes or more, and that sets CI's run time (about
30 minutes for the whole run on 8 cores). The operating point of the whole circuit is fragile in
general: which benches need which aid changed from corner to corner. The project's own list says
so (`signoff/pending`, row ci-time).
