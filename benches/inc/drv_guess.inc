* ----------------------------------------------------------------------------------------------
* drv_guess.inc: operating-point guesses of the drivers
* ----------------------------------------------------------------------------------------------
* A from-scratch point starts every latch half-way, and gmin and source stepping then failed at
* some corners. Not for .dc sweeps, because ngspice applies a nodeset at every point.
* bits of the first point's weight w0
.param g_s = {w0 < 0 ? 1 : 0}
.param g_0 = {floor(abs(w0)/1) - 2*floor(abs(w0)/2)}
.param g_1 = {floor(abs(w0)/2) - 2*floor(abs(w0)/4)}
.param g_2 = {floor(abs(w0)/4) - 2*floor(abs(w0)/8)}
.param g_3 = {floor(abs(w0)/8) - 2*floor(abs(w0)/16)}
.param g_4 = {floor(abs(w0)/16) - 2*floor(abs(w0)/32)}
.param g_5 = {floor(abs(w0)/32) - 2*floor(abs(w0)/64)}
.param g_6 = {floor(abs(w0)/64) - 2*floor(abs(w0)/128)}
.param g_7 = {floor(abs(w0)/128) - 2*floor(abs(w0)/256)}
.nodeset v(s)={vdd_logic*g_s} v(xtop.xsplit.xdrv_s.inb)={vdd_logic*(1-g_s)} v(xtop.xsplit.xdrv_s.y)={vdd*(1-g_s)} v(xtop.xsplit.xdrv_s.z)={vdd*g_s}
.nodeset v(xtop.xsplit.xdrv_s.zb)={vdd*(1-g_s)} v(xtop.xsplit.xdrv_s.yb)={vdd*g_s} v(xtop.xsplit.sgn)={vdd*g_s} v(xtop.xsplit.sgnb)={vdd*(1-g_s)}
.nodeset v(m7)={vdd_logic*g_7} v(xtop.xsplit.xdrv_7.inb)={vdd_logic*(1-g_7)} v(xtop.xsplit.xdrv_7.y)={vdd*(1-g_7)} v(xtop.xsplit.xdrv_7.z)={vdd*g_7}
.nodeset v(xtop.xsplit.xdrv_7.zb)={vdd*(1-g_7)} v(xtop.xsplit.xdrv_7.yb)={vdd*g_7} v(xtop.xsplit.b7)={vdd*g_7} v(xtop.xsplit.bb7)={vdd*(1-g_7)}
.nodeset v(m6)={vdd_logic*g_6} v(xtop.xsplit.xdrv_6.inb)={vdd_logic*(1-g_6)} v(xtop.xsplit.xdrv_6.y)={vdd*(1-g_6)} v(xtop.xsplit.xdrv_6.z)={vdd*g_6}
.nodeset v(xtop.xsplit.xdrv_6.zb)={vdd*(1-g_6)} v(xtop.xsplit.xdrv_6.yb)={vdd*g_6} v(xtop.xsplit.b6)={vdd*g_6} v(xtop.xsplit.bb6)={vdd*(1-g_6)}
.nodeset v(m5)={vdd_logic*g_5} v(xtop.xsplit.xdrv_5.inb)={vdd_logic*(1-g_5)} v(xtop.xsplit.xdrv_5.y)={vdd*(1-g_5)} v(xtop.xsplit.xdrv_5.z)={vdd*g_5}
.nodeset v(xtop.xsplit.xdrv_5.zb)={vdd*(1-g_5)} v(xtop.xsplit.xdrv_5.yb)={vdd*g_5} v(xtop.xsplit.b5)={vdd*g_5} v(xtop.xsplit.bb5)={vdd*(1-g_5)}
.nodeset v(m4)={vdd_logic*g_4} v(xtop.xsplit.xdrv_4.inb)={vdd_logic*(1-g_4)} v(xtop.xsplit.xdrv_4.y)={vdd*(1-g_4)} v(xtop.xsplit.xdrv_4.z)={vdd*g_4}
.nodeset v(xtop.xsplit.xdrv_4.zb)={vdd*(1-g_4)} v(xtop.xsplit.xdrv_4.yb)={vdd*g_4} v(xtop.xsplit.b4)={vdd*g_4} v(xtop.xsplit.bb4)={vdd*(1-g_4)}
.nodeset v(m3)={vdd_logic*g_3} v(xtop.xsplit.xdrv_3.inb)={vdd_logic*(1-g_3)} v(xtop.xsplit.xdrv_3.y)={vdd*(1-g_3)} v(xtop.xsplit.xdrv_3.z)={vdd*g_3}
.nodeset v(xtop.xsplit.xdrv_3.zb)={vdd*(1-g_3)} v(xtop.xsplit.xdrv_3.yb)={vdd*g_3} v(xtop.xsplit.b3)={vdd*g_3} v(xtop.xsplit.bb3)={vdd*(1-g_3)}
.nodeset v(m2)={vdd_logic*g_2} v(xtop.xsplit.xdrv_2.inb)={vdd_logic*(1-g_2)} v(xtop.xsplit.xdrv_2.y)={vdd*(1-g_2)} v(xtop.xsplit.xdrv_2.z)={vdd*g_2}
.nodeset v(xtop.xsplit.xdrv_2.zb)={vdd*(1-g_2)} v(xtop.xsplit.xdrv_2.yb)={vdd*g_2} v(xtop.xsplit.b2)={vdd*g_2} v(xtop.xsplit.bb2)={vdd*(1-g_2)}
.nodeset v(m1)={vdd_logic*g_1} v(xtop.xsplit.xdrv_1.inb)={vdd_logic*(1-g_1)} v(xtop.xsplit.xdrv_1.y)={vdd*(1-g_1)} v(xtop.xsplit.xdrv_1.z)={vdd*g_1}
.nodeset v(xtop.xsplit.xdrv_1.zb)={vdd*(1-g_1)} v(xtop.xsplit.xdrv_1.yb)={vdd*g_1} v(xtop.xsplit.b1)={vdd*g_1} v(xtop.xsplit.bb1)={vdd*(1-g_1)}
.nodeset v(m0)={vdd_logic*g_0} v(xtop.xsplit.xdrv_0.inb)={vdd_logic*(1-g_0)} v(xtop.xsplit.xdrv_0.y)={vdd*(1-g_0)} v(xtop.xsplit.xdrv_0.z)={vdd*g_0}
.nodeset v(xtop.xsplit.xdrv_0.zb)={vdd*(1-g_0)} v(xtop.xsplit.xdrv_0.yb)={vdd*g_0} v(xtop.xsplit.b0)={vdd*g_0} v(xtop.xsplit.bb0)={vdd*(1-g_0)}
.nodeset v(en)={vdd_logic*en0} v(xtop.xsplit.xdrv_en.inb)={vdd_logic*(1-en0)} v(xtop.xsplit.xdrv_en.y)={vdd*(1-en0)} v(xtop.xsplit.xdrv_en.z)={vdd*en0}
.nodeset v(xtop.xsplit.xdrv_en.zb)={vdd*(1-en0)} v(xtop.xsplit.xdrv_en.yb)={vdd*en0} v(xtop.xsplit.en3)={vdd*en0} v(xtop.xsplit.en3b)={vdd*(1-en0)}
