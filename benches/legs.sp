* legs: spread of the corrected legs against the termination leg, core alone
* ----------------------------------------------------------------------------------------------
* legs.sp: corrected leg resistance, rppd plus its TG
* ----------------------------------------------------------------------------------------------
* Each leg is read from its ladder node (np_k, nn_k) to the summing node with that leg alone on,
* the termination from np0/nn0 to dump with every leg on and the other ladder idle, and the
* feedback leg from the output to the summing node with both ladders idle. Identical corrected legs
* read the same at any corner; a leg whose TG is not subtracted reads about 1% high.
.include ../cells/mul_core.spice
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-12
.param vd=0.2

* supplies and the VCM level
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlv lv 0 {vdd/2}

* the case index: 0..7 leg k alone on, 8 termination P, 9 termination N, 10 feedback
Vsel sel 0 0
Bon7 on7 0 V = (abs(v(sel)-7) < 0.5 || (v(sel) > 7.5 && v(sel) < 9.5)) ? 1 : 0
Bon6 on6 0 V = (abs(v(sel)-6) < 0.5 || (v(sel) > 7.5 && v(sel) < 9.5)) ? 1 : 0
Bon5 on5 0 V = (abs(v(sel)-5) < 0.5 || (v(sel) > 7.5 && v(sel) < 9.5)) ? 1 : 0
Bon4 on4 0 V = (abs(v(sel)-4) < 0.5 || (v(sel) > 7.5 && v(sel) < 9.5)) ? 1 : 0
Bon3 on3 0 V = (abs(v(sel)-3) < 0.5 || (v(sel) > 7.5 && v(sel) < 9.5)) ? 1 : 0
Bon2 on2 0 V = (abs(v(sel)-2) < 0.5 || (v(sel) > 7.5 && v(sel) < 9.5)) ? 1 : 0
Bon1 on1 0 V = (abs(v(sel)-1) < 0.5 || (v(sel) > 7.5 && v(sel) < 9.5)) ? 1 : 0
Bon0 on0 0 V = (abs(v(sel)-0) < 0.5 || (v(sel) > 7.5 && v(sel) < 9.5)) ? 1 : 0

* gates: sign selector straight, legs from the case
Vsg  sgn  0 {vdd}
Vsgb sgnb 0 0
Bb7 b7 0 V = v(vdd) * v(on7)
Bb6 b6 0 V = v(vdd) * v(on6)
Bb5 b5 0 V = v(vdd) * v(on5)
Bb4 b4 0 V = v(vdd) * v(on4)
Bb3 b3 0 V = v(vdd) * v(on3)
Bb2 b2 0 V = v(vdd) * v(on2)
Bb1 b1 0 V = v(vdd) * v(on1)
Bb0 b0 0 V = v(vdd) * v(on0)
Bbb7 bb7 0 V = v(vdd) * (1 - v(on7))
Bbb6 bb6 0 V = v(vdd) * (1 - v(on6))
Bbb5 bb5 0 V = v(vdd) * (1 - v(on5))
Bbb4 bb4 0 V = v(vdd) * (1 - v(on4))
Bbb3 bb3 0 V = v(vdd) * (1 - v(on3))
Bbb2 bb2 0 V = v(vdd) * (1 - v(on2))
Bbb1 bb1 0 V = v(vdd) * (1 - v(on1))
Bbb0 bb0 0 V = v(vdd) * (1 - v(on0))

* inputs and outputs about VCM; summing nodes and dump held at VCM
Binp  inp  lv V =  {vd} * (v(sel) < 8.5 ? 1 : 0)
Binn  inn  lv V = -{vd} * (v(sel) < 7.5 ? 1 : 0) + {vd} * (abs(v(sel)-9) < 0.5 ? 1 : 0)
Boutp outp lv V =  {vd} * (v(sel) > 9.5 ? 1 : 0)
Boutn outn lv V = -{vd} * (v(sel) > 9.5 ? 1 : 0)
Vsump sump lv 0
Vsumn sumn lv 0
Vdump dump lv 0

xdut inp inn sgn sgnb b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sump sumn outp outn dump vdd vss mul_core

.control
set num_threads=1
save v(sump) v(sumn) v(dump) v(outp) v(outn) i(vsump) i(vsumn) i(vdump)
+ v(xdut.np7) v(xdut.np6) v(xdut.np5) v(xdut.np4) v(xdut.np3) v(xdut.np2) v(xdut.np1) v(xdut.np0)
+ v(xdut.nn7) v(xdut.nn6) v(xdut.nn5) v(xdut.nn4) v(xdut.nn3) v(xdut.nn2) v(xdut.nn1) v(xdut.nn0)
dc vsel 0 10 1

* terminations and feedback legs (a source's current flows from + to - inside it)
let r_tp = (v(xdut.np0)[8] - v(dump)[8]) / i(vdump)[8]
let r_tn = (v(xdut.nn0)[9] - v(dump)[9]) / i(vdump)[9]
let s_fbp = 100 * ((v(outp)[10] - v(sump)[10]) / i(vsump)[10] / r_tp - 1)
let s_fbn = 100 * ((v(outn)[10] - v(sumn)[10]) / i(vsumn)[10] / r_tn - 1)
echo "r_term_p = $&r_tp"
echo "r_term_n = $&r_tn"
echo "leg_spread_fbp_pct = $&s_fbp"
echo "leg_spread_fbn_pct = $&s_fbn"
let worst = (abs(s_fbp) + abs(s_fbn) + abs(abs(s_fbp) - abs(s_fbn))) / 2

* each leg against its side's termination (max(a, b) = (a + b + |a - b|)/2)
foreach k 7 6 5 4 3 2 1 0
  let sp = 100 * ((v(xdut.np$k)[$k] - v(sump)[$k]) / i(vsump)[$k] / r_tp - 1)
  let sn = 100 * ((v(xdut.nn$k)[$k] - v(sumn)[$k]) / i(vsumn)[$k] / r_tn - 1)
  echo "leg_spread_p$k = $&sp"
  echo "leg_spread_n$k = $&sn"
  let worst = (worst + abs(sp) + abs(worst - abs(sp))) / 2
  let worst = (worst + abs(sn) + abs(worst - abs(sn))) / 2
end
echo "leg_spread_pct = $&worst"
.endc
.end
