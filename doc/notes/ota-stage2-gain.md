# mul_ota: loaded DC gain only 70 dB at w = 255

**Seen.** First cut, tt, open-loop gain loaded by the feedback legs and the 2.41 kOhm ladder
(w = 255): 70.0 dB, and less at the slow corners, against the aim of 70 dB at every corner (at a
noise gain of 2.66 that costs at most 0.09 % of gain).

**Cause.** The stage-2 nmos drivers at L = 0.45u have an ro of only 4.8 kOhm at 800 uA, so with
the 6.4 kOhm feedback load stage 2 gave a gain of about 24.

**Fix.** nmos cascodes (xn7a/xn7b) on the drivers, gate on the `vcm` sense line (a gate only, no
DC current, ready at wake with no bias to charge). Their sources sit at VCM - Vgs, which leaves the
drivers at least 0.5 V and the cascodes Vgs - 0.5 V at the lowest output. Stage 2 went from 800 to
750 uA a side at the same time, for the 2.2 mA budget. The loaded gain is measured by the model's
op-amp deck at each corner (doc/model.md).
