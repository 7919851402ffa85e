* ----------------------------------------------------------------------------------------------
* mul_core.spice: sign selector, corrected R-2R ladders, feedback legs
* ----------------------------------------------------------------------------------------------
* Every leg, the termination and the feedback carry one identical transmission gate at VCM.
* Its on-resistance Ron (38.95 Ohm at tt, 27 C, VCM, from the ron bench) is taken off the
* leg's rppd: 2R leg = R segment + (R - Ron) segment, so heads and contacts scale with the
* ratio. The sign gates' Ron_sel (25.81 Ohm) comes off the first series element (R - Ron_sel).
* MOS junctions: as/ad/ps/pd from the kit's finger formulas, drains on the inner stripes.

.subckt mul_core inp inn sgn sgnb b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ sump sumn outp outn dump vdd vss

* ---- sign selector ---------------------------------------------------------------------------
* sgn = 1 straight (inp to xp, inn to xn), sgn = 0 crossed; drains on xp and xn
* nmos 90/0.45 with pmos 340/0.45: Ron_sel = 0.66 Ron at VCM, flattest over VCM +-0.5 V, with
* the legs' L and gate swing so that it tracks them over corners (R5). The pmos carries the
* VCM + 0.5 V half, where the nmos is nearly off.
xmnsa xp sgn  inp vss sg13_hv_nmos w=90u  l=0.45u ng=20 as=18.450p ad=17.100p ps=107.20u pd=97.60u
xmpsa xp sgnb inp vdd sg13_hv_pmos w=340u l=0.45u ng=68 as=66.100p ad=64.600p ps=376.44u pd=365.84u
xmnsc xp sgnb inn vss sg13_hv_nmos w=90u  l=0.45u ng=20 as=18.450p ad=17.100p ps=107.20u pd=97.60u
xmpsc xp sgn  inn vdd sg13_hv_pmos w=340u l=0.45u ng=68 as=66.100p ad=64.600p ps=376.44u pd=365.84u
xmnsb xn sgn  inn vss sg13_hv_nmos w=90u  l=0.45u ng=20 as=18.450p ad=17.100p ps=107.20u pd=97.60u
xmpsb xn sgnb inn vdd sg13_hv_pmos w=340u l=0.45u ng=68 as=66.100p ad=64.600p ps=376.44u pd=365.84u
xmnsd xn sgnb inp vss sg13_hv_nmos w=90u  l=0.45u ng=20 as=18.450p ad=17.100p ps=107.20u pd=97.60u
xmpsd xn sgn  inp vdd sg13_hv_pmos w=340u l=0.45u ng=68 as=66.100p ad=64.600p ps=376.44u pd=365.84u

* ---- ladder P: xp to np7..np0, legs to sump (b = 1) or dump (b = 0) --------------------------
* series elements: R = 2.000 kOhm segments (W = 4 um, sigma 0.14 % each), the first R - Ron_sel
xrsp  xp  np7 vss rppd w=4.0u l=30.195u b=0
xrp76 np7 np6 vss rppd w=4.0u l=30.590u b=0
xrp65 np6 np5 vss rppd w=4.0u l=30.590u b=0
xrp54 np5 np4 vss rppd w=4.0u l=30.590u b=0
xrp43 np4 np3 vss rppd w=4.0u l=30.590u b=0
xrp32 np3 np2 vss rppd w=4.0u l=30.590u b=0
xrp21 np2 np1 vss rppd w=4.0u l=30.590u b=0
xrp10 np1 np0 vss rppd w=4.0u l=30.590u b=0

* legs: np_k -[R]- jp_k -[R - Ron]- lp_k, then one gate to sump and one to dump
* nmos 88/0.45 carries about 96 % of the conductance at VCM (R3); pmos Wn/4 keeps it a
* gate at low capacitance cost. The dump gate equals the sum gate, so that Ron is the same
* in either state. Drains face the summing node (sum gates) and the leg node (dump gates).
xrlp7a np7 jp7 vss rppd w=4.0u l=30.590u b=0
xrlp7b jp7 lp7 vss rppd w=4.0u l=29.990u b=0
xmnp7s sump b7  lp7  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp7s sump bb7 lp7  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnp7d lp7  bb7 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp7d lp7  b7  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrlp6a np6 jp6 vss rppd w=4.0u l=30.590u b=0
xrlp6b jp6 lp6 vss rppd w=4.0u l=29.990u b=0
xmnp6s sump b6  lp6  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp6s sump bb6 lp6  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnp6d lp6  bb6 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp6d lp6  b6  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrlp5a np5 jp5 vss rppd w=4.0u l=30.590u b=0
xrlp5b jp5 lp5 vss rppd w=4.0u l=29.990u b=0
xmnp5s sump b5  lp5  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp5s sump bb5 lp5  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnp5d lp5  bb5 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp5d lp5  b5  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrlp4a np4 jp4 vss rppd w=4.0u l=30.590u b=0
xrlp4b jp4 lp4 vss rppd w=4.0u l=29.990u b=0
xmnp4s sump b4  lp4  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp4s sump bb4 lp4  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnp4d lp4  bb4 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp4d lp4  b4  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrlp3a np3 jp3 vss rppd w=4.0u l=30.590u b=0
xrlp3b jp3 lp3 vss rppd w=4.0u l=29.990u b=0
xmnp3s sump b3  lp3  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp3s sump bb3 lp3  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnp3d lp3  bb3 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp3d lp3  b3  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrlp2a np2 jp2 vss rppd w=4.0u l=30.590u b=0
xrlp2b jp2 lp2 vss rppd w=4.0u l=29.990u b=0
xmnp2s sump b2  lp2  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp2s sump bb2 lp2  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnp2d lp2  bb2 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp2d lp2  b2  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrlp1a np1 jp1 vss rppd w=4.0u l=30.590u b=0
xrlp1b jp1 lp1 vss rppd w=4.0u l=29.990u b=0
xmnp1s sump b1  lp1  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp1s sump bb1 lp1  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnp1d lp1  bb1 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp1d lp1  b1  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrlp0a np0 jp0 vss rppd w=4.0u l=30.590u b=0
xrlp0b jp0 lp0 vss rppd w=4.0u l=29.990u b=0
xmnp0s sump b0  lp0  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp0s sump bb0 lp0  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnp0d lp0  bb0 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpp0d lp0  b0  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

* termination: np0 -[R]- jpt -[R - Ron]- lpt, gate always on to dump
xrtpa np0 jpt vss rppd w=4.0u l=30.590u b=0
xrtpb jpt lpt vss rppd w=4.0u l=29.990u b=0
xmnpt dump vdd lpt vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmppt dump vss lpt vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

* feedback: sump - gate always on - fbp -[R - Ron]- jfp -[R]- outp, with Cf across the whole leg
* The gate sits at the summing node (VCM), never at the output (R2). Cf is 1.0 pF with its
* top plate (PLUS) on the summing node.
xmnpf sump vdd fbp vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmppf sump vss fbp vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xrfpa fbp jfp  vss rppd w=4.0u l=29.990u b=0
xrfpb jfp outp vss rppd w=4.0u l=30.590u b=0
xcfp sump outp cap_cmim w=25.8u l=25.8u

* ---- ladder N: xn to nn7..nn0, legs to sumn (b = 1) or dump (b = 0) --------------------------
* series elements, as in ladder P
xrsn  xn  nn7 vss rppd w=4.0u l=30.195u b=0
xrn76 nn7 nn6 vss rppd w=4.0u l=30.590u b=0
xrn65 nn6 nn5 vss rppd w=4.0u l=30.590u b=0
xrn54 nn5 nn4 vss rppd w=4.0u l=30.590u b=0
xrn43 nn4 nn3 vss rppd w=4.0u l=30.590u b=0
xrn32 nn3 nn2 vss rppd w=4.0u l=30.590u b=0
xrn21 nn2 nn1 vss rppd w=4.0u l=30.590u b=0
xrn10 nn1 nn0 vss rppd w=4.0u l=30.590u b=0

* legs: nn_k -[R]- jn_k -[R - Ron]- ln_k, then one gate to sumn and one to dump
xrln7a nn7 jn7 vss rppd w=4.0u l=30.590u b=0
xrln7b jn7 ln7 vss rppd w=4.0u l=29.990u b=0
xmnn7s sumn b7  ln7  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn7s sumn bb7 ln7  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnn7d ln7  bb7 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn7d ln7  b7  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrln6a nn6 jn6 vss rppd w=4.0u l=30.590u b=0
xrln6b jn6 ln6 vss rppd w=4.0u l=29.990u b=0
xmnn6s sumn b6  ln6  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn6s sumn bb6 ln6  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnn6d ln6  bb6 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn6d ln6  b6  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrln5a nn5 jn5 vss rppd w=4.0u l=30.590u b=0
xrln5b jn5 ln5 vss rppd w=4.0u l=29.990u b=0
xmnn5s sumn b5  ln5  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn5s sumn bb5 ln5  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnn5d ln5  bb5 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn5d ln5  b5  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrln4a nn4 jn4 vss rppd w=4.0u l=30.590u b=0
xrln4b jn4 ln4 vss rppd w=4.0u l=29.990u b=0
xmnn4s sumn b4  ln4  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn4s sumn bb4 ln4  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnn4d ln4  bb4 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn4d ln4  b4  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrln3a nn3 jn3 vss rppd w=4.0u l=30.590u b=0
xrln3b jn3 ln3 vss rppd w=4.0u l=29.990u b=0
xmnn3s sumn b3  ln3  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn3s sumn bb3 ln3  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnn3d ln3  bb3 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn3d ln3  b3  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrln2a nn2 jn2 vss rppd w=4.0u l=30.590u b=0
xrln2b jn2 ln2 vss rppd w=4.0u l=29.990u b=0
xmnn2s sumn b2  ln2  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn2s sumn bb2 ln2  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnn2d ln2  bb2 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn2d ln2  b2  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrln1a nn1 jn1 vss rppd w=4.0u l=30.590u b=0
xrln1b jn1 ln1 vss rppd w=4.0u l=29.990u b=0
xmnn1s sumn b1  ln1  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn1s sumn bb1 ln1  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnn1d ln1  bb1 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn1d ln1  b1  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

xrln0a nn0 jn0 vss rppd w=4.0u l=30.590u b=0
xrln0b jn0 ln0 vss rppd w=4.0u l=29.990u b=0
xmnn0s sumn b0  ln0  vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn0s sumn bb0 ln0  vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xmnn0d ln0  bb0 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpn0d ln0  b0  dump vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

* termination: nn0 -[R]- jnt -[R - Ron]- lnt, gate always on to dump
xrtna nn0 jnt vss rppd w=4.0u l=30.590u b=0
xrtnb jnt lnt vss rppd w=4.0u l=29.990u b=0
xmnnt dump vdd lnt vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpnt dump vss lnt vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u

* feedback: sumn - gate always on - fbn -[R - Ron]- jfn -[R]- outn, with Cf across the whole leg
xmnnf sumn vdd fbn vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u
xmpnf sumn vss fbn vdd sg13_hv_pmos w=22u l=0.45u ng=4  as=5.830p  ad=4.180p  ps=35.12u  pd=23.52u
xrfna fbn jfn  vss rppd w=4.0u l=29.990u b=0
xrfnb jfn outn vss rppd w=4.0u l=30.590u b=0
xcfn sumn outn cap_cmim w=25.8u l=25.8u

.ends mul_core
