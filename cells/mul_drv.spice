* mul_drv: weight switch driver, 1.2 V logic in, complementary 0/vdd out.
*
*   in (vdd_logic domain, from a sg13g2_buf_2) -> inverter on vdd_logic (thin oxide) -> inb
*   ratioed level shifter on vdd: pull-downs xn1 (gate in) / xn2 (gate inb), cross-coupled
*   long-L pmos xp1 / xp2; internal nodes y (low when in = 1) and z (high when in = 1)
*   out  = z through two inverters (pre-driver, driver);  outb = y through two inverters
*
* R9: for each input level the shifter has one DC state only. A pull-down with vdd_logic on its gate
* sinks about 7x (ss, -40 C, 3.63 V, 1.08 V; 3x the 2.3x that the first cut's 4u pull-downs gave)
* what a cross pmos gives with its full gate drive, both at vdd/2, so the old state is no DC
* solution. (The first cut's DC trip of `in`, swept without the kit buffer, lay at 0.54..0.70 V
* with <= 42 mV of hysteresis; the wider pull-downs move it lower.)
* No static current in either state: every path is complementary once the latch has flipped.
* Loads: out and outb each drive about 1 pF of transmission-gate gates in mul_core.
* Junction areas: hv/lv single finger as = ad = w*0.34u, ps = pd = 2*(w + 0.34u);
* two fingers (shared drain) as = w*0.34u, ad = w*0.19u, ps = 2*w + 1.36u, pd = w + 0.76u.

.subckt mul_drv in out outb vdd vdd_logic vss
* input inverter on vdd_logic, thin oxide (sees only 1.32 V)
xli_n inb in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
+ m=1
* input inverter pmos: 2x the nmos for a mid-rail trip; drives only xn2's gate (about 10 fF)
xli_p inb in vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p
+ ps=3.08u pd=3.08u m=1
* pull-downs: 12u/0.45u (4 fingers of 3u), >= 6x the cross pmos's current at the worst ratio
* corner (R9). 4u gave 2.3x there, and ngspice's DC solve of each latch flip then took about
* 140 Newton iterations at ss -40 C (often falling back to gmin stepping), 17 with 12u.
xn1 y in vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u m=1
xn2 z inb vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u m=1
* cross-coupled pmos: narrow and L = 1u so the pull-downs overpower them; 50 uA enough to flip
xp1 y z vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
xp2 z y vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
* power-up bias of the latch (as in mul_drv_en): with vdd up and vdd_logic absent both pull-downs
* are off; without these the latch powered up with y and z both near vdd - |Vtp| and the inverters
* behind it drew 86 uA each (crowbar). MIM caps y-to-vdd and z-to-vss, 4u x 4u (about 25 fF, twice
* the node's own): y rides up with vdd, z stays at vss, so the latch settles at full rails (out low,
* the leg to dump). No static current, unlike a weak pull-up.
xcy y vdd cap_cmim w=4u l=4u
xcz z vss cap_cmim w=4u l=4u
* z = not y, 1u/0.45u (as in mul_drv_en): with vdd_logic absent, z would otherwise float up by
* leakage (0.49 V after 10 us at tt) and its pre-driver would draw 0.25 uA. Off whenever y is low,
* so it adds no static current and does not fight the pull-downs.
xn3 z y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
* pre-drivers: nmos-heavy (3u vs 1u) so that the output which falls (its pre-driver rising) is not
* early against the one which rises behind the latch's slower pull-up: out and outb cross at 38..52%
* of vdd. Load on the latch about 10 fF
xpz_n zb z vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1
xpz_p zb z vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xpy_n yb y vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1
xpy_p yb y vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
* output drivers into 1 pF: nmos 10u, pmos 20u (pmos mobility about half), edges <= 2 ns at ss
xo_n out zb vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
xo_p out zb vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=1
xob_n outb yb vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1
xob_p outb yb vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=1
.ends mul_drv
