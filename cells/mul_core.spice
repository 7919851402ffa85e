* mul_core: core of the four-quadrant weight multiplier (IHP SG13G2, sg13_hv at 3.3 V).
* Sign selector (4 transmission gates), two on-resistance-corrected R-2R ladders (P lands on
* sump, N on sumn; R = 2 kOhm rppd, W = 4 um), one termination leg and one feedback leg per side,
* and Cf = 1.0 pF MIM across each feedback leg. With an ideal summer on sump/sumn:
*   outp - outn = -(m/256)*(inp - inn) at sgn = 1 (straight), +(m/256)*(inp - inn) at sgn = 0 (crossed),
*   m = sum(b_k * 2^k); gain at m = 255 is 255/256.
* Correction: every leg, the termination and the feedback carry one identical TG (nmos 88/0.45,
* pmos 22/0.45; Ron 38.95 Ohm at tt, 27 C, VCM) whose conducting Ron is subtracted from the
* leg's rppd (2R leg = R segment + (R - Ron) segment, so heads and contacts scale with the ratio);
* every such TG sits at VCM.
* The sign TG's Ron_sel (nmos 90/0.45, pmos 340/0.45; 25.81 Ohm at tt, VCM) is subtracted from
* the first series element (R - Ron_sel).
* Tracking rule (R5): Ron_sel ~ 0.65*Ron, same L (0.45 um) and the same 0/vdd gate swing, so the
* leg error (+0.65*dRon/2R at m = 255) and the selector error (-dRon_sel/2R) cancel over corners.
* Gates: b_k/bb_k, sgn/sgnb are 0/vdd complementary; always-on TGs are tied to vdd/vss here.
* Internal nodes (probed by benches, keep stable): xp xn (ladder inputs after the sign TGs),
* np7..np0 nn7..nn0 (ladder nodes), jp*/jn* (joint of a leg's two rppd segments),
* lp7..lp0 ln7..ln0 (leg rppd to its TG pair), lpt lnt (termination), fbp fbn (feedback TG to
* its rppd), jfp jfn (joint of the feedback rppd segments).
* Devices: one instance per resistor segment and per MOS (mismatch is per instance), no m copies.
* MOS junctions: as/ad/ps/pd from the kit's finger formulas (even ng, drain stripes inside);
* drains face the summing node (sum TGs) and the leg node (dump TGs), the smaller side.

.subckt mul_core inp inn sgn sgnb b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sump sumn outp outn dump vdd vss
* ---- sign selector: sgn=1 straight (inp->xp, inn->xn), sgn=0 crossed (inn->xp, inp->xn) ----
xmnsa xp sgn inp vss sg13_hv_nmos w=90u l=0.45u ng=20 as=18.450p ad=17.100p ps=107.20u pd=97.60u  ; sign TG nmos 90/0.45 with pmos 340/0.45: Ron_sel = 0.66*Ron at VCM, flattest over VCM+-0.5 V (R5); drains on x
xmpsa xp sgnb inp vdd sg13_hv_pmos w=340u l=0.45u ng=68 as=66.100p ad=64.600p ps=376.44u pd=365.84u  ; sign TG pmos: carries the VCM+0.5 V half, where the nmos is nearly off
xmnsb xn sgn inn vss sg13_hv_nmos w=90u l=0.45u ng=20 as=18.450p ad=17.100p ps=107.20u pd=97.60u  ; sign TG nmos 90/0.45 with pmos 340/0.45: Ron_sel = 0.66*Ron at VCM, flattest over VCM+-0.5 V (R5); drains on x
xmpsb xn sgnb inn vdd sg13_hv_pmos w=340u l=0.45u ng=68 as=66.100p ad=64.600p ps=376.44u pd=365.84u  ; sign TG pmos: carries the VCM+0.5 V half, where the nmos is nearly off
xmnsc xp sgnb inn vss sg13_hv_nmos w=90u l=0.45u ng=20 as=18.450p ad=17.100p ps=107.20u pd=97.60u  ; sign TG nmos 90/0.45 with pmos 340/0.45: Ron_sel = 0.66*Ron at VCM, flattest over VCM+-0.5 V (R5); drains on x
xmpsc xp sgn inn vdd sg13_hv_pmos w=340u l=0.45u ng=68 as=66.100p ad=64.600p ps=376.44u pd=365.84u  ; sign TG pmos: carries the VCM+0.5 V half, where the nmos is nearly off
xmnsd xn sgnb inp vss sg13_hv_nmos w=90u l=0.45u ng=20 as=18.450p ad=17.100p ps=107.20u pd=97.60u  ; sign TG nmos 90/0.45 with pmos 340/0.45: Ron_sel = 0.66*Ron at VCM, flattest over VCM+-0.5 V (R5); drains on x
xmpsd xn sgn inp vdd sg13_hv_pmos w=340u l=0.45u ng=68 as=66.100p ad=64.600p ps=376.44u pd=365.84u  ; sign TG pmos: carries the VCM+0.5 V half, where the nmos is nearly off
* ---- ladder P: xp -> np7..np0, legs land on sump (b=1) or dump (b=0) ----
xrsp xp np7 vss rppd w=4.0u l=30.195u b=0  ; R - Ron_sel = 1974.19 Ohm: Ron_sel 25.81 Ohm subtracted (sign TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xrp76 np7 np6 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrp65 np6 np5 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrp54 np5 np4 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrp43 np4 np3 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrp32 np3 np2 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrp21 np2 np1 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrp10 np1 np0 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
* leg 7 (MSB): np7 -[R]- jp7 -[R-Ron]- lp7 -TG(b7)- sump | -TG(bb7)- dump
xrlp7a np7 jp7 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrlp7b jp7 lp7 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnp7s sump b7 lp7 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpp7s sump bb7 lp7 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnp7d lp7 bb7 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpp7d lp7 b7 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 6: np6 -[R]- jp6 -[R-Ron]- lp6 -TG(b6)- sump | -TG(bb6)- dump
xrlp6a np6 jp6 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrlp6b jp6 lp6 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnp6s sump b6 lp6 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpp6s sump bb6 lp6 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnp6d lp6 bb6 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpp6d lp6 b6 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 5: np5 -[R]- jp5 -[R-Ron]- lp5 -TG(b5)- sump | -TG(bb5)- dump
xrlp5a np5 jp5 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrlp5b jp5 lp5 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnp5s sump b5 lp5 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpp5s sump bb5 lp5 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnp5d lp5 bb5 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpp5d lp5 b5 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 4: np4 -[R]- jp4 -[R-Ron]- lp4 -TG(b4)- sump | -TG(bb4)- dump
xrlp4a np4 jp4 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrlp4b jp4 lp4 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnp4s sump b4 lp4 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpp4s sump bb4 lp4 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnp4d lp4 bb4 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpp4d lp4 b4 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 3: np3 -[R]- jp3 -[R-Ron]- lp3 -TG(b3)- sump | -TG(bb3)- dump
xrlp3a np3 jp3 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrlp3b jp3 lp3 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnp3s sump b3 lp3 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpp3s sump bb3 lp3 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnp3d lp3 bb3 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpp3d lp3 b3 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 2: np2 -[R]- jp2 -[R-Ron]- lp2 -TG(b2)- sump | -TG(bb2)- dump
xrlp2a np2 jp2 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrlp2b jp2 lp2 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnp2s sump b2 lp2 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpp2s sump bb2 lp2 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnp2d lp2 bb2 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpp2d lp2 b2 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 1: np1 -[R]- jp1 -[R-Ron]- lp1 -TG(b1)- sump | -TG(bb1)- dump
xrlp1a np1 jp1 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrlp1b jp1 lp1 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnp1s sump b1 lp1 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpp1s sump bb1 lp1 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnp1d lp1 bb1 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpp1d lp1 b1 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 0: np0 -[R]- jp0 -[R-Ron]- lp0 -TG(b0)- sump | -TG(bb0)- dump
xrlp0a np0 jp0 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrlp0b jp0 lp0 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnp0s sump b0 lp0 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpp0s sump bb0 lp0 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnp0d lp0 bb0 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpp0d lp0 b0 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* termination: np0 -[R]- jpt -[R-Ron]- lpt -TG(on)- dump
xrtpa np0 jpt vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrtpb jpt lpt vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnpt dump vdd lpt vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; termination TG, always on, identical to the leg TG
xmppt dump vss lpt vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; termination TG, always on, identical to the leg TG
* feedback: sump -TG(on)- fbp -[R-Ron]- jfp -[R]- outp; TG at the summing node (VCM), never at the output (R2)
xmnpf sump vdd fbp vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; feedback TG, always on, identical to the leg TG
xmppf sump vss fbp vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; feedback TG, always on, identical to the leg TG
xrfpa fbp jfp vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xrfpb jfp outp vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xcfp sump outp cap_cmim w=25.8u l=25.8u  ; Cf = 1.0 pF across the whole feedback leg: top plate (PLUS) on the summing node, bottom plate on the driven output
* ---- ladder N: xn -> nn7..nn0, legs land on sumn (b=1) or dump (b=0) ----
xrsn xn nn7 vss rppd w=4.0u l=30.195u b=0  ; R - Ron_sel = 1974.19 Ohm: Ron_sel 25.81 Ohm subtracted (sign TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xrn76 nn7 nn6 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrn65 nn6 nn5 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrn54 nn5 nn4 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrn43 nn4 nn3 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrn32 nn3 nn2 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrn21 nn2 nn1 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrn10 nn1 nn0 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
* leg 7 (MSB): nn7 -[R]- jn7 -[R-Ron]- ln7 -TG(b7)- sumn | -TG(bb7)- dump
xrln7a nn7 jn7 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrln7b jn7 ln7 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnn7s sumn b7 ln7 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpn7s sumn bb7 ln7 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnn7d ln7 bb7 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpn7d ln7 b7 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 6: nn6 -[R]- jn6 -[R-Ron]- ln6 -TG(b6)- sumn | -TG(bb6)- dump
xrln6a nn6 jn6 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrln6b jn6 ln6 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnn6s sumn b6 ln6 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpn6s sumn bb6 ln6 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnn6d ln6 bb6 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpn6d ln6 b6 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 5: nn5 -[R]- jn5 -[R-Ron]- ln5 -TG(b5)- sumn | -TG(bb5)- dump
xrln5a nn5 jn5 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrln5b jn5 ln5 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnn5s sumn b5 ln5 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpn5s sumn bb5 ln5 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnn5d ln5 bb5 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpn5d ln5 b5 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 4: nn4 -[R]- jn4 -[R-Ron]- ln4 -TG(b4)- sumn | -TG(bb4)- dump
xrln4a nn4 jn4 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrln4b jn4 ln4 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnn4s sumn b4 ln4 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpn4s sumn bb4 ln4 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnn4d ln4 bb4 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpn4d ln4 b4 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 3: nn3 -[R]- jn3 -[R-Ron]- ln3 -TG(b3)- sumn | -TG(bb3)- dump
xrln3a nn3 jn3 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrln3b jn3 ln3 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnn3s sumn b3 ln3 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpn3s sumn bb3 ln3 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnn3d ln3 bb3 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpn3d ln3 b3 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 2: nn2 -[R]- jn2 -[R-Ron]- ln2 -TG(b2)- sumn | -TG(bb2)- dump
xrln2a nn2 jn2 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrln2b jn2 ln2 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnn2s sumn b2 ln2 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpn2s sumn bb2 ln2 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnn2d ln2 bb2 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpn2d ln2 b2 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 1: nn1 -[R]- jn1 -[R-Ron]- ln1 -TG(b1)- sumn | -TG(bb1)- dump
xrln1a nn1 jn1 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrln1b jn1 ln1 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnn1s sumn b1 ln1 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpn1s sumn bb1 ln1 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnn1d ln1 bb1 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpn1d ln1 b1 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* leg 0: nn0 -[R]- jn0 -[R-Ron]- ln0 -TG(b0)- sumn | -TG(bb0)- dump
xrln0a nn0 jn0 vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrln0b jn0 ln0 vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnn0s sumn b0 ln0 vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to sum, nmos: carries ~96% of the conductance at VCM (R3); drain stripes on the summing node
xmpn0s sumn bb0 ln0 vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to sum, pmos Wn/4: keeps it a TG at low cap cost
xmnn0d ln0 bb0 dump vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; leg TG to dump, same device as the sum side so Ron is the same for either state
xmpn0d ln0 b0 dump vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; leg TG to dump, pmos as the sum side
* termination: nn0 -[R]- jnt -[R-Ron]- lnt -TG(on)- dump
xrtna nn0 jnt vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xrtnb jnt lnt vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xmnnt dump vdd lnt vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; termination TG, always on, identical to the leg TG
xmpnt dump vss lnt vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; termination TG, always on, identical to the leg TG
* feedback: sumn -TG(on)- fbn -[R-Ron]- jfn -[R]- outn; TG at the summing node (VCM), never at the output (R2)
xmnnf sumn vdd fbn vss sg13_hv_nmos w=88u l=0.45u ng=20 as=18.040p ad=16.720p ps=105.00u pd=95.60u  ; feedback TG, always on, identical to the leg TG
xmpnf sumn vss fbn vdd sg13_hv_pmos w=22u l=0.45u ng=4 as=5.830p ad=4.180p ps=35.12u pd=23.52u  ; feedback TG, always on, identical to the leg TG
xrfna fbn jfn vss rppd w=4.0u l=29.990u b=0  ; R - Ron = 1961.05 Ohm: Ron 38.95 Ohm subtracted (leg TG, tt, 27 C, VCM, by the deck benches/ron.sp)
xrfnb jfn outn vss rppd w=4.0u l=30.590u b=0  ; R = 2.000 kOhm segment, W = 4 um: sigma 0.14 % a segment
xcfn sumn outn cap_cmim w=25.8u l=25.8u  ; Cf = 1.0 pF across the whole feedback leg: top plate (PLUS) on the summing node, bottom plate on the driven output
* ---- estimated wire loads (schematic only; dropped once the core is drawn and extracted) ----
* Metal2 to substrate from the kit's extraction rules: 18.2 aF/um2 area + 34.8 aF/um per edge;
* a 3 um bus is 0.12 fF/um, taken as 0.15 fF/um with neighbour coupling; a 1 um line 0.09 -> 0.1 fF/um.
cwsp sump vss 45f   ; summing bus, star-routed to 10 legs + Cf + op-amp input: ~300 um x 0.15 fF/um
cwsn sumn vss 45f   ; as sump
cwd dump vss 60f    ; dump bus shared by both ladders: ~400 um x 0.15 fF/um
cwop outp vss 15f   ; output to feedback leg and Cf bottom plate: ~100 um x 0.15 fF/um
cwon outn vss 15f   ; as outp
cwxp xp vss 3f      ; sign TG to first series rppd: ~30 um x 0.1 fF/um
cwxn xn vss 3f      ; as xp
cwnp7 np7 vss 2f    ; ladder node np7: ~20 um x 0.1 fF/um
cwnp6 np6 vss 2f    ; ladder node np6: ~20 um x 0.1 fF/um
cwnp5 np5 vss 2f    ; ladder node np5: ~20 um x 0.1 fF/um
cwnp4 np4 vss 2f    ; ladder node np4: ~20 um x 0.1 fF/um
cwnp3 np3 vss 2f    ; ladder node np3: ~20 um x 0.1 fF/um
cwnp2 np2 vss 2f    ; ladder node np2: ~20 um x 0.1 fF/um
cwnp1 np1 vss 2f    ; ladder node np1: ~20 um x 0.1 fF/um
cwnp0 np0 vss 2f    ; ladder node np0: ~20 um x 0.1 fF/um
cwnn7 nn7 vss 2f    ; ladder node nn7: ~20 um x 0.1 fF/um
cwnn6 nn6 vss 2f    ; ladder node nn6: ~20 um x 0.1 fF/um
cwnn5 nn5 vss 2f    ; ladder node nn5: ~20 um x 0.1 fF/um
cwnn4 nn4 vss 2f    ; ladder node nn4: ~20 um x 0.1 fF/um
cwnn3 nn3 vss 2f    ; ladder node nn3: ~20 um x 0.1 fF/um
cwnn2 nn2 vss 2f    ; ladder node nn2: ~20 um x 0.1 fF/um
cwnn1 nn1 vss 2f    ; ladder node nn1: ~20 um x 0.1 fF/um
cwnn0 nn0 vss 2f    ; ladder node nn0: ~20 um x 0.1 fF/um
.ends mul_core
