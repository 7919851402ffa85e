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
the sign selector and the Cf plates were reached on TopMetal2 instead (277 and 251 fF before).

**Seen: the wire bench read 0.204 % FS at tt and 0.184 % FS at ss_hot, against 0.1 % FS.** The
wires computed from the GDS (`make wires`) were 8.3 to 9.6 Ohm on xp and xn, 6.4 to 7.7 Ohm on
every switch node, up to 12.2 Ohm on the ladder links and 6.6 to 8.5 Ohm on fbp and fbn. Run with
one group of wires at a time, the input wires moved the code error by 0.28 % FS, the feedback
wires by 0.23 % FS the other way, the links by 0.12 % FS and the legs by 0.08 % FS. **Cause.**
Every head reached its Metal2 track on a 2 um Metal1 stub up to 50 um long, the 10 um xp and xn
tracks sat at the top of the channel, the 1 um Metal1 buses of the gates carried current along
their whole length (78 um in the sign selector, landed at one end), and each landing or rail
contact was a cut array two cuts high. **Fix.** The channel tracks are TopMetal1 (6 um for xp and
xn, 3 um down to bit 4, 2.4 um below), filled with the heaviest nets nearest the array. Each head
climbs on 3.5 um Metal1 to a Metal1 to Metal5 foot, and from there on a strap of Metal2 to Metal5
that joins its track over its whole overlap. Every gate bus is 2 um high with Metal2 along its
length, the switch nodes rise on 2.8 um of Metal2 to Metal4 onto the joined middle bus, the sign
selector is landed at the middle of its buses on 6 um rises, and the series strips are Metal2 and
Metal3 over the body. The figures below were made by `make wires`, by `signoff sim
signoff/multiplier.toml wires --corner tt` (and `ss_hot`), and by `make pex` for the capacitance.

| figure | before | after |
|---|---|---|
| xp, xn from the sign selector | 8.3 to 9.6 Ohm | 2.5 to 2.6 Ohm |
| inp, inn | 2.1 to 2.8 Ohm | 0.8 to 1.7 Ohm |
| switch node, head to its gates | 6.4 to 7.3 Ohm | 2.1 to 2.5 Ohm |
| lpt, lnt | 7.0 to 7.7 Ohm | 3.7 to 4.1 Ohm |
| ladder link to the bit below | 4.6 to 12.2 Ohm | 1.9 to 4.6 Ohm |
| fbp, fbn | 6.6, 8.5 Ohm | 2.9, 3.0 Ohm |
| sum bus, each leg | 1.46 to 1.63 Ohm | 0.42 to 0.60 Ohm |
| dump bus, each leg | 1.39 to 1.57 Ohm | 0.33 to 0.51 Ohm |
| termination and feedback gates on their buses | 1.69 to 1.70 Ohm | 0.84 Ohm |
| wire_code_error, tt and ss_hot | 0.204, 0.184 % FS | 0.049, 0.044 % FS |
| wire_msb_step, tt and ss_hot | 0.052 % FS at tt | 0.025, 0.023 % FS |
| wiring on sump and sumn | 223, 211 fF | 305, 246 fF |
| area | 64579 um2 | 66999 um2 |

The bus budget of 0.5 Ohm is still exceeded by up to 0.34 Ohm. About 0.26 Ohm of every bus wire
is the TopMetal1 rail from the port at the MSB column, and the termination and feedback column has
narrow rail contacts, because four rises pass between them. The sump wiring grew by 82 fF, mostly
to the switch nodes whose rises now pass under the sump rail at 2.8 um width.

**Seen: under a layout fault the extracted netlist named only the ports.** With LVS failing, the
extraction cannot take the schematic's names, so `v(xdut.np7)` and the like were gone.
**Fix.** Each ladder track carries a plain text on Metal2 (10/0) and each leg rise one on Metal3
(30/0). Magic names the net after it, and signoff takes only purpose 25 texts as ports, so the
27 ports stay as they are; under the planted fault the netlist keeps np*, nn*, lp*, ln*, lpt, lnt,
fbp, fbn, xp and xn.

**Seen: the summing-node wiring was 305 fF on sump and 246 fF on sumn, and the buses were still
over their 0.5 Ohm.** The figures are the sums of the wiring capacitors on each net in the extracted
netlist, grouped by the other net (build/pex/mul_core.spice after `make pex`). Of sump, 115 fF
was to vss and 86 fF to the lp nodes. **Cause.** Three things were found by removing one at a time
and extracting again. The rail contacts of the sump bus stood 0.25 um from the leg rises, and their
Metal3 and Metal4 sides added about 2 fF a column (18 fF on sump). The outer 4.6 um of each 12 um
summing rail lay over rises, well lines and field and cost about 20 fF on sump and 11 fF on sumn.
The Metal4 of the rises under the sump rail cost 9 fF more, but dropping it raised every switch
node by 1.2 to 1.8 Ohm, so it stays. A TopMetal2 strap costs about 16 fF a rail in the extraction
even when it is drawn inside the TopMetal1 edges, so it is only worth its width. **Fix.** The sump
contacts keep 1 um from the rises, and the four rises of the termination and feedback column are
packed to its left, which leaves room for a wide sump contact there. The summing rails are 5.6 um of
TopMetal1 over the bus contacts with an 8 um TopMetal2 strap over them, tied by TopVia2 along the
whole length. The dump rail keeps its 12 um and gets a TopMetal2 strap of the same width. The Cf top plates join the straps
directly. Figures from `make wires`, `signoff sim signoff/multiplier.toml wires` at tt and ss_hot,
`make pex`, and `signoff sim signoff/multiplier.toml stab ac --corner tt`:

| figure | before | after |
|---|---|---|
| sump bus, each leg | 0.42 to 0.60 Ohm | 0.49 to 0.62 Ohm |
| sumn bus, each leg | 0.42 to 0.60 Ohm | 0.43 to 0.56 Ohm |
| dump bus, each leg | 0.33 to 0.51 Ohm | 0.33 to 0.40 Ohm |
| feedback gates on sump, sumn | 0.84, 0.84 Ohm | 0.88, 0.60 Ohm |
| termination gates on dump | 0.84 Ohm | 0.53 Ohm |
| switch nodes, fbp, fbn, lpt, lnt | 2.1 to 4.1 Ohm | unchanged (within 0.01 Ohm) |
| wire_code_error, tt and ss_hot | 0.049, 0.044 % FS | 0.052, 0.047 % FS |
| wiring on sump and sumn | 305, 246 fF | 268, 239 fF |
| bandwidth, PM (dm, cm) at tt | 32.17 MHz, 60.1, 69.4 deg | 32.19 MHz, 60.3, 69.4 deg |
| area | 66999 um2 | 66999 um2 |

Both figures stay open. The 223 and 211 fF of the first cut are not reached, and most of what is
left is the rails' own area and the contact stacks on the buses (about 0.23 fF for each um of
contact). The bus figures are now set near the gates themselves: at the port column the sump bus
reads 0.49 Ohm with almost no rail run, so a lower figure needs the bus and its
finger straps inside each gate rather than more rail.

**Seen: the feedback legs sat off the ladders' centroid, and only the series bodies had metal over
them.** The feedback legs were drawn at the left end of the row (centres at 88.6 and 119.6 um), the
legs' bit-weighted centres were at 256.3 um (P) and 258.4 um (N), and the MSB pair sat 31 to 41 um
off the row's centre (228.2 um). Each series body carried a 3.4 um strip of Metal2 and Metal3 (about
100 um2 of each) that took its lower end up to the leg's head, while the legs, the termination and
the feedback had no metal over them. **Cause.** The termination and feedback column was drawn as
one block beside the sign selector, and the strip was the shortest way from the lower head of a
series segment to the top of the row. **Fix.** The termination and feedback legs are split into
their two segments, placed mirror-wise about the MSB column at the two ends of the row: the
switch-side halves at the left end, under their own switches, and the halves to the outputs and to
np0 and nn0 at the right end. Their joints run under the row on TopMetal1 (5 um, doubled on
TopMetal2, for the feedback legs and 2.4 um for the terminations). The columns are ordered
3, 4, 5, 7, 6, 2, 1, 0 with the first slice alternating N and P, and six dummies under the
termination and feedback switches make up for the seventh column beside the MSB, so the MSB pair and
every split leg are centred on the row. No metal crosses a body. The lower end of each series
segment climbs a 0.85 um line of Metal1 to Metal5 in the gap beside its body and joins the leg's
foot, and every other gap of the row, the two outer ones included, holds the same line on the
substrate, so every body has the same line 0.16 um from each of its sides. The dummies are tied
to the lines between them. `make rules` measures the metal over every rppd body and in 0.5 um bands
along its sides, on each layer, and fails a body more than 1 % of the area off the median of the
bodies of its width. Figures from `make wires`, `make pex` (the wiring capacitance summed over the
`Cw` capacitors of the net), `make rules`, `signoff run signoff/mul_core.toml` and `signoff sim
signoff/multiplier.toml wires --corner tt,ss_hot`, on the extracted core (the centres are those of
the TEXT labels that name each body after its element of the model):

| figure | before | after |
|---|---|---|
| feedback legs' centres, P and N | 88.6, 119.6 um | 233.4, 233.4 um |
| termination legs' centres, P and N | 99.0, 109.3 um | 233.4, 233.4 um |
| legs' bit-weighted centres, P and N | 256.3, 258.4 um | 231.8, 233.5 um |
| MSB pair, row centre | 264.4, 228.2 um | 233.4, 233.4 um |
| metal over a body, largest spread of a layer | 85 % (Metal2, Metal3) | 0 |
| metal beside a body, largest spread of a layer | 0 | 0.06 % (Metal1 to Metal5) |
| feedback joints jfp, jfn | 0.66, 0.66 Ohm | 1.37, 1.42 Ohm |
| fbp, fbn (feedback gates on their rails) | 2.94, 2.96 Ohm | 2.33, 2.67 Ohm |
| switch node, head to its gates | 2.09 to 2.53 Ohm | 1.66 to 2.10 Ohm |
| series element's lower end to its node | 1.12 Ohm | 0.84 to 0.87 Ohm |
| wire_code_error, tt and ss_hot | 0.052, 0.047 % FS | 0.021, 0.019 % FS |
| wire_msb_step, tt and ss_hot | 0.025, 0.023 % FS | 0.015, 0.014 % FS |
| wiring on sump and sumn | 268, 239 fF | 265, 237 fF |
| leg_spread, worst corner | 0.050 % | 0.050 % (ss_hot) |
| area | 378.2 x 177.1 um (66999 um2) | 399.8 x 171.8 um (68693 um2) |

Before, the Metal1 shorts over the two dummies also covered 10 % of their bodies. A first cut of
the split row, with a line only where a series segment climbs, read 41.5 % (Metal1) beside the
bodies, and the 0.06 % left is the 0.05 um by which the lines beside the legs' jumpers start
higher. The channel under the switches came out five rows (27.6 um) lower with the new
order of its tracks, which took about 0.4 Ohm off every switch node.

**Seen: LVS joined lpt and fbp on the first cut of the split row.** **Cause.** The 3 um pad of the
fbp rise on its track reached over the lpt strap in the next cell, which crossed the fbp track on
its way up to lpt's row above. **Fix.** The two halves swap cells, so that the fbp half sits under
its own rise, and fbp's row is ordered above lpt's, so that the lpt strap ends below the fbp
track.

**Seen: LVS refused the dummies, "reaches the rest of its net only through the well or
substrate".** With the Metal1 short over each dummy's body taken away, each head went to the
substrate through a ptap1 of its own. **Cause.** signoff takes a resistor fed only through the
substrate as open. **Fix.** The heads of each run of dummies are joined on Metal1 to a gap line
between two dummies, or beside the outer dummy at the row's end.

**Seen: TM2.b, 1 place.** The two feedback joints, doubled on TopMetal2, lay 1.8 um apart.
**Fix.** The joint tracks are 2.2 um apart (TM2.b is 2.0 um).

**Seen: the wired sweep of the wire bench stopped, "Transient op failed, timestep too small".** The
gap line first joined the leg's head on Metal1 beside the body. **Cause.** The wire script fits a
ladder node's wires as a star and clips a negative arm to 0 Ohm. With the series end landing on the
leg's head, the leg's arm was 0, the wire bench wrote a 0 Ohm resistor and ngspice set it to
1e-12 Ohm, which spoilt the operating point. **Fix.** The gap line joins the leg's foot above the
head, so the leg's arm is its own stub (0.28 to 0.32 Ohm) and no wire of the file is 0.

**Seen: the DM phase margin at w = 0 fell from 60.3 to 58.8 deg at tt with the split row.** The
figures come from `signoff sim signoff/multiplier.toml ac stab --corner tt` on the extracted core,
against the same benches on the extracted core of the row before. **Cause.** The feedback joints
run the length of the row, and side by side they coupled 36 fF from jfp to jfn, on top of about
35 fF each to the substrate. That capacitance sits at the midpoint of each feedback leg, where the
two 2 kOhm halves see it as 1 kOhm, and the feedback factor gets a pole near 1.5 GHz. **Fix.** The
two termination joints run between the feedback joints, which takes the jfp to jfn coupling to
zero and leaves 81 and 92 fF on jfp and jfn, and 59.2 deg. The rest of the loss is the joints' own
capacitance. Drawn on TopMetal2 alone the joints carry 45 and 59 fF and give 59.5 deg, but their
wires double to 2.7 Ohm, so the TopMetal1 track stays.

**Seen: the phase spread over the weights grew from 16.2 to 17.1 deg at 20 MHz (4.29 to 4.45 deg at
5 MHz) when every gap got its line.** The figures come from `signoff sim signoff/multiplier.toml
phase --corner tt` on the extracted core. **Cause.** The added lines were first tied to the lower
head beside them, mostly a leg's joint, and each put about 30 fF on that joint (1.7 to 31.5 fF on
jp7). **Fix.** The added lines sit on the substrate through a ptap1 at their tops and touch no
head. The joints are back to about 2 fF, the spread reads 4.30 deg at 5 MHz and 16.3 deg at
20 MHz (4.19 and 16.4 deg before the row was split), and the DM margin 59.1 deg at tt.

**Seen: w = +1 and -1 differed by 0.80 deg at 5 MHz, and the feedthrough at w = 0 was -69.8 dB,
at tt on the extracted core.** On the schematic core the same bench (`signoff sim
signoff/multiplier.toml phase`) reads 0.00 deg and -146 dB. **Cause.** The Cf top plates reached
their rails on TopMetal2 straps over the sign selector, and each strap lay on the outer bus of a sign
unit, which carries inp in both units. The sumn strap covered 73 um of it and the sump strap 42 um,
so the inputs put a net 0.44 fF on the summing nodes that does not reverse with the sign. Each
summing node also saw one ladder input more than the other. The sump rise ran over the xn rise, the
Cf p plate and its via pad lay 2.4 to 7 um below the xp track, and the sumn strap passed above the xn
landing. **Fix.** The sump run lies along the vss rail below the sign selector, and its rise crosses
the xp and xn tracks 8 um clear of the xn rise, the extraction's side halo. The sumn rise and run
keep their path. Every run and rise over the sign selector lies on a TopMetal1 shield tied to the vss
rail, reaching 12 um below the sumn run to cover the xn landing. The Cf plates sit 2 um lower, more
than 8 um below the xp track, with the TopVia2 on the plate. The couplings below are sums of the
`Cw` capacitors between the two nets in build/pex/mul_core.spice after `make pex`, and the
response figures come from `signoff sim signoff/multiplier.toml phase --corner tt,ss_hot` on the
extracted core:

| figure | before | after |
|---|---|---|
| inp to sump, inp to sumn | 0.416, 1.089 fF | 0.156, 0.259 fF |
| inn to sump, inn to sumn | 0, 0.236 fF | 0, 0.130 fF |
| inputs, net (inp-sump + inn-sumn - inp-sumn - inn-sump) | -0.437 fF | 0.027 fF |
| xp to sump, xn to sump | 1.856, 1.519 fF | 0.626, 0.645 fF |
| xp to sumn, xn to sumn | 0.205, 0.495 fF | 0.115, 0.055 fF |
| wiring on sump and sumn | 265.2, 236.9 fF | 265.0, 241.3 fF |
| outp to sump, outn to sumn (wiring beside Cf) | 2.27, 2.28 fF | 2.36, 1.86 fF |
| feedback and termination joints | 87.3 to 97.2 fF | unchanged |
| phase_sign_5mhz, tt and ss_hot | 0.80, 0.88 deg | 0.055, 0.060 deg |
| feedthrough_w0 (worst at 20 MHz), tt and ss_hot | -69.8, -68.5 dB | -90.8, -85.4 dB |
| phase_spread_5mhz, tt and ss_hot | 4.30, 5.51 deg | 4.18, 5.29 deg |
| phase_spread_20mhz, tt and ss_hot | 16.33, 19.72 deg | 16.07, 19.25 deg |
| gain_spread_20mhz, tt and ss_hot | 15.96, 19.54 % | 15.96, 19.69 % |

The shield costs sumn 4.4 fF, mostly the TopMetal2 run over it. Code error, bandwidth, both phase
margins and the wire and gradient benches at tt are unchanged to the digits they are given in
(`signoff sim signoff/multiplier.toml codes ac stab wires gradient --corner tt --samples 0`).
At ss_hot and ff_cold the DM margin at w = 0 falls by 0.02 deg (61.29 to 61.27 deg and 56.56 to
56.54 deg), and the bandwidth, the CM margin and the wire bench are unchanged (`signoff sim
signoff/multiplier.toml stab ac wires --corner ss_hot,ff_cold`, the figures before from the same
benches on the extracted core of the previous drawing).
