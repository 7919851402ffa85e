* Initial guesses for the operating point of the awake multiplier (instance xtop, a mul_top); not
* circuit elements. With the drivers, the core and the op-amp together, ngspice's gmin and source
* stepping can both fail (a logic supply scaled down leaves the transmission gates half on while
* the op-amp has no bias), and so can its transient fallback. Near these values Newton converges
* directly (values from an operating point at tt). Not for .dc sweeps: ngspice applies them again at every point of a sweep (see
* doc/notes/codes-dc-sweep-convergence.md). The op-amp's inner node names are mul_ota's.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xtop.xsplit.sump)={vdd/2} v(xtop.xsplit.sumn)={vdd/2}
.nodeset v(xtop.xsplit.xota.x1p)=0.76 v(xtop.xsplit.xota.x1n)=0.76 v(xtop.xsplit.xota.ncm)=1.25
.nodeset v(xtop.xsplit.xota.nd2)=1.25 v(xtop.xsplit.xota.c5p)=0.75 v(xtop.xsplit.xota.c5n)=0.75
.nodeset v(xtop.xsplit.xota.tail)={vdd-0.84} v(xtop.xsplit.xota.ctail)={vdd-0.73}
.nodeset v(xtop.xsplit.xota.s3p)=0.18 v(xtop.xsplit.xota.s3n)=0.18 v(xtop.xsplit.xota.scd)=0.18
.nodeset v(xtop.xsplit.ibn)={vdd-0.96}
