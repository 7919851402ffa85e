* func: the four-quadrant product, weights loaded through the logic
* ----------------------------------------------------------------------------------------------
* func.sp: product error over nine weights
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
Vcode code 0 PWL(0 255 500n 255 500.001n 128 1000n 128 1000.001n 1 1500n 1 1500.001n 0
+ 2000n 0 2000.001n -1 2500n -1 2500.001n -128 3000n -128 3000.001n -255 3500n -255 3500.001n 77
+ 4000n 77 4000.001n -200)
* vin = +1 V in the first half of each slot, -1 V in the second
Vinp inp_s vcm_s PWL(0 0.5 249n 0.5 250n -0.5 499n -0.5 500n 0.5 749n 0.5 750n -0.5 999n -0.5
+ 1000n 0.5 1249n 0.5 1250n -0.5 1499n -0.5 1500n 0.5 1749n 0.5 1750n -0.5 1999n -0.5
+ 2000n 0.5 2249n 0.5 2250n -0.5 2499n -0.5 2500n 0.5 2749n 0.5 2750n -0.5 2999n -0.5
+ 3000n 0.5 3249n 0.5 3250n -0.5 3499n -0.5 3500n 0.5 3749n 0.5 3750n -0.5 3999n -0.5
+ 4000n 0.5 4249n 0.5 4250n -0.5 4499n -0.5)
Vinn inn_s vcm_s PWL(0 -0.5 249n -0.5 250n 0.5 499n 0.5 500n -0.5 749n -0.5 750n 0.5 999n 0.5
+ 1000n -0.5 1249n -0.5 1250n 0.5 1499n 0.5 1500n -0.5 1749n -0.5 1750n 0.5 1999n 0.5
+ 2000n -0.5 2249n -0.5 2250n 0.5 2499n 0.5 2500n -0.5 2749n -0.5 2750n 0.5 2999n 0.5
+ 3000n -0.5 3249n -0.5 3250n 0.5 3499n 0.5 3500n -0.5 3749n -0.5 3750n 0.5 3999n 0.5
+ 4000n -0.5 4249n -0.5 4250n 0.5 4499n 0.5)

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* Each weight is held 500 ns, +1 V for the first half and -1 V for the second. The output is
* averaged over the last 28 ns of each half and compared with (w/256) vin, in % of the 1 V FS.
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
save v(outp) v(outn)
tran 0.5n 4500n
let vd = v(outp) - v(outn)
* each point: the mean over the last 28 ns of its half slot, against (w/256) vin
meas tran y_wp255_p1 avg vd from=220n to=248n
let err_wp255_p1 = abs(y_wp255_p1 - (255/256)*(1))*100
meas tran y_wp255_m1 avg vd from=470n to=498n
let err_wp255_m1 = abs(y_wp255_m1 - (255/256)*(-1))*100
meas tran y_wp128_p1 avg vd from=720n to=748n
let err_wp128_p1 = abs(y_wp128_p1 - (128/256)*(1))*100
meas tran y_wp128_m1 avg vd from=970n to=998n
let err_wp128_m1 = abs(y_wp128_m1 - (128/256)*(-1))*100
meas tran y_wp1_p1 avg vd from=1220n to=1248n
let err_wp1_p1 = abs(y_wp1_p1 - (1/256)*(1))*100
meas tran y_wp1_m1 avg vd from=1470n to=1498n
let err_wp1_m1 = abs(y_wp1_m1 - (1/256)*(-1))*100
meas tran y_wp0_p1 avg vd from=1720n to=1748n
let err_wp0_p1 = abs(y_wp0_p1 - (0/256)*(1))*100
meas tran y_wp0_m1 avg vd from=1970n to=1998n
let err_wp0_m1 = abs(y_wp0_m1 - (0/256)*(-1))*100
meas tran y_wm1_p1 avg vd from=2220n to=2248n
let err_wm1_p1 = abs(y_wm1_p1 - (-1/256)*(1))*100
meas tran y_wm1_m1 avg vd from=2470n to=2498n
let err_wm1_m1 = abs(y_wm1_m1 - (-1/256)*(-1))*100
meas tran y_wm128_p1 avg vd from=2720n to=2748n
let err_wm128_p1 = abs(y_wm128_p1 - (-128/256)*(1))*100
meas tran y_wm128_m1 avg vd from=2970n to=2998n
let err_wm128_m1 = abs(y_wm128_m1 - (-128/256)*(-1))*100
meas tran y_wm255_p1 avg vd from=3220n to=3248n
let err_wm255_p1 = abs(y_wm255_p1 - (-255/256)*(1))*100
meas tran y_wm255_m1 avg vd from=3470n to=3498n
let err_wm255_m1 = abs(y_wm255_m1 - (-255/256)*(-1))*100
meas tran y_wp77_p1 avg vd from=3720n to=3748n
let err_wp77_p1 = abs(y_wp77_p1 - (77/256)*(1))*100
meas tran y_wp77_m1 avg vd from=3970n to=3998n
let err_wp77_m1 = abs(y_wp77_m1 - (77/256)*(-1))*100
meas tran y_wm200_p1 avg vd from=4220n to=4248n
let err_wm200_p1 = abs(y_wm200_p1 - (-200/256)*(1))*100
meas tran y_wm200_m1 avg vd from=4470n to=4498n
let err_wm200_m1 = abs(y_wm200_m1 - (-200/256)*(-1))*100
compose errs values $&err_wp255_p1 $&err_wp255_m1 $&err_wp128_p1 $&err_wp128_m1 $&err_wp1_p1 $&err_wp1_m1 $&err_wp0_p1 $&err_wp0_m1 $&err_wm1_p1 $&err_wm1_m1 $&err_wm128_p1 $&err_wm128_m1 $&err_wm255_p1 $&err_wm255_m1 $&err_wp77_p1 $&err_wp77_m1 $&err_wm200_p1 $&err_wm200_m1
let mult_err_pct = vecmax(errs)
echo "mult_err_pct = $&mult_err_pct"
.endc
.end
