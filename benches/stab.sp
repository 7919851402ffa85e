* stab: phase margin of the differential and common-mode loops
* ----------------------------------------------------------------------------------------------
* stab.sp: loop gain by series probes
* ----------------------------------------------------------------------------------------------
.include ../cells/mul_top.spice
.include inc/bench_io.inc
.include inc/weight_logic.inc
.include inc/op_guess.inc
* weight and enable at the first operating point, for the drivers' guesses
.param w0={wt} en0=1
.include inc/drv_guess.inc
.param vdd=3.3 vdd_logic=1.2 wt=0 vi=1 ii=0
.option method=gear reltol=1e-4

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 1
Vcode code 0 dc {wt}
Vinp inp_s vcm_s dc 0
Vinn inn_s vcm_s dc 0

* the multiplier with its op-amp outputs brought out, one level down as in mul_top, so that inner
* node names are the same as in the other benches
.subckt stab_dut inp inn outp outn oap oan vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic vss
xsplit inp inn outp outn oap oan vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic vss
+ mul_top_split
.ends stab_dut
xtop inp inn outp outn oap oan vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 stab_dut
* the probes: series voltage sources op-amp side (oap, oan) to load side (outp, outn), and shunt
* current sources into the load side
Vxp outp oap dc 0 ac {vi}
Vxn outn oan dc 0 ac {-vi}
Ixp 0 outp dc 0 ac {ii}
Ixn 0 outn dc 0 ac {-ii}

* Differential loop: Middlebrook's double injection at the op-amp outputs,
* T = (Tv Ti - 1) / (Tv + Ti + 2). The common-mode loop closes inside mul_ota, so a probe at the
* pins cannot break it: with AC on the vcm sense line its return ratio is read at the CMFB pair,
* T_cm = v(vcms) / (v(vcm) - v(vcms)). The vcm line also reaches the stage-2 cascode gates, a
* second path that the figure includes. Each margin is the worse of weights 0 and +255.
.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
* weight 0: voltage injection, then current injection
alterparam wt=0
alterparam vi=1
alterparam ii=0
reset
ac dec 20 10k 3g
let tv = -(v(oap)-v(oan))/(v(outp)-v(outn))
set pv = "$curplot"
alterparam vi=0
alterparam ii=1
reset
ac dec 20 10k 3g
let iap = -i(vxp)
let ian = -i(vxn)
let ti = -(iap - ian)/((iap + 1) - (ian - 1))
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tmag = db(t)
let tph = cph(t)*180/pi
meas ac fc0 when tmag=0 fall=1
meas ac ph0 find tph at=fc0
let pm_w0 = 180 + ph0
set p0 = "$curplot"
* weight +255
alterparam wt=255
alterparam vi=1
alterparam ii=0
reset
ac dec 20 10k 3g
let tv = -(v(oap)-v(oan))/(v(outp)-v(outn))
set pv = "$curplot"
alterparam vi=0
alterparam ii=1
reset
ac dec 20 10k 3g
let iap = -i(vxp)
let ian = -i(vxn)
let ti = -(iap - ian)/((iap + 1) - (ian - 1))
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tmag = db(t)
let tph = cph(t)*180/pi
meas ac fc255 when tmag=0 fall=1
meas ac ph255 find tph at=fc255
let pm_w255 = 180 + ph255
let pm_w0 = {$p0}.pm_w0
let ugf_w0_mhz = {$p0}.fc0/1e6
let ugf_w255_mhz = fc255/1e6
let pm_dm_deg = pm_w0
if pm_w255 < pm_w0
  let pm_dm_deg = pm_w255
end
set pd = "$curplot"
* common mode: AC on the vcm sense line only, no probe injection
alterparam vi=0
alterparam ii=0
alterparam cm_ac=1
alterparam wt=0
reset
ac dec 20 10k 3g
let tc = v(xtop.xsplit.xota.vcms)/(v(vcm) - v(xtop.xsplit.xota.vcms))
let tcmag = db(tc)
let tcph = cph(tc)*180/pi
meas ac fcm0 when tcmag=0 fall=1
meas ac phcm0 find tcph at=fcm0
let pm_cm_w0 = 180 + phcm0
set pc = "$curplot"
alterparam wt=255
reset
ac dec 20 10k 3g
let tc = v(xtop.xsplit.xota.vcms)/(v(vcm) - v(xtop.xsplit.xota.vcms))
let tcmag = db(tc)
let tcph = cph(tc)*180/pi
meas ac fcm255 when tcmag=0 fall=1
meas ac phcm255 find tcph at=fcm255
let pm_cm_w255 = 180 + phcm255
let pm_cm_w0 = {$pc}.pm_cm_w0
let pm_cm_deg = pm_cm_w0
if pm_cm_w255 < pm_cm_w0
  let pm_cm_deg = pm_cm_w255
end
let pm_dm_deg = {$pd}.pm_dm_deg
let pm_w0 = {$pd}.pm_w0
let pm_w255 = {$pd}.pm_w255
let ugf_w0_mhz = {$pd}.ugf_w0_mhz
let ugf_w255_mhz = {$pd}.ugf_w255_mhz
let ugf_cm_mhz = fcm255/1e6
echo "pm_dm_w0_deg = $&pm_w0"
echo "pm_dm_w255_deg = $&pm_w255"
echo "ugf_dm_w0_mhz = $&ugf_w0_mhz"
echo "ugf_dm_w255_mhz = $&ugf_w255_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_w0_deg = $&pm_cm_w0"
echo "pm_cm_w255_deg = $&pm_cm_w255"
echo "ugf_cm_w255_mhz = $&ugf_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
