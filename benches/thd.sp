* thd: harmonic distortion at 5 MHz, 2 Vpp, weight +255
* ----------------------------------------------------------------------------------------------
* thd.sp: distortion of a full-scale sine
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.include inc/op_guess.inc
* weight and enable at the first operating point, for the drivers' guesses
.param w0=255 en0=1
.include inc/drv_guess.inc
.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4 klu

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 1
Vcode code 0 dc 255
Vinp inp_s vcm_s sin(0 0.5 5meg)
Vinn inn_s vcm_s sin(0 -0.5 5meg)

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* After 200 ns of settling the last 4 periods go to the post script (harmonics 2 to 5).
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn)
tran 0.1n 1000n 200n 0.2n
wrdata thd.dat v(outp) v(outn)
.endc
.end
