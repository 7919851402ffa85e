* ----------------------------------------------------------------------------------------------
* drv_force.inc: forcing conductances for the code sweep
* ----------------------------------------------------------------------------------------------
* Bench side only. gf is 1 mS at the forced point of each weight and exactly 0 at the measured
* points, so these sources then carry no current. Each pulls one driver's nodes to the state that
* its decoded bit d asks for (d is the bit times vdl), which takes the latch flips out of the
* sweep's Newton problem.
.subckt drv_force d vdl vdd gf inb y z zb yb out outb
Binb  inb  0 I = v(gf) * (v(inb)  - v(vdl) * (1 - v(d)/v(vdl)))
By    y    0 I = v(gf) * (v(y)    - v(vdd) * (1 - v(d)/v(vdl)))
Bz    z    0 I = v(gf) * (v(z)    - v(vdd) * v(d)/v(vdl))
Bzb   zb   0 I = v(gf) * (v(zb)   - v(vdd) * (1 - v(d)/v(vdl)))
Byb   yb   0 I = v(gf) * (v(yb)   - v(vdd) * v(d)/v(vdl))
Bout  out  0 I = v(gf) * (v(out)  - v(vdd) * v(d)/v(vdl))
Boutb outb 0 I = v(gf) * (v(outb) - v(vdd) * (1 - v(d)/v(vdl)))
.ends drv_force

xf_s d_s vdl_s vdd gf xtop.xsplit.xdrv_s.inb xtop.xsplit.xdrv_s.y xtop.xsplit.xdrv_s.z
+ xtop.xsplit.xdrv_s.zb xtop.xsplit.xdrv_s.yb xtop.xsplit.sgn xtop.xsplit.sgnb drv_force
xf_7 d_7 vdl_s vdd gf xtop.xsplit.xdrv_7.inb xtop.xsplit.xdrv_7.y xtop.xsplit.xdrv_7.z
+ xtop.xsplit.xdrv_7.zb xtop.xsplit.xdrv_7.yb xtop.xsplit.b7 xtop.xsplit.bb7 drv_force
xf_6 d_6 vdl_s vdd gf xtop.xsplit.xdrv_6.inb xtop.xsplit.xdrv_6.y xtop.xsplit.xdrv_6.z
+ xtop.xsplit.xdrv_6.zb xtop.xsplit.xdrv_6.yb xtop.xsplit.b6 xtop.xsplit.bb6 drv_force
xf_5 d_5 vdl_s vdd gf xtop.xsplit.xdrv_5.inb xtop.xsplit.xdrv_5.y xtop.xsplit.xdrv_5.z
+ xtop.xsplit.xdrv_5.zb xtop.xsplit.xdrv_5.yb xtop.xsplit.b5 xtop.xsplit.bb5 drv_force
xf_4 d_4 vdl_s vdd gf xtop.xsplit.xdrv_4.inb xtop.xsplit.xdrv_4.y xtop.xsplit.xdrv_4.z
+ xtop.xsplit.xdrv_4.zb xtop.xsplit.xdrv_4.yb xtop.xsplit.b4 xtop.xsplit.bb4 drv_force
xf_3 d_3 vdl_s vdd gf xtop.xsplit.xdrv_3.inb xtop.xsplit.xdrv_3.y xtop.xsplit.xdrv_3.z
+ xtop.xsplit.xdrv_3.zb xtop.xsplit.xdrv_3.yb xtop.xsplit.b3 xtop.xsplit.bb3 drv_force
xf_2 d_2 vdl_s vdd gf xtop.xsplit.xdrv_2.inb xtop.xsplit.xdrv_2.y xtop.xsplit.xdrv_2.z
+ xtop.xsplit.xdrv_2.zb xtop.xsplit.xdrv_2.yb xtop.xsplit.b2 xtop.xsplit.bb2 drv_force
xf_1 d_1 vdl_s vdd gf xtop.xsplit.xdrv_1.inb xtop.xsplit.xdrv_1.y xtop.xsplit.xdrv_1.z
+ xtop.xsplit.xdrv_1.zb xtop.xsplit.xdrv_1.yb xtop.xsplit.b1 xtop.xsplit.bb1 drv_force
xf_0 d_0 vdl_s vdd gf xtop.xsplit.xdrv_0.inb xtop.xsplit.xdrv_0.y xtop.xsplit.xdrv_0.z
+ xtop.xsplit.xdrv_0.zb xtop.xsplit.xdrv_0.yb xtop.xsplit.b0 xtop.xsplit.bb0 drv_force
