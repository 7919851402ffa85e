# mul_core: the drawn core, failures met on the way to DRC and LVS

The core is drawn by `layout/mul_core.py` from the kit's PCells. Each failure below was met on a
run of `signoff run signoff/mul_core.toml --only drc,lvs` or `signoff extract`, and is fixed in
the script as it stands.

**Seen: NW.e1, 40 places.** Every ntap1 beside a leg pmos had 0.24 um of NWell around it.
**Cause.** Inside ThickGateOx the rule asks 0.62 um of NWell around a well tie, and the PCell draws
only its own 0.24 um. **Fix.** The NWell drawn around each pmos reaches 0.62 um past the tie.

**Seen: M1.d to M4.d, about 1,000 places.** A single kit via stack (`via_stack`, 1 x 1) leaves pads
of 0.06 um2 on every intermediate metal, under the minimum areas of 0.09 um2 (Metal1) and
0.144 um2 (Metal2 to Metal4). **Fix.** Each such stack gets 0.5 x 0.3 um pads of its own.

**Seen: LU.a, 4 places.** The sign selector's pmos (340/0.45, 68 fingers, 57 um long) had its well
tie at one end only, so its far end lay more than 20 um from an nSD tie. **Fix.** A 1 um ntap1
strip runs along the source bus of every pmos longer than 20 um.

**Seen: V1.b1 to V4.b1, about 1,500 places.** Cut arrays larger than 3 x 3 need 0.29 um between
cuts in one direction, not the 0.22 um of V*.b. **Fix.** Such arrays are spaced 0.29 um along x.

**Seen: the first cut passed DRC and LVS but its wiring was far too resistive.** Every ladder node
ran on a 0.4 um Metal2 track up to about 220 um long (about 50 Ohm), every transition was one cut (9 Ohm each,
20 Ohm at the high-resistance corner), the leg switches sat in columns of their own away from
their legs, and each switch bus reached its TopMetal1 rail through six single-cut stacks (6.4 Ohm).
Against 2 kOhm elements that is a ratio error of several percent, which LVS and a capacitance-only
extraction do not see. **Cause.** A channel of one thin track per net, borrowed from digital
routing. **Fix.** Each P/N pair of slices (six resistor columns at 5.17 um) sits under the switch
column of its bit, so every leg's switch node climbs straight up on 2 um Metal3; the first
slice of a pair is drawn S A B and the second B A S, which puts both B heads under the nmos of the
column. Every transition is a full cut array, every rail connection is four cut bars a bus, and
the ladder links are tracks packed into rows: 2 um wide, 4 um and 6 um for the links of np6, nn6,
np7 and nn7, whose series elements carry the most weight, and 10 um for the two ladder inputs,
which carry the whole input current. Estimated with the kit's typical sheet and cut values (Metal2 to
Metal5 88 mOhm, TopMetal1 18 mOhm a square, Via1 to Via4 9 Ohm, TopVia1 2.2 Ohm):

| path | wiring, typical |
|---|---|
| leg, switch node to its gate (head array, Metal3 rise, landing array) | 4.2 Ohm (P), 5.2 Ohm (N) |
| switch bus to its rail (four cut bars) | 1.3 Ohm |
| series element from np7 to np6 (strip, its two arrays, the 6 um np7 link) | 2.5 Ohm (P), 3.1 Ohm (N) |
| series element of the LSB (its link runs from bit 1 to bit 0, 217 um) | about 12 Ohm |
| ladder input xp or xn (10 um track) | 2.2 Ohm |
| sump or sumn rail, feedback gate to the farthest leg (12 um TopMetal1) | 0.41 Ohm |
| dump rail, port to the farthest leg (12 um TopMetal1) | 0.27 Ohm |

The long links fall on the low-weight series elements: an error on the series element below bit k
moves the bits under it by about a quarter of that error, so 12 Ohm (0.6 %) on the LSB's element
is about 0.003 LSB. The figures are estimates. The wide rails cost capacitance: the extraction
gives 223 fF of wiring on sump and 211 fF on sumn (101 fF of it to vss), against the 45 fF that
the schematic estimated before the core was drawn, after the rails were kept off the channel and
the sign selector and the Cf plates were reached on TopMetal2 instead (277 and 251 fF before). The wire resistance computed from the drawn layout
and added to the extracted core is still owed (the `mul_core-layout` row of `signoff/pending`).

**Seen: under a layout fault the extracted netlist named only the ports.** With LVS failing, the
extraction cannot take the schematic's names, so `v(xdut.np7)` and the like were gone.
**Fix.** Each ladder track carries a plain text on Metal2 (10/0) and each leg rise one on Metal3
(30/0). Magic names the net after it, and signoff takes only purpose 25 texts as ports, so the
27 ports stay as they are; under the planted fault the netlist keeps np*, nn*, lp*, ln*, lpt, lnt,
fbp, fbn, xp and xn.
