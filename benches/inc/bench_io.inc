* ----------------------------------------------------------------------------------------------
* bench_io.inc: common bench conditions
* ----------------------------------------------------------------------------------------------
* AC on the VCM sense line, off unless a deck asks
.param cm_ac=0

* supplies through 0.5 Ohm of wiring
Rvdd vdd_s vdd 0.5
Rvdl vdl_s vdd_logic 0.5

* VCM = vdd/2 from the system's reference, which follows the vdd source (so it ramps with it at
* start-up). Force (dump) and sense (vcm) wires are 1 Ohm each and meet only at the source.
Bcm vcm_s 0 V = v(vdd_s)/2
Rdump vcm_s dump 1
Vcmac vcm_s vcm_a dc 0 ac {cm_ac}
Rvcm vcm_a vcm 1

* inputs through 5 Ohm per side
Rsp inp_s inp 5
Rsn inn_s inn 5

* bias: 10 uA into ibias with 10 MOhm in parallel, from its own supply (never the measured vdd)
Vbs vbs 0 {vdd}
Ib vbs ibias dc 10u
Rib vbs ibias 10meg

* load: 2 pF across the outputs plus 0.2 pF from each output to vss
Cl outp outn 2p
Clp outp 0 0.2p
Cln outn 0 0.2p
