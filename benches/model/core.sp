* model core: conductance of every ladder element and the summing-node capacitance
* ----------------------------------------------------------------------------------------------
* core.sp: element values of the core for the model
* ----------------------------------------------------------------------------------------------
* Every node between two elements is held by its own source at lv = vdd/2 + lev. In each case one
* node k is raised by dv, and the current that arrives at a neighbour's source is dv times the
* conductance of the one element between them. k = -1 is the base point of each gate state.
* Internal nodes are reached by name (xdut.np7), so the deck runs on the schematic and on the
* extracted core alike.
.include ../../cells/mul_core.spice
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.param dv=5m

Vdd vdd 0 {vdd}
Vss vss 0 0

* case 0..45: state A, sgn = 1 and every leg to its summing node; 46..91: state B, sgn = 0 and
* every leg to dump. k is the raised node, -1 none.
Vcase case 0 0
* level index 0..4: VCM - 0.5 V, -25 mV, 0, +25 mV, +0.5 V. The gates of the legs sit within
* millivolts of VCM, where their on-resistance has its own slope; the sign gates sit at +-0.5 V.
Vli li 0 0
Blev lev 0 V = v(li) < 0.5 ? -0.5 : (v(li) < 1.5 ? -0.025 : (v(li) < 2.5 ? 0 : (v(li) < 3.5 ? 0.025 : 0.5)))
Ba a 0 V = v(case) < 45.5 ? 1 : 0
Bk k 0 V = v(a) > 0.5 ? v(case) - 1 : v(case) - 47
Blv lv 0 V = {vdd/2} + v(lev)

* gates
Bsg  sgn  0 V = {vdd} * v(a)
Bsgb sgnb 0 V = {vdd} * (1 - v(a))
Bb   bon  0 V = {vdd} * v(a)
Bbb  boff 0 V = {vdd} * (1 - v(a))

* forced nodes, in the order of k; the inner nodes through 0.1 mOhm, opened for the AC analyses
Vf_inp  inp       f_inp  0
Bf_inp  f_inp  0 V = v(lv) + {dv} * (abs(v(k) - 0) < 0.5 ? 1 : 0)
Vf_inn  inn       f_inn  0
Bf_inn  f_inn  0 V = v(lv) + {dv} * (abs(v(k) - 1) < 0.5 ? 1 : 0)
Rh_xp   xdut.xp   h_xp   1e-4
Vf_xp   h_xp      f_xp   0
Bf_xp   f_xp   0 V = v(lv) + {dv} * (abs(v(k) - 2) < 0.5 ? 1 : 0)
Rh_xn   xdut.xn   h_xn   1e-4
Vf_xn   h_xn      f_xn   0
Bf_xn   f_xn   0 V = v(lv) + {dv} * (abs(v(k) - 3) < 0.5 ? 1 : 0)
Rh_np7  xdut.np7  h_np7  1e-4
Vf_np7  h_np7     f_np7  0
Bf_np7  f_np7  0 V = v(lv) + {dv} * (abs(v(k) - 4) < 0.5 ? 1 : 0)
Rh_np6  xdut.np6  h_np6  1e-4
Vf_np6  h_np6     f_np6  0
Bf_np6  f_np6  0 V = v(lv) + {dv} * (abs(v(k) - 5) < 0.5 ? 1 : 0)
Rh_np5  xdut.np5  h_np5  1e-4
Vf_np5  h_np5     f_np5  0
Bf_np5  f_np5  0 V = v(lv) + {dv} * (abs(v(k) - 6) < 0.5 ? 1 : 0)
Rh_np4  xdut.np4  h_np4  1e-4
Vf_np4  h_np4     f_np4  0
Bf_np4  f_np4  0 V = v(lv) + {dv} * (abs(v(k) - 7) < 0.5 ? 1 : 0)
Rh_np3  xdut.np3  h_np3  1e-4
Vf_np3  h_np3     f_np3  0
Bf_np3  f_np3  0 V = v(lv) + {dv} * (abs(v(k) - 8) < 0.5 ? 1 : 0)
Rh_np2  xdut.np2  h_np2  1e-4
Vf_np2  h_np2     f_np2  0
Bf_np2  f_np2  0 V = v(lv) + {dv} * (abs(v(k) - 9) < 0.5 ? 1 : 0)
Rh_np1  xdut.np1  h_np1  1e-4
Vf_np1  h_np1     f_np1  0
Bf_np1  f_np1  0 V = v(lv) + {dv} * (abs(v(k) - 10) < 0.5 ? 1 : 0)
Rh_np0  xdut.np0  h_np0  1e-4
Vf_np0  h_np0     f_np0  0
Bf_np0  f_np0  0 V = v(lv) + {dv} * (abs(v(k) - 11) < 0.5 ? 1 : 0)
Rh_nn7  xdut.nn7  h_nn7  1e-4
Vf_nn7  h_nn7     f_nn7  0
Bf_nn7  f_nn7  0 V = v(lv) + {dv} * (abs(v(k) - 12) < 0.5 ? 1 : 0)
Rh_nn6  xdut.nn6  h_nn6  1e-4
Vf_nn6  h_nn6     f_nn6  0
Bf_nn6  f_nn6  0 V = v(lv) + {dv} * (abs(v(k) - 13) < 0.5 ? 1 : 0)
Rh_nn5  xdut.nn5  h_nn5  1e-4
Vf_nn5  h_nn5     f_nn5  0
Bf_nn5  f_nn5  0 V = v(lv) + {dv} * (abs(v(k) - 14) < 0.5 ? 1 : 0)
Rh_nn4  xdut.nn4  h_nn4  1e-4
Vf_nn4  h_nn4     f_nn4  0
Bf_nn4  f_nn4  0 V = v(lv) + {dv} * (abs(v(k) - 15) < 0.5 ? 1 : 0)
Rh_nn3  xdut.nn3  h_nn3  1e-4
Vf_nn3  h_nn3     f_nn3  0
Bf_nn3  f_nn3  0 V = v(lv) + {dv} * (abs(v(k) - 16) < 0.5 ? 1 : 0)
Rh_nn2  xdut.nn2  h_nn2  1e-4
Vf_nn2  h_nn2     f_nn2  0
Bf_nn2  f_nn2  0 V = v(lv) + {dv} * (abs(v(k) - 17) < 0.5 ? 1 : 0)
Rh_nn1  xdut.nn1  h_nn1  1e-4
Vf_nn1  h_nn1     f_nn1  0
Bf_nn1  f_nn1  0 V = v(lv) + {dv} * (abs(v(k) - 18) < 0.5 ? 1 : 0)
Rh_nn0  xdut.nn0  h_nn0  1e-4
Vf_nn0  h_nn0     f_nn0  0
Bf_nn0  f_nn0  0 V = v(lv) + {dv} * (abs(v(k) - 19) < 0.5 ? 1 : 0)
Rh_lp7  xdut.lp7  h_lp7  1e-4
Vf_lp7  h_lp7     f_lp7  0
Bf_lp7  f_lp7  0 V = v(lv) + {dv} * (abs(v(k) - 20) < 0.5 ? 1 : 0)
Rh_lp6  xdut.lp6  h_lp6  1e-4
Vf_lp6  h_lp6     f_lp6  0
Bf_lp6  f_lp6  0 V = v(lv) + {dv} * (abs(v(k) - 21) < 0.5 ? 1 : 0)
Rh_lp5  xdut.lp5  h_lp5  1e-4
Vf_lp5  h_lp5     f_lp5  0
Bf_lp5  f_lp5  0 V = v(lv) + {dv} * (abs(v(k) - 22) < 0.5 ? 1 : 0)
Rh_lp4  xdut.lp4  h_lp4  1e-4
Vf_lp4  h_lp4     f_lp4  0
Bf_lp4  f_lp4  0 V = v(lv) + {dv} * (abs(v(k) - 23) < 0.5 ? 1 : 0)
Rh_lp3  xdut.lp3  h_lp3  1e-4
Vf_lp3  h_lp3     f_lp3  0
Bf_lp3  f_lp3  0 V = v(lv) + {dv} * (abs(v(k) - 24) < 0.5 ? 1 : 0)
Rh_lp2  xdut.lp2  h_lp2  1e-4
Vf_lp2  h_lp2     f_lp2  0
Bf_lp2  f_lp2  0 V = v(lv) + {dv} * (abs(v(k) - 25) < 0.5 ? 1 : 0)
Rh_lp1  xdut.lp1  h_lp1  1e-4
Vf_lp1  h_lp1     f_lp1  0
Bf_lp1  f_lp1  0 V = v(lv) + {dv} * (abs(v(k) - 26) < 0.5 ? 1 : 0)
Rh_lp0  xdut.lp0  h_lp0  1e-4
Vf_lp0  h_lp0     f_lp0  0
Bf_lp0  f_lp0  0 V = v(lv) + {dv} * (abs(v(k) - 27) < 0.5 ? 1 : 0)
Rh_ln7  xdut.ln7  h_ln7  1e-4
Vf_ln7  h_ln7     f_ln7  0
Bf_ln7  f_ln7  0 V = v(lv) + {dv} * (abs(v(k) - 28) < 0.5 ? 1 : 0)
Rh_ln6  xdut.ln6  h_ln6  1e-4
Vf_ln6  h_ln6     f_ln6  0
Bf_ln6  f_ln6  0 V = v(lv) + {dv} * (abs(v(k) - 29) < 0.5 ? 1 : 0)
Rh_ln5  xdut.ln5  h_ln5  1e-4
Vf_ln5  h_ln5     f_ln5  0
Bf_ln5  f_ln5  0 V = v(lv) + {dv} * (abs(v(k) - 30) < 0.5 ? 1 : 0)
Rh_ln4  xdut.ln4  h_ln4  1e-4
Vf_ln4  h_ln4     f_ln4  0
Bf_ln4  f_ln4  0 V = v(lv) + {dv} * (abs(v(k) - 31) < 0.5 ? 1 : 0)
Rh_ln3  xdut.ln3  h_ln3  1e-4
Vf_ln3  h_ln3     f_ln3  0
Bf_ln3  f_ln3  0 V = v(lv) + {dv} * (abs(v(k) - 32) < 0.5 ? 1 : 0)
Rh_ln2  xdut.ln2  h_ln2  1e-4
Vf_ln2  h_ln2     f_ln2  0
Bf_ln2  f_ln2  0 V = v(lv) + {dv} * (abs(v(k) - 33) < 0.5 ? 1 : 0)
Rh_ln1  xdut.ln1  h_ln1  1e-4
Vf_ln1  h_ln1     f_ln1  0
Bf_ln1  f_ln1  0 V = v(lv) + {dv} * (abs(v(k) - 34) < 0.5 ? 1 : 0)
Rh_ln0  xdut.ln0  h_ln0  1e-4
Vf_ln0  h_ln0     f_ln0  0
Bf_ln0  f_ln0  0 V = v(lv) + {dv} * (abs(v(k) - 35) < 0.5 ? 1 : 0)
Rh_lpt  xdut.lpt  h_lpt  1e-4
Vf_lpt  h_lpt     f_lpt  0
Bf_lpt  f_lpt  0 V = v(lv) + {dv} * (abs(v(k) - 36) < 0.5 ? 1 : 0)
Rh_lnt  xdut.lnt  h_lnt  1e-4
Vf_lnt  h_lnt     f_lnt  0
Bf_lnt  f_lnt  0 V = v(lv) + {dv} * (abs(v(k) - 37) < 0.5 ? 1 : 0)
Rh_fbp  xdut.fbp  h_fbp  1e-4
Vf_fbp  h_fbp     f_fbp  0
Bf_fbp  f_fbp  0 V = v(lv) + {dv} * (abs(v(k) - 38) < 0.5 ? 1 : 0)
Rh_fbn  xdut.fbn  h_fbn  1e-4
Vf_fbn  h_fbn     f_fbn  0
Bf_fbn  f_fbn  0 V = v(lv) + {dv} * (abs(v(k) - 39) < 0.5 ? 1 : 0)
Vf_sump sump      f_sump 0 ac 1
Bf_sump f_sump 0 V = v(lv) + {dv} * (abs(v(k) - 40) < 0.5 ? 1 : 0)
Vf_sumn sumn      f_sumn 0
Bf_sumn f_sumn 0 V = v(lv) + {dv} * (abs(v(k) - 41) < 0.5 ? 1 : 0)
Vf_outp outp      f_outp 0 ac 1
Bf_outp f_outp 0 V = v(lv) + {dv} * (abs(v(k) - 42) < 0.5 ? 1 : 0)
Vf_outn outn      f_outn 0
Bf_outn f_outn 0 V = v(lv) + {dv} * (abs(v(k) - 43) < 0.5 ? 1 : 0)
Vf_dump dump      f_dump 0
Bf_dump f_dump 0 V = v(lv) + {dv} * (abs(v(k) - 44) < 0.5 ? 1 : 0)

xdut inp inn sgn sgnb bon bon bon bon bon bon bon bon boff boff boff boff boff boff boff boff
+ sump sumn outp outn dump vdd vss mul_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(case) v(lev)
+ i(vf_inp) i(vf_inn) i(vf_xp) i(vf_xn) i(vf_np7) i(vf_np6) i(vf_np5) i(vf_np4) i(vf_np3)
+ i(vf_np2) i(vf_np1) i(vf_np0) i(vf_nn7) i(vf_nn6) i(vf_nn5) i(vf_nn4) i(vf_nn3) i(vf_nn2)
+ i(vf_nn1) i(vf_nn0) i(vf_lp7) i(vf_lp6) i(vf_lp5) i(vf_lp4) i(vf_lp3) i(vf_lp2) i(vf_lp1)
+ i(vf_lp0) i(vf_ln7) i(vf_ln6) i(vf_ln5) i(vf_ln4) i(vf_ln3) i(vf_ln2) i(vf_ln1) i(vf_ln0)
+ i(vf_lpt) i(vf_lnt) i(vf_fbp) i(vf_fbn) i(vf_sump) i(vf_sumn) i(vf_outp) i(vf_outn)
+ i(vf_dump)
dc vcase 0 91 1 vli 0 4 1
wrdata core_dc.dat v(case) v(lev)
+ i(vf_inp) i(vf_inn) i(vf_xp) i(vf_xn) i(vf_np7) i(vf_np6) i(vf_np5) i(vf_np4) i(vf_np3)
+ i(vf_np2) i(vf_np1) i(vf_np0) i(vf_nn7) i(vf_nn6) i(vf_nn5) i(vf_nn4) i(vf_nn3) i(vf_nn2)
+ i(vf_nn1) i(vf_nn0) i(vf_lp7) i(vf_lp6) i(vf_lp5) i(vf_lp4) i(vf_lp3) i(vf_lp2) i(vf_lp1)
+ i(vf_lp0) i(vf_ln7) i(vf_ln6) i(vf_ln5) i(vf_ln4) i(vf_ln3) i(vf_ln2) i(vf_ln1) i(vf_ln0)
+ i(vf_lpt) i(vf_lnt) i(vf_fbp) i(vf_fbn) i(vf_sump) i(vf_sumn) i(vf_outp) i(vf_outn)
+ i(vf_dump)

* summing-node capacitance at weight 255 (state A) and 0 (state B), at VCM: 1 V of AC on sump
* and outp, so that the feedback leg and Cf carry none of it. C = Im(Y)/w, Y into sump. The
* inner nodes are let go first, so that their own capacitance counts as it does in use.
alter rh_xp = 1e12
alter rh_xn = 1e12
alter rh_np7 = 1e12
alter rh_np6 = 1e12
alter rh_np5 = 1e12
alter rh_np4 = 1e12
alter rh_np3 = 1e12
alter rh_np2 = 1e12
alter rh_np1 = 1e12
alter rh_np0 = 1e12
alter rh_nn7 = 1e12
alter rh_nn6 = 1e12
alter rh_nn5 = 1e12
alter rh_nn4 = 1e12
alter rh_nn3 = 1e12
alter rh_nn2 = 1e12
alter rh_nn1 = 1e12
alter rh_nn0 = 1e12
alter rh_lp7 = 1e12
alter rh_lp6 = 1e12
alter rh_lp5 = 1e12
alter rh_lp4 = 1e12
alter rh_lp3 = 1e12
alter rh_lp2 = 1e12
alter rh_lp1 = 1e12
alter rh_lp0 = 1e12
alter rh_ln7 = 1e12
alter rh_ln6 = 1e12
alter rh_ln5 = 1e12
alter rh_ln4 = 1e12
alter rh_ln3 = 1e12
alter rh_ln2 = 1e12
alter rh_ln1 = 1e12
alter rh_ln0 = 1e12
alter rh_lpt = 1e12
alter rh_lnt = 1e12
alter rh_fbp = 1e12
alter rh_fbn = 1e12
* level index 2 (VCM): the DC sweep leaves vli at 0, VCM - 0.5 V
alter vli dc = 2
alter vcase dc = 0
op
let ac_bias_v = v(lev)
echo "ac_bias_v = $&ac_bias_v"
ac lin 1 1meg 1meg
let csum_w255_pf = imag(-i(vf_sump)) / (2*pi*1e6) * 1e12
echo "csum_w255_pf = $&csum_w255_pf"
alter vcase dc = 46
ac lin 1 1meg 1meg
let csum_w0_pf = imag(-i(vf_sump)) / (2*pi*1e6) * 1e12
echo "csum_w0_pf = $&csum_w0_pf"

* Cf: AC on sump alone, read where it arrives at outp through the feedback leg and Cf
alter @vf_outp[acmag] = 0
ac lin 1 1meg 1meg
let cf_pf = imag(i(vf_outp)) / (2*pi*1e6) * 1e12
echo "cf_pf = $&cf_pf"
.endc
.end
