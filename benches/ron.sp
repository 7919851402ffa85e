* ron: on-resistance of the leg, sign and feedback TGs
* ----------------------------------------------------------------------------------------------
* ron.sp: TG on-resistance and summing-node capacitance
* ----------------------------------------------------------------------------------------------
* Every port sits at lv = vdd/2 + voff with inp and outp 20 mV above the rest, so a small current
* crosses the sign TG (inp to xp), the b7 leg TG (lp7 to sump) and the feedback TG (fbp to sump).
* Each Ron is the voltage across the TG over its current; voff steps -0.5, 0 and +0.5 V.
.include ../cells/mul_core.spice
.param b7on=1 m255=0 acs=0
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vss vss 0 0
vlv lv0 0 {vdd/2}
voff lv lv0 0
* gates: sgn = 1, b7 = 1, others 0
vsg sgn 0 {vdd}
vsgb sgnb 0 0
vb7 b7 0 {vdd*b7on}
vbb7 bb7 0 {vdd*(1-b7on)}
vb6 b6 0 {vdd*m255}
vbb6 bb6 0 {vdd*(1-m255)}
vb5 b5 0 {vdd*m255}
vbb5 bb5 0 {vdd*(1-m255)}
vb4 b4 0 {vdd*m255}
vbb4 bb4 0 {vdd*(1-m255)}
vb3 b3 0 {vdd*m255}
vbb3 bb3 0 {vdd*(1-m255)}
vb2 b2 0 {vdd*m255}
vbb2 bb2 0 {vdd*(1-m255)}
vb1 b1 0 {vdd*m255}
vbb1 bb1 0 {vdd*(1-m255)}
vb0 b0 0 {vdd*m255}
vbb0 bb0 0 {vdd*(1-m255)}
* ports about the level lv
vinp inp lv 10m
vinn inn lv -10m
vsump sump lv -10m ac {acs}
vsumn sumn lv -10m
voutp outp lv 10m ac {acs}
voutn outn lv -10m
vdump dump lv -10m

xcore inp inn sgn sgnb b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sump sumn outp outn dump vdd vss mul_core

.control
set num_threads=1
* last resort of an operating point: 4 us of transient in 5 ns steps, no supply ramp (why: doc/notes/codes-dc-sweep-convergence.md)
optran 1 1 1 5n 4u 0
save inp sump v(xcore.xp) v(xcore.lp7) v(xcore.fbp) i(vinp) i(vsump) i(voutp)
dc voff -0.5 0.5 0.5
* sign TG: current leaves vinp's + terminal into inp
let rsel = (v(inp) - v(xcore.xp)) / (-i(vinp))
* feedback TG: current leaves voutp into outp, crosses the feedback leg from fbp to sump
let rfb = (v(xcore.fbp) - v(sump)) / (-i(voutp))
* leg 7 TG: vsump takes leg 7's current plus the feedback current
let rleg = (v(xcore.lp7) - v(sump)) / (i(vsump) + i(voutp))
let ron_leg_m05 = rleg[0]
let ron_leg = rleg[1]
let ron_leg_p05 = rleg[2]
let ron_sel_m05 = rsel[0]
let ron_sel = rsel[1]
let ron_sel_p05 = rsel[2]
let ron_fb_m05 = rfb[0]
let ron_fb = rfb[1]
let ron_fb_p05 = rfb[2]
echo "ron_leg = $&ron_leg"
echo "ron_leg_p05 = $&ron_leg_p05"
echo "ron_leg_m05 = $&ron_leg_m05"
echo "ron_sel = $&ron_sel"
echo "ron_sel_p05 = $&ron_sel_p05"
echo "ron_sel_m05 = $&ron_sel_m05"
echo "ron_fb = $&ron_fb"
echo "ron_fb_p05 = $&ron_fb_p05"
echo "ron_fb_m05 = $&ron_fb_m05"
* Summing-node capacitance (R3), at weight 0 and 255, at VCM: 1 V of AC at 1 MHz on sump and, so
* that Cf and the feedback leg carry none of it, the same on outp; every other port at AC ground.
* C = Im(Y)/w with Y the admittance into sump; Cf itself is not in the figure.
alterparam acs=1
alterparam b7on=0
alterparam m255=0
reset
ac lin 1 1meg 1meg
let c0 = imag(-i(vsump))/(2*pi*1e6)*1e12
let csum_w0_pf = c0
echo "csum_w0_pf = $&csum_w0_pf"
alterparam b7on=1
alterparam m255=1
reset
ac lin 1 1meg 1meg
let c255 = imag(-i(vsump))/(2*pi*1e6)*1e12
let csum_w255_pf = c255
echo "csum_w255_pf = $&csum_w255_pf"
.endc
.end
