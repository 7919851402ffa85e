* model ota: open-loop gain, offset, input noise and capacitance of the summer
* ----------------------------------------------------------------------------------------------
* ota.sp: the op-amp's parameters for the model
* ----------------------------------------------------------------------------------------------
* Inductors close the loop at DC only (vim from outp, vip from outn), so the operating point is
* the one in use and the offset appears at the output, while capacitors feed the AC input and
* the loop is open at every frequency of the analyses (1 GH is 6 GOhm at 1 Hz).
.include ../../cells/mul_ota.spice
.include ../../cells/mul_bias.spice
.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-15
* reltol 1e-5, not the core deck's 1e-6: at 1e-6 the operating point fails at ss, -40 C, 3.63 V.
* The offset is then symmetric to about 10 uV.
* DC test load, and the feedback network of weight 255 as the summer's load (the bench script
* sets these from the core deck)
.param rload=10k rf=4k cf=1p rsum=2.35k csum=3.9p

Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rdump vcm_s dump 1
Rvcm vcm_s vcm 1
Ven en3 0 {vdd}
Venb en3b 0 0

* bias from its own supply, as in the benches
Vbs vbs 0 {vdd}
Ib vbs ibias dc 10u
Rib vbs ibias 10meg

xota vip vim outp outn vcm vcms vcms dump ibn en3 en3b vdd 0 mul_ota
xbias ibias ibn en3 en3b vdd 0 mul_bias

* operating-point guesses, as the whole-circuit benches give them
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vip)={vdd/2} v(vim)={vdd/2} v(vcms)={vdd/2}
.nodeset v(xota.x1p)=0.78 v(xota.x1n)=0.78 v(xota.zp)=0.78 v(xota.zn)=0.78
.nodeset v(xota.ncm)=1.22 v(xota.nd2)=1.22 v(xota.s3p)=0.17 v(xota.s3n)=0.17
.nodeset v(xota.scd)=0.17 v(xota.scd2)=0.17
.nodeset v(xota.c5p)={vdd/2-0.91} v(xota.c5n)={vdd/2-0.91}
.nodeset v(xota.tail)={vdd/2+0.8} v(xota.ctail)={vdd/2+0.9} v(ibn)={vdd-0.92}

* DC loop and AC input; vmip reads the current into vip
Lfp outp vim 1e9
Lfn outn vip 1e9
Vin vd 0 dc 0 ac 1
Eacp acp vcm_s vd 0 0.5
Eacn acn vcm_s vd 0 -0.5
Vmip acp mp 0
Cip vip mp 1
Cim vim acn 1

* bench load
Cl outp outn 2p
Clp outp 0 0.2p
Cln outn 0 0.2p

* switched loads, open at first: a resistor across the outputs, and each side's feedback
* network into a replica of its summing node
Rswl outp ld 1e15
Rld ld outn {rload}
Rswp outp fp 1e15
Rfp fp sp {rf}
Cfp fp sp {cf}
Rsp sp vcm_s {rsum}
Csp sp 0 {csum}
Rswn outn fn 1e15
Rfn fn sn {rf}
Cfn fn sn {cf}
Rsn sn vcm_s {rsum}
Csn sn 0 {csum}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* offset: with the loop closed at DC, v(outp) - v(outn) = A/(1 + A) vos
op
let vod_mv = (v(outp) - v(outn)) * 1e3
let vcm_out_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
echo "vod_mv = $&vod_mv"
echo "out_cm_mv = $&vcm_out_mv"

* DC gain without a load, then with rload across the outputs
ac lin 1 1 1
let a_open = mag(v(outp) - v(outn))
echo "a_open = $&a_open"
alter rswl = 1e-3
ac lin 1 1 1
let a_loaded = mag(v(outp) - v(outn))
echo "a_loaded = $&a_loaded"
alter rswl = 1e15

* input noise density, without any external resistor on the outputs
noise v(outp, outn) vin dec 10 1k 20meg
setplot previous
wrdata ota_noise.dat inoise_spectrum

* loop-gain response with the feedback networks as load: GBW, phase there, DC gain
alter rswp = 1e-3
alter rswn = 1e-3
ac dec 40 1 1g
let a_db = vdb(outp, outn)
let a_deg = 180 / pi * cph(v(outp) - v(outn))
meas ac a_net find a_db at=1
meas ac gbw when a_db=0
meas ac phase_gbw find a_deg at=gbw
echo "a_net_db = $&a_net"
echo "gbw_hz = $&gbw"
echo "phase_gbw_deg = $&phase_gbw"

* input capacitance of one side at 1 MHz, with the other side driven opposite
ac lin 1 1meg 1meg
let cin_pf = imag(i(vmip) / v(vip)) / (2*pi*1e6) * 1e12
echo "cin_pf = $&cin_pf"
.endc
.end
