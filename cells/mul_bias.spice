* ----------------------------------------------------------------------------------------------
* mul_bias.spice: mirror bias with power-down
* ----------------------------------------------------------------------------------------------
* The reference diode sinks the bench current in sleep too, so ibias rests at Vgs and no bias
* gate has to be recharged on wake. Sleep opens only the series switch to ibn. en3b is unused.
* Junction areas: single finger as = ad = w*0.34u, ps = pd = 2*(w + 0.34u).

.subckt mul_bias ibias ibn en3 en3b vdd vss

* reference diode, 10 uA at Vov about 0.2 V
xr  ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1

* output mirror, ratio 5 (50 uA)
* 4u/4u units: long L for output resistance, 16 um2 for sigma(Vt) about 1.8 mV, one instance each
xo1 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xo2 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xo3 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xo4 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1
xo5 d ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=1

* power-down switch
* 2u/0.45u for little gate coupling at the en3 edge. Its gate is at vdd and body effect lifts
* its Vt to about 0.94 V (tt), so it runs saturated as a source follower and drops 0.41 V at
* 50 uA (tt), 0.46 V (ss_hot), 0.31 V (ss_cold) and 0.36 V (ff_cold). That leaves the mirror's
* drains 1.56 V (ss_hot) or more above vss.
xs  ibn en3 d vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1

.ends mul_bias
