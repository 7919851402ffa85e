* serial: two weights loaded through the serial loader's gate netlist at 1 MHz
* ----------------------------------------------------------------------------------------------
* serial.sp: product after each serial load, held while shifting
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include ../build/loader/mul_loader.spice
.include inc/bench_io.inc
.include inc/loader_lines.inc
.include ../build/loader/mul_loader_reset.inc
.include inc/op_guess.inc
* The first operating point is asleep with the loader out of reset, holding weight 0 in the
* guesses. Awake at weight 0 the point failed at ff_cold, as did the loader's cells held in reset.
.param w0=0 en0=0
.include inc/drv_guess.inc
.param vdd=3.3 vdd_logic=1.2
.option method=gear reltol=1e-4 klu
* With the loader in the circuit the operating point does not converge directly, so its nodes get
* guesses at their reset values and the DC iteration limit is raised to 500.
.option rshunt=1e12 itl1=500
* First-order (backward Euler) integration: with gear's second order the transient stopped at
* ff_cold with "timestep too small" at a clock or data edge, at a different edge for each small
* change of the deck (doc/notes/serial-operating-point.md). The measured points are averages of
* settled levels, which the integration order does not move (0.124 % FS both ways at ff_cold up to
* the point where gear stopped).
.option maxord=1

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
* reset from 0.1 to 0.3 us, awake from 0.5 us; 1 MHz clock, rising edges at 1, 2, 3 .. us
Vrst rstq 0 PWL(0 1 99n 1 101n 0 299n 0 301n 1)
Ven enq 0 PWL(0 0 499n 0 501n 1)
Vclk clkq 0 PULSE(0 1 0.999u 2n 2n 0.498u 1u)
* word A = +178 (s = 0, m = 10110010) on the edges at 1..9 us, loaded at 10 us;
* word B = -77 (s = 1, m = 01001101) on the edges at 11..19 us, loaded at 20 us: every bit flips
Vsdi sdiq 0 PWL(0 0 1499n 0 1501n 1 2499n 1 2501n 0 3499n 0 3501n 1 5499n 1 5501n 0 7499n 0
+ 7501n 1 8499n 1 8501n 0 10499n 0 10501n 1 11499n 1 11501n 0 12499n 0 12501n 1 13499n 1
+ 13501n 0 15499n 0 15501n 1 17499n 1 17501n 0 18499n 0 18501n 1 19499n 1 19501n 0)
Vld ldq 0 PWL(0 0 9499n 0 9501n 1 10499n 1 10501n 0 19499n 0 19501n 1 20499n 1 20501n 0)

* input +1 V, -1 V from 11.1 us, +1 V from 19.1 us, -1 V from 20.5 us
Vinp inp_s vcm_s PWL(0 0.5 11100n 0.5 11110n -0.5 19100n -0.5 19110n 0.5 20500n 0.5 20510n -0.5)
Vinn inn_s vcm_s PWL(0 -0.5 11100n -0.5 11110n 0.5 19100n 0.5 19110n -0.5 20500n -0.5 20510n 0.5)

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* Each point is the mean over 100 ns ending 50 ns ahead of a clock edge, against (w/256) vin in %
* of the 1 V FS. A at -1 V is read after one shift and again after eight shifts of word B, while
* the holding register must keep it. B is read at both inputs within the cycle after its load.
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(s) v(m7) v(m0)
tran 1n 21u 0 10n
let vd = v(outp) - v(outn)
meas tran y_a_p1 avg vd from=10850n to=10950n
meas tran y_a_m1 avg vd from=11850n to=11950n
meas tran y_a_hold avg vd from=18850n to=18950n
meas tran y_b_p1 avg vd from=20350n to=20450n
meas tran y_b_m1 avg vd from=20850n to=20950n
meas tran y_zero avg vd from=9850n to=9950n
let err_a_p1 = abs(y_a_p1 - 178/256) * 100
let err_a_m1 = abs(y_a_m1 + 178/256) * 100
let err_a_hold = abs(y_a_hold + 178/256) * 100
let err_b_p1 = abs(y_b_p1 + 77/256) * 100
let err_b_m1 = abs(y_b_m1 - 77/256) * 100
let err_zero = abs(y_zero) * 100
let serial_err_pct = max(max(max(err_a_p1, err_a_m1), max(err_b_p1, err_b_m1)), max(err_a_hold, err_zero))
echo "err_zero_pct = $&err_zero"
echo "err_a_p1_pct = $&err_a_p1"
echo "err_a_m1_pct = $&err_a_m1"
echo "err_a_hold_pct = $&err_a_hold"
echo "err_b_p1_pct = $&err_b_p1"
echo "err_b_m1_pct = $&err_b_m1"
echo "serial_err_pct = $&serial_err_pct"
wrdata serial.dat v(outp) v(outn) v(s) v(m7) v(m0)
.endc
.end
