* wake: power-down, then the enable rises; weights +255 and 0 at +1 V DC input
* ----------------------------------------------------------------------------------------------
* wake.sp: wake time, wake common mode, active and sleep power
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.param vdd=3.3 vdd_logic=1.2 wt=255
* weight and enable at the first operating point (asleep), for the drivers' guesses
.param w0={wt} en0=0
.include inc/drv_guess.inc
.option method=gear reltol=1e-4 klu

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 PWL(0 0 1u 0 1.001u 1)
Vcode code 0 dc {wt}
Vinp inp_s vcm_s dc 0.5
Vinn inn_s vcm_s dc -0.5

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* Asleep for 1 us, then en rises at the bench side. Sleep current is the mean over 0.6..0.95 us
* and active power the last 100 ns of the weight-255 run, both supplies and never the bench's
* bias source. The post script takes wake_ns and vcm_excursion_v from the tables.
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(vcm) v(ibias) i(vdd) i(vdl) v(vdd_s) v(vdl_s)
tran 0.2n 1600n 0 1n
let psup = -(v(vdd_s)*i(vdd) + v(vdl_s)*i(vdl))
let isup = -(i(vdd) + i(vdl))
meas tran p_awake avg psup from=1500n to=1600n
meas tran i_asleep avg isup from=600n to=950n
meas tran vb_sleep avg v(ibias) from=600n to=950n
let p_active_mw = p_awake*1e3
let i_sleep_ua = i_asleep*1e6
let v_ibias_sleep = vb_sleep
echo "p_active_mw = $&p_active_mw"
echo "i_sleep_ua = $&i_sleep_ua"
echo "v_ibias_sleep = $&v_ibias_sleep"
wrdata wake_255.dat v(outp) v(outn) v(vcm)

* weight 0
alterparam wt=0
reset
tran 0.2n 1600n 0 1n
let isup0 = -(i(vdd) + i(vdl))
meas tran i_asleep0 avg isup0 from=600n to=950n
wrdata wake_0.dat v(outp) v(outn) v(vcm)
let i_sleep_w0_ua = i_asleep0*1e6
echo "i_sleep_w0_ua = $&i_sleep_w0_ua"
.endc
.end
