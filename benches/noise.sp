* noise: output noise at weight +255, 1 kHz to 20 MHz
* ----------------------------------------------------------------------------------------------
* noise.sp: integrated output noise from .noise
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.include inc/op_guess.inc
* weight and enable at the first operating point, for the drivers' guesses
.param w0=255 en0=1
.include inc/drv_guess.inc
.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 1
Vcode code 0 dc 255
Vinp inp_s vcm_s dc 0 ac 1
Vinn inn_s vcm_s dc 0

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* The multiplier holds no clock during a product, so .noise of the settled circuit stands for
* its noise.
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
noise v(outp,outn) vinp dec 20 1k 20meg 0
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
