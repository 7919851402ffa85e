* codes: all 511 weights at +1 V and -1 V DC differential input, whole multiplier on transistors
* ----------------------------------------------------------------------------------------------
* codes.sp: static transfer over every weight
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.include inc/drv_force.inc
.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4 klu
* KLU because the extracted core's coupling capacitors fill the matrix: 18 s a sweep, not 76 s

* supplies and enable
Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 1

* weight index: -256..-2 are the weights -255..-1, -1 is negative zero (s = 1, m = 0, code -0.5)
* and 0..255 the weights 0..255. Negative zero keeps the sign and the magnitude from switching at
* the same point.
Vidx idx 0 dc 0
Bcode code 0 V = v(idx) < -1.5 ? v(idx)+1 : (v(idx) < -0.5 ? -0.5 : v(idx))

* inner step vj: 0 forced point, 1 measured at -1 V, 2 measured at +1 V
* The forced point only carries the drivers to their new state; its output is never read.
Vvj vj 0 dc 0
Bgf gf 0 V = v(vj) < 0.5 ? 1m : 0
Bvind vind 0 V = v(vj) < 1.5 ? -1 : 1
Einp inp_s vcm_s vind 0 0.5
Einn inn_s vcm_s vind 0 -0.5

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vj) v(code) v(outp) v(outn) v(vind) v(vdd) v(xtop.xsplit.sgn) v(xtop.xsplit.sgnb) v(xtop.xsplit.b7) v(xtop.xsplit.b6) v(xtop.xsplit.b5) v(xtop.xsplit.b4) v(xtop.xsplit.b3) v(xtop.xsplit.b2) v(xtop.xsplit.b1) v(xtop.xsplit.b0) v(xtop.xsplit.bb7) v(xtop.xsplit.bb6) v(xtop.xsplit.bb5) v(xtop.xsplit.bb4) v(xtop.xsplit.bb3) v(xtop.xsplit.bb2) v(xtop.xsplit.bb1) v(xtop.xsplit.bb0) v(xtop.xsplit.en3) v(xtop.xsplit.en3b)
dc vvj 0 2 1 vidx -256 255 1
wrdata codes.dat v(vj) v(code) v(vind) v(outp) v(outn) v(vdd) v(xtop.xsplit.sgn) v(xtop.xsplit.sgnb) v(xtop.xsplit.b7) v(xtop.xsplit.b6) v(xtop.xsplit.b5) v(xtop.xsplit.b4) v(xtop.xsplit.b3) v(xtop.xsplit.b2) v(xtop.xsplit.b1) v(xtop.xsplit.b0) v(xtop.xsplit.bb7) v(xtop.xsplit.bb6) v(xtop.xsplit.bb5) v(xtop.xsplit.bb4) v(xtop.xsplit.bb3) v(xtop.xsplit.bb2) v(xtop.xsplit.bb1) v(xtop.xsplit.bb0) v(xtop.xsplit.en3) v(xtop.xsplit.en3b)
.endc
.end
