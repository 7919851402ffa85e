* mul_bias: nmos mirror bias with power-down, 10 uA in at `ibias`, 50 uA sunk from `ibn` when awake.
*
*   ibias --+-- xr (diode, 1 unit) -- vss            reference: sinks the bench current ALWAYS (R8),
*           |                                        so `ibias` rests at Vgs in sleep too
*           +-- gates of xo1..xo5 (5 units)          output mirror, ratio 5, gates never discharged
*   ibn -- xs (switch, gate en3) -- d -- xo1..xo5 -- vss
*
* Power-down: the series switch xs sits between `ibn` and the mirror's drains, so in sleep (en3 = 0)
* ibn carries nothing while the mirror's gate stays on the reference's Vgs; xo pulls d to vss and xs
* has 0 V across gate-source. Wake is then only the switch closing and the op-amp's line settling.
* Accuracy: unit 4u/4u: long L for output resistance (xo's drain sits near vdd - 1.2 V, the
* reference's at Vgs, about 0.9 V), 16 um2 a unit for matching (sigma Vt about 1.8 mV). Each unit is
* its own instance so that mismatch draws are independent.
* en3b is not needed: no node of this cell must be driven in sleep (xs's drain belongs to the op-amp's
* diode, d is held by the mirror); the pin is kept for the planned port list.
* Junction areas: single finger as = ad = w*0.34u, ps = pd = 2*(w + 0.34u).

.subckt mul_bias ibias ibn en3 en3b vdd vss
* reference diode, one unit: 10 uA at Vov about 0.2 V
xr ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
* output mirror, five units, each the reference's size: 50 uA
xo1 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xo2 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xo3 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xo4 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xo5 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
* series power-down switch: 2u/0.45u, about 0.5 kOhm on, 25 mV at 50 uA; small so its gate's
* coupling into d and ibn at the en3 edge stays small
xs ibn en3 d vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
.ends mul_bias
