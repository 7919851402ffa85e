# mul_ota: no sleep operating point at ss, -40 C

**Seen.** CI run of the first whole multiplier: bench `wake` at ss_cold (ss, 2.97 V, -40 C) gave no
value. Its first operating point, asleep (en = 0), failed in ngspice: dynamic and true gmin
stepping, source stepping and the transient fallback all failed, with every node NaN at the end.
The same deck at 85 C, and awake at -40 C, converged.

**Cause.** In sleep each pmos mirror had two off devices in series: its supply switch (gate en3b =
vdd) and the mirror itself (gate ibn pulled to vdd). The node between them (va, vsp, vsn, sr, vc)
and the two pair tails (tail, ctail, between an off mirror and a pair whose drains are pulled to
vss) were held only by leakage, which at -40 C is below 1e-18 A: their level was undefined and the
Newton matrix was near singular.

**Fix.** The series supply switches are gone: pulling ibn to vdd already turns every mirror off,
and the sleep current stays in the nA range (row sleep_current). Two 1u/0.45u nmos pull tail and
ctail to vss in sleep, so every node of the cell has a driven level asleep. The enable line en3b
lost about 0.7 pF of switch gates. Result: `signoff sim signoff/multiplier.toml wake --corner
ss_cold` converges and gives wake 131 ns at w = 0, sleep current 3.4 nA (85 C).

**Later.** The tails are now held at dump, not vss, by 2u switches (see "mul_ota: both outputs rose
by 0.9 V at wake"). The enable lines carry about 25 fF on en3b (clamps and pull-downs) and about
5 fF on en3.
