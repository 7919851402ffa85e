* ac: differential bandwidth at weight +255
* ----------------------------------------------------------------------------------------------
* ac.sp: small-signal bandwidth at full weight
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
Vinp inp_s vcm_s dc 0 ac 0.5
Vinn inn_s vcm_s dc 0 ac -0.5

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* bw_mhz: -3 dB of v(outp) - v(outn) against 1 kHz; peak_db: largest rise above it
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
save v(outp) v(outn)
ac dec 40 1k 1g
let g = vdb(outp,outn)
meas ac g0 find g at=1k
let gn = g - g0
meas ac f3 when gn=-3 fall=1
meas ac gpk max gn
let bw_mhz = f3/1e6
let peak_db = gpk
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"
* response for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata ac.dat gn
.endc
.end
