* ----------------------------------------------------------------------------------------------
* op_guess.inc: operating-point guesses of the awake op-amp
* ----------------------------------------------------------------------------------------------
* Written against the corner's vdd and VCM, because a fixed value that suits one corner misleads
* at another (the cascode sources c5p/c5n sit at 0.75 V at tt and 0.58 V at ss_hot, where a tt
* guess failed). Not for .dc sweeps.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xtop.xsplit.sump)={vdd/2} v(xtop.xsplit.sumn)={vdd/2}
.nodeset v(xtop.vcms)={vdd/2}
* stage 1 outputs and the Miller nodes at the drivers' Vgs; the CMFB mirror gates
.nodeset v(xtop.xsplit.xota.x1p)=0.78 v(xtop.xsplit.xota.x1n)=0.78 v(xtop.xsplit.xota.zp)=0.78
.nodeset v(xtop.xsplit.xota.zn)=0.78 v(xtop.xsplit.xota.ncm)=1.22 v(xtop.xsplit.xota.nd2)=1.22
.nodeset v(xtop.xsplit.xota.s3p)=0.17 v(xtop.xsplit.xota.s3n)=0.17 v(xtop.xsplit.xota.scd)=0.17
.nodeset v(xtop.xsplit.xota.scd2)=0.17
* cascode sources: VCM less the cascode's Vgs (0.91 V at tt and ss_hot)
.nodeset v(xtop.xsplit.xota.c5p)={vdd/2-0.91} v(xtop.xsplit.xota.c5n)={vdd/2-0.91}
* pair tails: VCM plus the pairs' Vsg (0.8 V input pair, 0.9 V CMFB pair)
.nodeset v(xtop.xsplit.xota.tail)={vdd/2+0.8} v(xtop.xsplit.xota.ctail)={vdd/2+0.9}
* pmos mirror gate line: vdd less the reference diode's Vsg
.nodeset v(xtop.xsplit.ibn)={vdd-0.92}
