# phase: the response spreads over the weights

**Seen.** The bench `phase` takes H(w) = (outp - outn) / ((w/256)(inp - inn)) at each weight. On
the first drawn core, extracted, at tt, its phase spanned 4.30 deg over the 510 weights w != 0 at
5 MHz and 16.3 deg at 20 MHz, |H| at 20 MHz spanned 16.0 %, w = +1 and -1 differed by 0.80 deg at
5 MHz, and the w = 0 feedthrough was -69.8 dB (`make phase-records` on that core). The aim of
1 deg at 5 MHz and 4 deg at 20 MHz is missed at every corner.

**Cause.** Two effects add up.

1. The loop. The legs that a weight switches on look into the ladder, whose other legs sit at
   dump, so the conductance G(w) that they put on the summing node depends on the bit pattern. The
   noise gain NG = 1 + Rf G(w) is 1 at w = 0, 1.67 for any single bit, 2.66 at 255 and 3.53 at
   most (w = 213). The summing-node capacitance also grows with every leg that is on, from
   0.85 pF at w = 0 to 3.8 pF at 255 (core deck of the model, `signoff sim
   signoff/multiplier.toml model --corner tt`), with about 0.97 pF of op-amp input on top. The
   closed loop divides H by 1 + NG(f)/A(f), so its lag follows NG f / GBW. With a one-pole op-amp
   of 131 MHz (the model's op-amp deck at tt), Cf = 1 pF, 0.37 pF per leg and ideal resistors,
   that expression alone spans 4.0 deg at 5 MHz and 14.3 deg at 20 MHz, with its extremes at
   w = 213 and w = 1, where the bench finds them. The schematic core gives 4.16 deg and 14.4 deg
   (`signoff sim signoff/multiplier.toml phase --corner tt --schematic`), so the loop sets nearly
   all of the spread, and the drawn core adds its wiring capacitance.
2. A feedthrough that does not follow the sign of the weight. The first drawn core coupled the
   input pins to the summing nodes unevenly (inp to sumn 1.09 fF, inp to sump 0.42 fF, inn to
   sumn 0.24 fF, inn to sump nothing, from the Cw capacitors of build/pex/mul_core.spice), a net
   0.44 fF that does not reverse with s. It shifts w = +1 and -1 apart and halves with each
   doubling of |w|. The ladder inputs xp and xn reached the summing nodes unevenly too, which
   together with the pins set the feedthrough at w = 0. The schematic core has neither (0.00 deg
   and -146 dB).

**Fix.** The drawn core now routes the Cf top plates to the summing rails symmetrically and over a
vss shield (doc/notes/mul_core-layout.md), which leaves a net input coupling of 0.03 fF. At tt the
+1/-1 difference is 0.055 deg and the feedthrough -90.8 dB, and the 5 MHz spread fell to 4.18 deg
(bench `phase` of the clean-clone CI run of e8edcd9, extracted core). The loop's
share needs about four times the op-amp's GBW to reach 1 deg at 5 MHz, which costs power and
phase margin, so it is not tried. The aim stays in `signoff/pending`.
