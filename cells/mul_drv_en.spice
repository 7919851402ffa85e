* ----------------------------------------------------------------------------------------------
* mul_drv_en.spice: enable driver, en3 held low without logic supply
* ----------------------------------------------------------------------------------------------
* The level shifter of mul_drv with a weak pull-up on y, an inverter making z = not y and
* power-up caps, so that en3 stays low whenever vdd_logic is absent, also during a vdd ramp (R7).
* The outputs are sized for 0.5 pF, well above the present enable loads of under 0.1 pF.
* Junction areas: single finger as = ad = w*0.34u, ps = pd = 2*(w + 0.34u);
* two fingers (shared drain) as = w*0.34u, ad = w*0.19u, ps = 2*w + 1.36u, pd = w + 0.76u.

.subckt mul_drv_en in out outb vdd vdd_logic vss
* input inverter on vdd_logic, thin oxide at 1.32 V at most, inb = 0 without vdd_logic
xli_n inb in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
+ m=1
xli_p inb in vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p
+ ps=3.08u pd=3.08u m=1
* pull-downs
* 3.5x the cross pmos at the worst ratio corner (ss, -40 C, 3.63 V, 1.08 V). xn3 holds z low
* until y falls, so xn1 meets xp1 at full gate drive (DC trip of in below 0.9 V).
xn1 y in vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u m=1
xn2 z inb vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u m=1
* cross-coupled pmos, narrow and long so the pull-downs win
xp1 y z vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xp2 z y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
* z = not y, stronger than xp2 at any vdd
xn3 z y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
* weak pull-up on y
* With vdd_logic absent it is the only device left on y, so the latch has one state, asleep. It
* draws 0.1..0.3 uA while awake and none asleep. One device with its gate on vss, because a stack
* leaves a floating inner node on a vdd ramp and a gate on in couples its edges into y.
xw y vss vdd vdd sg13_hv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
* power-on bias
* y rides up with a vdd ramp and z stays at vss, so xp1 turns on first and en3 stays low. MIM,
* because a MOS cap has no inversion layer at these biases. About twice the node capacitance,
* for en3 <= 8 mV through ramps of 0.1..100 us and at most 4 ns of delay.
xcy y vdd cap_cmim w=4u l=4u
xcz z vss cap_cmim w=4u l=4u
* pre-drivers, nmos-heavy so the falling output waits for the slower rising one
xpz_n zb z vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u m=1
xpz_p zb z vdd vdd sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=1
xpy_n yb y vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u m=1
xpy_p yb y vdd vdd sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=1
* output drivers, half of mul_drv's for 0.5 pF
xo_n out zb vss vss sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u m=1
xo_p out zb vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
xob_n outb yb vss vss sg13_hv_nmos w=5u l=0.45u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u m=1
xob_p outb yb vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
.ends mul_drv_en
