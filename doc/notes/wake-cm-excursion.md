# mul_ota: both outputs rose by 0.9 V at wake

**Seen.** Bench `wake`, schematic: within 15 ns of the enable edge both outputs rose together by
0.84 to 0.99 V, to about 2.5 V at ss_cold (VCM 1.485 V), stayed there about 30 ns, came back and
undershot by 0.44 V before settling. The post script now prints the peak as `vcm_excursion_v`, the
largest |(outp + outn)/2 - vcm| after the edge.

| corner | vcm_excursion_v, w = 0 | w = 255 | wake_ns |
|---|---|---|---|
| tt | 0.864 V | 0.838 V | 96.4 |
| ss_cold | 0.990 V | 0.936 V | 149.4 |

**Cause.** A copy of the deck that saves the op-amp's inner nodes (tt, w = 0) shows three steps:
- ibn falls from vdd within 10 ns of en3, so the stage-2 sources xp6a/xp6b (2 x 750 uA) come on at
  once. The drivers' gates x1p/x1n start at 0 V (pulled down in sleep) and stage 1 has no current
  yet, so nothing sinks the outputs until their rise, coupled through Cc, lifts x1p/x1n to the
  drivers' Vgs (0.77 V). That takes about 0.8 V at the outputs.
- The tails (tail, ctail) were pulled to vss in sleep. The input and CMFB pairs have their wells on
  the tails, so each tail's 2.4 V step at wake coupled into the summing nodes and into vcms.
- With the summing nodes near 2.7 V the input pair is cut off (its tail would have to sit above
  vdd), and stage 1 gives only the bleeds' 7 uA. The outputs come down slowly, and ncm, discharged
  in sleep, rises late and overshoots, which gives the undershoot.

**Tried.** Scratch copies of the wake deck with mul_ota changed, tt:

| change | w = 0 | w = 255 | wake_ns |
|---|---|---|---|
| none | 0.864 V | 0.838 V | 96.4 |
| 21 kOhm rppd into the xp6 gates | 0.707 V | 0.457 V | 87.2 |
| 52 kOhm | 0.722 V | 0.713 V | 102.9 |
| 104 kOhm | 0.732 V | 0.791 V | 160.8 |
| tails held at dump in sleep | 0.857 V | 0.794 V | 73.2 |
| tails at dump, 21 kOhm | 0.554 V | 0.476 V | 71.9 |
| tails at dump, 104 kOhm | 0.595 V | 0.663 V | 161.7 |
| tails at dump, 52 kOhm, ncm not pulled down | 0.567 V | 0.624 V | 107.4 |

A larger resistor lets the drivers pull both outputs down before xp6 conducts (-0.6 V for 40 ns
at 104 kOhm). Holding the pairs' tails at their awake level in sleep would turn the pairs on.

**Fix.** The tails are held at dump in sleep (Vsg = 0, so the pairs stay off), and xp6a/xp6b take
their gate through 21 kOhm (rppd 0.5u x 40u, no DC current, noise common to both sides). With 1u
tail switches the start-up transient at ss_cold (vdd ramped after vdd_logic) stopped on "timestep
too small" at 1.248 us, in a smooth stretch of the waveform. Either change alone ran, and with 2u
switches the pair runs. The excursion and wake time after the fix follow (`signoff sim
signoff/multiplier.toml wake stab ac step func startup thd noise ron --corner
tt,ss_cold,ss_hot,ff_cold --samples 0`, schematic).

| corner | vcm_excursion_v, w = 0 | w = 255 | wake_ns |
|---|---|---|---|
| tt | 0.564 V | 0.476 V | 71.7 |
| ss_cold | 0.637 V | 0.439 V | 84.2 |
| ss_hot | 0.587 V | 0.431 V | 87.4 |
| ff_cold | 0.537 V | 0.526 V | 64.1 |

The same run met every row it holds at these corners, and the noise stretch row is missed at
ss_hot as before. The resistor is outside both loops and carries no DC current, so bandwidth,
distortion, noise and the code sweep are not moved by it. At tt the CM phase margin went from 67.6
to 69.5 deg, with the core unchanged.

**Still open.** About 0.55 V remains, because the drivers' gates still start from 0 V. Holding
x1p/x1n near the drivers' Vgs in sleep would draw current from dump through the clamps.
