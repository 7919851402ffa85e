* step: weight update settling, 0 to +128 at +1 V
* ----------------------------------------------------------------------------------------------
* step.sp: weight-update settling and glitch
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.include inc/op_guess.inc
* weight and enable at the first operating point, for the drivers' guesses
.param w0=0 en0=1
.include inc/drv_guess.inc
.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4 klu
* 1 TOhm from every node to ground: with the weight at 0 the ladders' nodes hang behind
* transmission gates that the first Newton iterations see off; without it the operating point at tt
* failed (gmin stepping, source stepping and the transient fallback). 1.65 pA against 125 uA.
.option rshunt=1e12

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 1
Vcode code 0 PWL(0 0 100n 0 100.001n 128)
Vinp inp_s vcm_s dc 0.5
Vinn inn_s vcm_s dc -0.5

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* The weight lines step at 100 ns ahead of the kit buffers, so the drivers' delay counts. The final
* value is the mean of the last 100 ns.
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn)
tran 0.1n 500n 0 0.2n
wrdata step.dat v(outp) v(outn)
.endc
.end
