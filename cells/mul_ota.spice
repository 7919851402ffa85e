* mul_ota: summing op-amp of the weight multiplier. Fully differential two-stage Miller op-amp,
* resistive-sense CMFB, power-down with output clamp to `dump`.
*
*   outp - outn = A*(vip - vim); output common mode = V(vcm) (vcm is a sense line: gates only).
*
*   stage 1: pmos pair xp1a/xp1b (gate vip/vim, drains x1p/x1n) from tail xpt; nmos loads xn3a/xn3b
*            whose gates (ncm) are set by the CMFB (mirror from the diode xncd).
*   stage 2: nmos common source xn5a (gate x1p) / xn5b with cascodes xn7a/xn7b (gate vcm) to
*            outp/outn, pmos current sources xp6a/xp6b.
*            Miller: x1p -[rppd Rz]- zp -[cap_cmim Cc]- outp (and the n side).
*   CMFB:    rppd sense resistors outp -> vcms <- outn with cap_cmim in parallel (a wideband divider),
*            pmos pair xpc1 (gate vcms, drain ncm -> diode xncd) / xpc2 (gate vcm, drain dummy
*            diode xncd2). Output CM high -> less current in xpc1 -> ncm lower -> loads sink less
*            -> x1p/x1n rise -> xn5a/xn5b sink more -> output CM falls.
*   bias:    ibn sinks 50 uA (mul_bias) through the diode xpr: every current here is a pmos mirror of
*            it, same L = 0.5u, each with its own series switch sized to its current (equal drop).
*   start-up: bleeds xpbla/xpblb (6.25 uA) pull x1p/x1n up when the pair is cut off (inputs near
*            vdd) and the CMFB has turned the loads off, so outputs stuck high pull themselves down.
*   sleep (en3 = 0, en3b = vdd): series pmos switches cut every vdd branch, ibn is pulled to vdd,
*            x1p/x1n/ncm are pulled to vss (xn5a/xn5b off), outp/outn are clamped to dump (R6).
*
* Currents at tt (from ibn = 50 uA): ref 50, tail 300, bleeds 2 x 6.25, CMFB 78, stage 2 2 x 750:
* about 1.95 mA from vdd in all.
* Junction areas: end strips 0.34u, inner strips 0.38u (shared), drains on the inner strips.
* Loads on the enable lines: en3b about 0.7 pF (supply switch gates), en3 about 5 fF.
* Stability: the CM loop closes inside the cell (outp -> sense -> CMFB -> outp), so a probe at the
* pins breaks only the DM loop. The bench stab takes the CM return ratio at the CMFB pair's gates
* instead, v(vcms) / (v(vcm) - v(vcms)) with AC on the vcm line and the loop closed.
*
* Figures from the block's design decks (scratch, not product benches), on the schematic:
* op-amp with two 4 kOhm / 1 pF feedback legs, C_sum 2 pF (w = 0) or 4 pF and
* 2.41 kOhm (w = 255), 2 pF + 2 x 0.2 pF load; corners tt / ss_hot / ss_cold / ff_cold:
*   loaded DC gain >= 76 dB at w = 255 (ss_hot), GBW 139 MHz (tt); PM (Middlebrook, probes at the
*   drivers) DM >= 53 deg, CM >= 52 deg; multiplier -3 dB at w = 255 >= 26.0 MHz (ss_hot);
*   sigma(Vos) 0.87 mV (20 seeds, tt, mos_tt_mismatch); noise 6.0 nV/rtHz at 1 MHz..20 MHz (tt).

.subckt mul_ota vip vim outp outn vcm dump ibn en3 en3b vdd vss

* ---- reference: diode from vdd, sinks ibn (50 uA) --------------------------------------------
* switch: 9u/0.4u for 50 uA; every supply switch has the same W per uA (about 5.2 kOhm*um at
* tt: 30 mV drop), so the mirrors see equal source drops
xsr sr en3b vdd vdd sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u m=1
* diode: 4 units of 4u/0.5u (12.5 uA each), Vov about 0.25 V
xpr ibn ibn sr vdd sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u m=1
* sleep pull-up of the bias line: mirrors fully off; small, adds little to the ibn node
xpu ibn en3 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1

* ---- stage 1 ---------------------------------------------------------------------------------
* supply switch for tail and bleeds (312.5 uA)
xsa va en3b vdd vdd sg13_hv_pmos w=55u l=0.4u ng=6 as=13.2p ad=10.45p ps=76.21u pd=57.28u m=1
* tail: 24 units, 300 uA
xpt tail ibn va vdd sg13_hv_pmos w=96u l=0.5u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u m=1
* input pair: 288u x 1u = 288 um2 each; 150 uA each, gm/Id about 14, gm1 about 2 mS; bulk on its
* own well at the tail (no body effect). L = 1u, not 0.5u: the kit draws L per device (3 nm), and
* at L = 0.5u that alone gave sigma(Vos) 1.5 mV over 15 seeds (pair only); 0.74 mV at L = 1u.
* Each input adds about 0.9 pF to its summing node.
xp1a x1p vip tail tail sg13_hv_pmos w=288u l=1u ng=24 as=58.32p ad=54.72p ps=321.72u pd=297.12u m=1
xp1b x1n vim tail tail sg13_hv_pmos w=288u l=1u ng=24 as=58.32p ad=54.72p ps=321.72u pd=297.12u m=1
* start-up bleeds: half a unit (6.25 uA) into each stage-1 output
xpbla x1p ibn va vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xpblb x1n ibn va vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
* loads: long L for gain and offset (80 um2; 0.50 mV of sigma(Vos) over 15 seeds, loads only)
xn3a x1p ncm vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u m=1
xn3b x1n ncm vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u m=1

* ---- CMFB --------------------------------------------------------------------------------------
* sense: 50 kOhm each (8x the 6.4 kOhm feedback load at w = 255), rppd 0.5u x 96u
xrsp outp vcms vss rppd w=0.5u l=96u
xrsn outn vcms vss rppd w=0.5u l=96u
* 0.29 pF across each sense resistor: divider flat past the CM crossover (vcms gate load 0.1 pF)
xcsp outp vcms cap_cmim w=14u l=14u
xcsn outn vcms cap_cmim w=14u l=14u
* supply switch and tail: 6.25 units, 78 uA; xpc1 carries half, mirrored x4 into each load
* (4 x 39 uA = 156 uA = pair 150 + bleed 6.25)
xsc vc en3b vdd vdd sg13_hv_pmos w=14u l=0.4u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u m=1
xpct ctail ibn vc vdd sg13_hv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u m=1
* CMFB pair: L = 1u, gm/Id about 6: CM crossover about 30 MHz with Cc
xpc1 ncm vcms ctail ctail sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u m=1
xpc2 nd2 vcm ctail ctail sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u m=1
* CMFB diode: a quarter of a load (ratio 4); small, so the pole at ncm stays above 2x the CM
* crossover; xncd2 matches xpc2's drain voltage
xncd ncm ncm vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=1
xncd2 nd2 nd2 vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=1

* ---- stage 2 -----------------------------------------------------------------------------------
* supply switches, one a side (750 uA each)
xs6a vsp en3b vdd vdd sg13_hv_pmos w=132u l=0.4u ng=12 as=28.38p ad=25.08p ps=159.16u pd=136.56u m=1
xs6b vsn en3b vdd vdd sg13_hv_pmos w=132u l=0.4u ng=12 as=28.38p ad=25.08p ps=159.16u pd=136.56u m=1
* current sources: 60 units, 750 uA each; Vdsat about 0.3 V leaves room for VCM + 0.5 V at 2.97 V
xp6a outp ibn vsp vdd sg13_hv_pmos w=240u l=0.5u ng=30 as=48p ad=45.6p ps=268u pd=251.4u m=1
xp6b outn ibn vsn vdd sg13_hv_pmos w=240u l=0.5u ng=30 as=48p ad=45.6p ps=268u pd=251.4u m=1
* cascodes, gate on the vcm sense line (a gate only: no DC current): their sources sit at
* VCM - Vgs (0.6..1.0 V over corners), so the drivers keep Vds >= 0.5 V and the cascodes keep
* Vgs - 0.5 V >= 0.25 V at the lowest output (VCM - 0.5 V). They lift the 4.8 kOhm ro of the
* L = 0.45u drivers out of the way: stage-2 gain is then set by xp6 and the feedback load.
xn7a outp vcm c5p vss sg13_hv_nmos w=224u l=0.45u ng=28 as=44.96p ad=42.56p ps=251.24u pd=234.64u m=1
xn7b outn vcm c5n vss sg13_hv_nmos w=224u l=0.45u ng=28 as=44.96p ad=42.56p ps=251.24u pd=234.64u m=1
* drivers: 224u/0.45u, 750 uA, gm about 9 mS: second pole >= 1.2 x GBW with 7 pF a side
xn5a c5p x1p vss vss sg13_hv_nmos w=224u l=0.45u ng=28 as=44.96p ad=42.56p ps=251.24u pd=234.64u m=1
xn5b c5n x1n vss vss sg13_hv_nmos w=224u l=0.45u ng=28 as=44.96p ad=42.56p ps=251.24u pd=234.64u m=1
* Miller: Cc = 34u x 34u (about 1.7 pF) for GBW about 140 MHz loaded (tt); Rz = rppd
* 2u x 3.5u, about 490 Ohm (4.5x 1/gm5): a left-half-plane zero near 300 MHz that lifts the DM and
* CM phase margins by about 10 deg. Larger Rz gives more margin but less closed-loop bandwidth
* (multiplier -3 dB at w = 255, ss_hot: 26.0 MHz here; with Cc = 2 pF it fell to 23.5 MHz).
xrza x1p zp vss rppd w=2u l=3.5u
xrzb x1n zn vss rppd w=2u l=3.5u
xcca zp outp cap_cmim w=34u l=34u
xccb zn outn cap_cmim w=34u l=34u

* ---- sleep -------------------------------------------------------------------------------------
* output clamps to dump: a few kOhm is enough to hold the summing nodes; small off capacitance
xclp outp en3b dump vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xcln outn en3b dump vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
* pull-downs: stage-2 drivers and stage-1 loads off in sleep
xpdp x1p en3b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xpdn x1n en3b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
xpdc ncm en3b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
.ends mul_ota
