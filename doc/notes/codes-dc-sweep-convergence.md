# codes: the 511-weight DC sweep was slow, and timed out at ss_cold

**Seen.** In the first whole signoff run the nested `.dc` of `codes` took about 4 minutes at tt,
10 to 16 minutes in several mismatch samples, and did not finish at ss_cold. At many points the
sweep fell back to a full operating point (gmin stepping, then the transient one).

**Cause.** The slow points are the flips of the weight drivers' ratioed latches, with the real
drivers on the gates of the transmission gates and the real op-amp in the loop together. There
the Newton iteration cycles instead of converging, and more iterations (`itl2`) do not help.
`.nodeset` guesses cannot help a sweep, because ngspice applies them again at every point.

**Fix.** The sweep steps an inner source `vj` through 0, 1 and 2 at every weight
(`benches/codes.sp`). At vj = 0, behavioural conductances of 1 mS on the bench side
(`benches/inc/drv_force.inc`) pull every node of each weight driver to the state of the decoded
bit. At vj = 1 and 2, the measured points at -1 V and +1 V, their conductance is exactly 0. The
post script drops the forced points and refuses a sweep whose forced and measured points do not
pair up (`measured_points` in `scripts/measure.py`). The weight is the outer sweep, the sweep
stops at negative zero between -1 and 0 so that the sign driver never flips with the magnitude's,
and the weight drivers' pull-downs are 12u, about 7 times the cross pmos's current at ss, -40 C.

The benches that start from an operating point take corner-tracking guesses
(`benches/inc/op_guess.inc`, `benches/inc/drv_guess.inc`) and, as the last fallback,
`optran 1 1 1 5n 4u 0`: 4 us of transient in 5 ns steps without a supply ramp. A ramped transient
gave operating points whose bias line sat off its DC value, and 50 ns steps stopped on "timestep
too small".

The table gives the sweep's time before and after the forced point (schematic core,
`signoff sim signoff/multiplier.toml codes`, one core a run).

| run            | before           | forced point    |
|----------------|------------------|-----------------|
| tt             | about 1 min      | 22 s            |
| ss_cold        | 407 s            | 35 s            |
| ff_cold        | 1273 s           | 25 s            |
| 30 samples, tt | 1 to 7.5 min each | 24 to 35 s each |

The figures did not move (code error 0.160 % FS at tt, 0.203 % FS at ff_cold).
