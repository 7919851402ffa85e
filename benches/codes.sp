* codes: all 511 weights at +1 V and -1 V DC differential input, whole multiplier on transistors
*
* One nested .dc sweep (design review R9): the outer sweep steps the signed weight from -255 to
* +255, decoded on the bench side ahead of the kit buffers, with a stop at negative zero (s = 1,
* m = 0) between -1 and 0, so that the sign selector and the magnitude never switch at the same
* point; the inner sweep sets the input to -1 V, then +1 V, at each weight. Each point starts from
* the last. (Weight outside, input inside: the drivers' latches flip once per weight, and a flip
* costs ngspice about 20 Newton iterations.) The sweep writes the output and every driver output;
* the post script (scripts/measure.py codes) counts points where a driver is off its rail or in the
* wrong state (bad_points), and, only if there are none, gives the code error, the DNL of each
* fixed-input transfer and of their half-difference, and the gain error. Negative zero is checked
* for its driver levels and left out of the transfer.
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4
* 10 TOhm from every node to ground: the first point's operating point starts with every driver
* output unknown, so the ladders' nodes float behind off transmission gates; without it that
* operating point failed at tt (gmin stepping, source stepping and the transient fallback), and
* with 1 TOhm the sweep failed at ss_cold. 1.65 V / 10 TOhm = 0.17 pA moves no figure.
.option rshunt=1e13

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 1
* the swept index idx runs -256..255: -256..-2 are the weights -255..-1, -1 is negative zero
* (code -0.5), 0..255 the weights 0..255
Vidx idx 0 dc 0
Bcode code 0 V = v(idx) < -1.5 ? v(idx)+1 : (v(idx) < -0.5 ? -0.5 : v(idx))
* the differential input, split +-1/2 about VCM
Vind vind 0 dc 1
Einp inp_s vcm_s vind 0 0.5
Einn inn_s vcm_s vind 0 -0.5

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(code) v(outp) v(outn) v(vind) v(vdd) v(xtop.xsplit.sgn) v(xtop.xsplit.sgnb) v(xtop.xsplit.b7) v(xtop.xsplit.b6) v(xtop.xsplit.b5) v(xtop.xsplit.b4) v(xtop.xsplit.b3) v(xtop.xsplit.b2) v(xtop.xsplit.b1) v(xtop.xsplit.b0) v(xtop.xsplit.bb7) v(xtop.xsplit.bb6) v(xtop.xsplit.bb5) v(xtop.xsplit.bb4) v(xtop.xsplit.bb3) v(xtop.xsplit.bb2) v(xtop.xsplit.bb1) v(xtop.xsplit.bb0) v(xtop.xsplit.en3) v(xtop.xsplit.en3b)
dc vind -1 1 2 vidx -256 255 1
wrdata codes.dat v(code) v(vind) v(outp) v(outn) v(vdd) v(xtop.xsplit.sgn) v(xtop.xsplit.sgnb) v(xtop.xsplit.b7) v(xtop.xsplit.b6) v(xtop.xsplit.b5) v(xtop.xsplit.b4) v(xtop.xsplit.b3) v(xtop.xsplit.b2) v(xtop.xsplit.b1) v(xtop.xsplit.b0) v(xtop.xsplit.bb7) v(xtop.xsplit.bb6) v(xtop.xsplit.bb5) v(xtop.xsplit.bb4) v(xtop.xsplit.bb3) v(xtop.xsplit.bb2) v(xtop.xsplit.bb1) v(xtop.xsplit.bb0) v(xtop.xsplit.en3) v(xtop.xsplit.en3b)
.endc
.end
