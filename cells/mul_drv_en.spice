* mul_drv_en: enable driver, 1.2 V logic in, en3 (out) / en3b (outb) on vdd, 0/vdd.
*
* The mul_drv level shifter (ratioed pull-downs xn1/xn2, long-L cross pmos xp1/xp2, one DC state per
* input level, R9) with two additions so that en3 is held low whenever vdd_logic is absent (R7):
*   xw       a weak pull-up on y (0.15u/100u, always on). With vdd_logic absent both
*            pull-downs are off (in = inb = 0) and this is the only device left on y: y goes to vdd,
*            and nothing can hold the latch in its awake state, so the state is unique, with no
*            metastable point. It carries current only while xn1 holds y low (awake, 0.1..0.3 uA);
*            in sleep (y high) it carries none.
*   xn3      makes z the plain complement of y (inverter xp2/xn3), so z falls as y rises: without it
*            z would float high once xp2 turned off, and en3 = buf(z) would stay high.
*   xcy/xcz  MIM caps y-to-vdd and z-to-vss: on a vdd ramp with vdd_logic at 0, y rides up with vdd
*            and z stays at vss, so the latch powers up in the sleep state (en3 low) instead of
*            racing xp1 against xp2.
* Sleep (in = 0, both supplies up): leakage only.
* Loads: en3 and en3b go to mul_ota's sleep pull-downs and clamps, its bias pull-up and mul_bias's
* output switch, well under 0.1 pF each since mul_ota lost its supply switches (sized for 0.5 pF).
* Junction areas: single finger as = ad = w*0.34u, ps = pd = 2*(w + 0.34u);
* two fingers (shared drain) as = w*0.34u, ad = w*0.19u, ps = 2*w + 1.36u, pd = w + 0.76u.

.subckt mul_drv_en in out outb vdd vdd_logic vss
* input inverter on vdd_logic, thin oxide (sees only 1.32 V); inb = 0 when vdd_logic is absent
xli_n inb in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
+ m=1
xli_p inb in vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p
+ ps=3.08u pd=3.08u m=1
* pull-downs: 6u/0.45u, 3.5x the cross pmos at the worst ratio corner (ss, -40 C, 3.63 V, 1.08 V).
* xn3 holds z low until y falls, so xn1 meets xp1 at full gate drive (DC trip of in below 0.9 V)
xn1 y in vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u m=1
xn2 z inb vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u m=1
* cross-coupled pmos: narrow, L = 1u, so the pull-downs overpower them
xp1 y z vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xp2 z y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
* z = not y: 1u/0.45u, stronger than xp2 so z follows y at any vdd, also during a vdd ramp
xn3 z y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
* weak pull-up on y: one 0.15u/100u, gate at vss (0.1..0.3 uA, awake only). One device, not a
* stack: the inner node of a stack of long devices floats during a vdd ramp. Gate on vss, not on
* `in`, whose edges would couple through its 70 fF into y.
xw y vss vdd vdd sg13_hv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
* power-on bias of the latch: y rides up with a vdd ramp, z stays at vss, so xp1 (gate z) turns on
* first and xp2 (gate y) stays off: en3 low through the ramp with vdd_logic at 0. MIM, not MOS: a
* MOS cap has no inversion layer at these biases. 4u x 4u, about 25 fF: about 2x the node's own
* capacitance (en3 <= 8 mV through vdd ramps of 0.1..100 us), small enough for <= 4 ns of delay
xcy y vdd cap_cmim w=4u l=4u
xcz z vss cap_cmim w=4u l=4u
* pre-drivers: light load on the latch; nmos-heavy (2.5u vs 0.4u) so the falling output is not
* early against the rising one, which waits for xp1/xp2 to charge the caps (crossing)
xpz_n zb z vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u m=1
xpz_p zb z vdd vdd sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=1
xpy_n yb y vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u m=1
xpy_p yb y vdd vdd sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=1
* output drivers into 0.5 pF: half of mul_drv's (nmos 5u, pmos 10u)
xo_n out zb vss vss sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u m=1
xo_p out zb vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
xob_n outb yb vss vss sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u m=1
xob_p outb yb vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
.ends mul_drv_en
