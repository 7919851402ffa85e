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

**Later: what the slow regime is, and the failures at code 0.**
- Scratch runs of the codes deck at ss_cold (13 min, about 180 fallbacks to a full operating
  point): with ideal gate sources in place of the nine weight drivers the same sweep took 15 s and
  gave the same figures (code error 0.13723 % FS, DNL -0.0275 LSB); the drivers alone (core and
  op-amp replaced by resistors) 14 s; real drivers driving dummy loads while ideal sources drove the
  core, 27 s. The slow points need the real drivers on the transmission-gate gates and the real
  op-amp together.
- With the sweep in Gray order (one driver flips a point) about half of the points still fell
  back, so it is every flip, not the carries. `itl2` = 1000 did not help: the Newton iteration
  cycles rather than converging slowly.
- The kit's hv MOS models have impact ionisation on (swimpact = 1). In a scratch copy of the
  models with it off, the Gray-order test fell from 11 fallbacks to 3 and ran twice as fast;
  with gate current off (swigate = 0) nothing changed. So the Newton overshoot of a flipping driver,
  through the impact-ionisation current of devices pushed far out of range, is the likely
  mechanism. The product benches keep the kit's models as they are.
- In the first run with the lower-offset op-amp, 3 of 30 mismatch samples stopped at the same
  point, code 0 after negative zero at vin = -1 V: only the sign driver flips there and the ladders'
  nodes stay where they were, yet gmin stepping, source stepping and ngspice's transient fallback
  all failed.

**Fix.**
- Guesses for every awake bench, written against the corner's vdd and VCM
  (`benches/inc/op_guess.inc`), and for the drivers' nodes from the weight and enable at the first
  operating point (`benches/inc/drv_guess.inc`; each deck sets w0 and en0). The old guesses put the
  op-amp's cascode sources at their tt value, 0.75 V; at ss_hot they sit at 0.58 V, and from there
  `stab` at w = 0 failed Newton, gmin and source stepping, even with ideal gate sources in place of
  the drivers and guesses for every core node; with the true values of c5p/c5n alone added it
  converged in 57 iterations. `wake` asleep at ss_cold (w = 0) failed likewise with real drivers
  and converged with ideal ones; with the drivers' guesses it takes 90 Newton iterations. In the
  whole run with both files, `stab`, `ac` and `func` converge directly at all four corners, `wake`
  needs dynamic gmin stepping at ss_cold and ff_cold, and `step` at ff_cold still ends in the
  transient fallback once (its operating point at w = 0).
- Every bench sets ngspice's last fallback to `optran 1 1 1 5n 4u 0` (4 us: the circuit starts in
  1.5 us; on the ff_cold short deck 4 us and 10 us gave the same outputs to 1e-9 V, in 9 s less). Tried on the failing cases
  (short codes decks of ff_cold and sample 6 around code 0; `stab` at ss_hot with the old guesses,
  whose direct operating point gives 63.65 / 70.17 deg at w = 0):
  - 50 ns steps (first setting): "timestep too small" at node vdd; a whole signoff run lost
    code_error at ss_cold and ff_cold, dnl in samples 6, 14 and 18, and settling at ff_cold;
  - 5 ns or 1 ns steps after a 3 us supply ramp: converged, but `stab` read 59.60 deg from a point
    whose bias line sat 70 mV off its DC value; with a 10 us ramp, a 4.9 MHz crossover: wrong points;
  - 5 ns or 1 ns steps without a ramp: converged everywhere, and `stab` read 63.65 / 70.17 deg, the
    direct operating point's figures.
  signoff notes every run that used the fallback. `codes` cannot take guesses (ngspice applies
  them at each point of a sweep), so its sweep still falls back at many points in some corners
  and samples; its post script checks every driver's level at every point (bad_points).
- `stab` now includes the guesses like the other awake benches.

The root of the slow regime is not cured (row ci-time). In the from-scratch failures ngspice
reported singular matrices at rppd internal nodes, whose r3_cmc model turns nonlinear at the large
excursions of a diverging iteration.

**Cure: a forced point ahead of each weight.** The sweep now steps an inner source `vj` through
0, 1 and 2 at every weight (`benches/codes.sp`). At vj = 0 bench-side behavioural conductances of
1 mS (`benches/inc/drv_force.inc`) pull every node of each weight driver (inb, y, z, zb, yb and both
outputs) to the state that the decoded bit asks for. At vj = 1 and 2, the measured points at -1 V
and +1 V, their conductance is exactly 0, so they carry no current. The post script drops the
forced points unread and refuses a sweep whose forced and measured points do not pair up
(`measured_points` in `scripts/measure.py`, with tests). `rshunt` and the transient fallback are
gone from this deck.

Run times of the sweep (schematic, `signoff sim signoff/multiplier.toml codes`, one core a run):

| run            | before (landed deck)   | now   |
|----------------|------------------------|-------|
| tt             | about 1 min            | 22 s  |
| ss_hot         | not recorded           | 27 s  |
| ss_cold        | 407 s                  | 35 s  |
| ff_cold        | 1273 s                 | 25 s  |
| 30 samples, tt | 1 to 7.5 min each      | 24 to 35 s each |
| all 34 sweeps  | about 95 min           | 15.3 min |

Each sweep now needs one gmin stepping (its first point) and no transient fallback. The figures
are those of the old deck: code error 0.160 % FS at tt, 0.203 % FS at ff_cold, 0.122 % FS at
ss_cold and 0.110 % FS at ss_hot; the worst DNL over the 30 samples is -0.2999 LSB (sample 27),
as before.

**Run times with the core extracted.** With the drawn core extracted (merged fingers, KLU), the
benches were timed by the deck and log times of each run that `.ci/run` prints, with the same benches and
cells, each from a clean clone:

| run | codes, 34 sweeps | worst codes sweep | all benches | longest run | signoff run, wall |
|-----|------------------|-------------------|-------------|-------------|-------------------|
| `.ci/run`, 8 cores, first clean clone | 1037 s | 41 s (ff_cold) | 2503 s | 96 s (startup, ss_cold) | 340 s (CI 477 s) |
| `taskset -c 0,1 signoff run signoff/multiplier.toml`, 2 cores | 865 s | 28 s (ss_cold) | 1896 s | 73 s (startup, ff_cold) | 978 s |
| `.ci/run`, 8 cores, second clean clone | 868 s | 25 s (every corner) | 2039 s | 78 s (startup, ss_cold) | 272 s (CI 379 s) |

A run's time stretches when eight share the machine, so the same benches counted 2503 s and
2039 s in two clean-clone CI runs on 8 cores, and 1896 s on 2. Every figure was the same in all
three. No run took over 10 minutes and CI stayed under 30 minutes in every case. The benches' total
was under 40 single-core minutes in the second CI run and on 2 cores, and over it (41.7
minutes) in the first CI run. The wake bench's largest step went from 0.5 ns to 1 ns before these runs. Its
figures moved by at most 0.1 ns, and its time fell from 397 s to 265 s on 8 cores.
