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
.param vdd=3.3 vdd_logic=1.2 wt=0 vi=1 ii=0 vc=0 ic=0
.option method=gear reltol=1e-4

Vdd vdd_s 0 {vdd}
Vdl vdl_s 0 {vdd_logic}
Ven enq 0 1
Vcode code 0 dc {wt}
Vinp inp_s vcm_s dc 0
Vinn inn_s vcm_s dc 0

* the multiplier with both loops brought out, one level down as in mul_top, so that inner node
* names are the same as in the other benches. The CM probe sits inside, at the break between the
* sense divider (vcms) and the CMFB pair's gate (vcmg): a series voltage source and a shunt current
* source into the gate side.
.subckt stab_dut inp inn outp outn oap oan vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic vss
xsplit inp inn outp outn oap oan vcms vcmg vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd
+ vdd_logic vss mul_top_split
Vcx vcmg vcms dc 0 ac {vc}
Icx 0 vcmg dc 0 ac {ic}
.ends stab_dut
xtop inp inn outp outn oap oan vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic 0 stab_dut
* the DM probes: series voltage sources op-amp side (oap, oan) to load side (outp, outn), and shunt
* current sources into the load side
Vxp outp oap dc 0 ac {vi}
Vxn outn oan dc 0 ac {-vi}
Ixp 0 outp dc 0 ac {ii}
Ixn 0 outn dc 0 ac {-ii}

* Both loops by Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2), with vcm quiet:
* the DM loop at the op-amp outputs, the CM loop at the CMFB pair's gate. Each margin is the worse
* of weights 0 and +255.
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
* common mode: voltage injection, then current injection, at each weight
alterparam vi=0
alterparam ii=0
alterparam wt=0
alterparam vc=1
alterparam ic=0
reset
ac dec 20 10k 3g
let tv = -v(xtop.vcms)/v(xtop.vcmg)
set pv = "$curplot"
alterparam vc=0
alterparam ic=1
reset
ac dec 20 10k 3g
let icg = -i(v.xtop.vcx)
let ti = -icg/(icg + 1)
let tc = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tcmag = db(tc)
let tcph = cph(tc)*180/pi
meas ac fcm0 when tcmag=0 fall=1
meas ac phcm0 find tcph at=fcm0
meas ac gcm0 find tcmag at=10k
let pm_cm_w0 = 180 + phcm0
set pc = "$curplot"
alterparam wt=255
alterparam vc=1
alterparam ic=0
reset
ac dec 20 10k 3g
let tv = -v(xtop.vcms)/v(xtop.vcmg)
set pv = "$curplot"
alterparam vc=0
alterparam ic=1
reset
ac dec 20 10k 3g
let icg = -i(v.xtop.vcx)
let ti = -icg/(icg + 1)
let tc = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tcmag = db(tc)
let tcph = cph(tc)*180/pi
meas ac fcm255 when tcmag=0 fall=1
meas ac phcm255 find tcph at=fcm255
meas ac gcm255 find tcmag at=10k
let pm_cm_w255 = 180 + phcm255
let pm_cm_w0 = {$pc}.pm_cm_w0
let ugf_cm_w0_mhz = {$pc}.fcm0/1e6
let gain_cm_w0_db = {$pc}.gcm0
let pm_cm_deg = pm_cm_w0
if pm_cm_w255 < pm_cm_w0
  let pm_cm_deg = pm_cm_w255
end
let pm_dm_deg = {$pd}.pm_dm_deg
let pm_w0 = {$pd}.pm_w0
let pm_w255 = {$pd}.pm_w255
let ugf_w0_mhz = {$pd}.ugf_w0_mhz
let ugf_w255_mhz = {$pd}.ugf_w255_mhz
let ugf_cm_w255_mhz = fcm255/1e6
let gain_cm_w255_db = gcm255
echo "pm_dm_w0_deg = $&pm_w0"
echo "pm_dm_w255_deg = $&pm_w255"
echo "ugf_dm_w0_mhz = $&ugf_w0_mhz"
echo "ugf_dm_w255_mhz = $&ugf_w255_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_w0_deg = $&pm_cm_w0"
echo "pm_cm_w255_deg = $&pm_cm_w255"
echo "ugf_cm_w0_mhz = $&ugf_cm_w0_mhz"
echo "ugf_cm_w255_mhz = $&ugf_cm_w255_mhz"
echo "gain_cm_w0_db = $&gain_cm_w0_db"
echo "gain_cm_w255_db = $&gain_cm_w255_db"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
