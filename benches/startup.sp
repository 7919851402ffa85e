* startup: supplies ramped in either order, weights 0 and +255
* ----------------------------------------------------------------------------------------------
* startup.sp: start-up and the enable without logic supply
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.param vdd=3.3 vdd_logic=1.2 wt=0 t_vdd=1n t_vdl=0.5u vdl_on=1 t_drop=100u
.option method=gear reltol=1e-4 klu
* 1 TOhm from every node to ground: while the supplies ramp, ladder nodes float behind transmission
* gates that are off (without it the ramp stopped with "timestep too small" at ss_cold);
* 1.65 V / 1 TOhm = 1.65 pA, against 125 uA of leg current or nA of sleep current
.option rshunt=1e12

* each supply: a 1 us ramp starting at its own time; vdd_logic can be held off (vdl_on = 0) or
* ramped down again at t_drop
Vdd vdd_s 0 PWL(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
Vdl vdl_s 0 PWL(0 0 {t_vdl} 0 {t_vdl+1u} {vdd_logic*vdl_on} {t_drop} {vdd_logic*vdl_on} {t_drop+1u} 0)
Ven enq 0 1
Vcode code 0 dc {wt}
Vinp inp_s vcm_s dc 0.5
Vinn inn_s vcm_s dc -0.5

xtop inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 mul_top

* The first supply ramps over 1 us from 1 ns, the second from 0.5 us. Two more runs hold vdd_logic
* at 0 while vdd ramps, and ramp vdd_logic down while awake (en3_nologic_v, i_nologic_ua,
* en3_drop_v).
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(vcm) v(xtop.xsplit.en3) i(vdd)
* weight 0, vdd first
tran 1n 3u 0 2n
wrdata startup_vdd_first_w0.dat v(outp) v(outn) v(vcm)
* weight 0, vdd_logic first
alterparam t_vdd=0.5u
alterparam t_vdl=1n
reset
tran 1n 3u 0 2n
wrdata startup_logic_first_w0.dat v(outp) v(outn) v(vcm)
* weight +255, vdd_logic first
alterparam wt=255
reset
tran 1n 3u 0 2n
wrdata startup_logic_first_w255.dat v(outp) v(outn) v(vcm)
* weight +255, vdd first
alterparam t_vdd=1n
alterparam t_vdl=0.5u
reset
tran 1n 3u 0 2n
wrdata startup_vdd_first_w255.dat v(outp) v(outn) v(vcm)
* vdd_logic held at 0 while vdd ramps up
alterparam vdl_on=0
reset
tran 1n 3u 0 2n
meas tran en3_off max v(xtop.xsplit.en3) from=1.2u to=3u
meas tran i_off avg i(vdd) from=2u to=3u
let en3_nologic_v = en3_off
let i_nologic_ua = -i_off*1e6
echo "en3_nologic_v = $&en3_nologic_v"
echo "i_nologic_ua = $&i_nologic_ua"
* awake, then vdd_logic ramps down to 0 over 2..3 us
alterparam vdl_on=1
alterparam t_drop=2u
reset
tran 1n 4u 0 2n
meas tran en3_after max v(xtop.xsplit.en3) from=3.5u to=4u
let en3_drop_v = en3_after
echo "en3_drop_v = $&en3_drop_v"
.endc
.end
