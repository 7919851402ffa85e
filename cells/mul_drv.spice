* ----------------------------------------------------------------------------------------------
* mul_drv.spice: weight switch driver, 1.2 V logic to vdd
* ----------------------------------------------------------------------------------------------
* The pull-downs sink about 7x what a cross pmos gives at the worst ratio corner (ss, -40 C,
* 3.63 V, 1.08 V), so each input level has one DC state only (R9). No static current flows once
* the latch has flipped.
* Junction areas: hv/lv single finger as = ad = w*0.34u, ps = pd = 2*(w + 0.34u);
* two fingers (shared drain) as = w*0.34u, ad = w*0.19u, ps = 2*w + 1.36u, pd = w + 0.76u.

.subckt mul_drv in out outb vdd vdd_logic vss
* input inverter on vdd_logic, thin oxide at 1.32 V at most
xli_n inb in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
+ m=1
* pmos 2x for a mid-rail trip, about 10 fF of load
xli_p inb in vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p
+ ps=3.08u pd=3.08u m=1
* pull-downs, >= 6x the cross pmos at the worst ratio corner
xn1 y in vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u m=1
xn2 z inb vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u m=1
* cross-coupled pmos, narrow and long so the pull-downs win, 50 uA is enough to flip
xp1 y z vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xp2 z y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
* power-up bias
* With vdd_logic absent both pull-downs are off. y rides up with vdd and z stays at vss, so the
* latch settles at full rails with out low. MIM 4u x 4u, about twice the node's own capacitance.
xcy y vdd cap_cmim w=4u l=4u
xcz z vss cap_cmim w=4u l=4u
* z = not y, holds z low without vdd_logic, off whenever y is low
xn3 z y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
* pre-drivers, nmos-heavy so out and outb cross near mid-rail, about 10 fF on the latch
xpz_n zb z vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1
xpz_p zb z vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xpy_n yb y vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1
xpy_p yb y vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
* output drivers, about 1 pF of TG gates each, edges <= 2 ns at ss
xo_n out zb vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
xo_p out zb vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=1
xob_n outb yb vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
xob_p outb yb vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=1
.ends mul_drv
