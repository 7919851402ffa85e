# mul_ota: loaded DC gain only 70 dB at w = 255

**Seen.** First cut, tt, open-loop gain loaded by the feedback legs and the 2.41 kOhm ladder
(w = 255): 70.0 dB, so below 70 dB at the slow corners (the loop-gain row needs >= 70 dB at every
corner: noise gain 2.7 then costs <= 0.09% of gain).

**Cause.** The stage-2 nmos drivers at L = 0.45u have ro of only 4.8 kOhm at 800 uA (gds 208 uS);
with the 6.4 kOhm feedback load stage 2 gave a gain of 24.

**Fix.** nmos cascodes (xn7a/xn7b) on the drivers, gate on the `vcm` sense line (a gate only, no DC
current; ready at wake with no bias to charge). Their sources sit at VCM - Vgs, which leaves the
drivers >= 0.5 V and the cascodes Vgs - 0.5 V at the lowest output. Loaded gain at w = 255 is now
77.8 dB tt, 76.8 dB ss_hot; at w = 0, 91 dB. Stage-2 current went down from 800 to 750 uA a side
at the same time, for the 2.2 mA budget.

**Supply current.** From ibn = 50 uA the cell draws, at tt, 50 uA in the reference, 300 uA in the
tail, 2 x 6.25 uA in the bleeds, 156 uA in the CMFB and 2 x 750 uA in stage 2. That is about
2.03 mA from vdd in all (2.26 mA in the scratch benches, whose bias stand-in gives more).
