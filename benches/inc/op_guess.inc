* Initial guesses for the operating point of the awake multiplier (instance xtop, a mul_top); not
* circuit elements. With the drivers, the core and the op-amp together, ngspice's gmin and source
* stepping can both fail (a logic supply scaled down leaves the transmission gates half on while
* the op-amp has no bias), and so can its transient fallback. Near these values Newton converges
* directly. Values from operating points at tt and ss_hot, written against the VCM and vdd they
* follow: a fixed value that suits one corner misleads at another (with c5p/c5n at their tt value,
* 0.75 V, the point at ss_hot, where they sit at 0.58 V, failed). Not for .dc sweeps: ngspice
* applies them again at every point of a sweep (doc/notes/codes-dc-sweep-convergence.md). The
* op-amp's inner node names are mul_ota's. The drivers' guesses are in drv_guess.inc.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xtop.xsplit.sump)={vdd/2} v(xtop.xsplit.sumn)={vdd/2}
.nodeset v(xtop.xsplit.xota.vcms)={vdd/2}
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
