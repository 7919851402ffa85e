# prairie-weight: four-quadrant weight multiplier, IHP SG13G2

## 1. Description

prairie-weight multiplies a differential baseband signal of up to +-1 V by a digital weight of sign
and 8-bit magnitude, for one I or Q path of an analog beamformer:

    outp - outn = (w / 256) (inp - inn),    w = (-1)^s m,    m = 0 .. 255

The 511 weights are set by two R-2R ladders (R = 2 kOhm, rppd) in the input of a fully differential
inverting summer. Every ladder leg, the termination leg and the feedback resistor carries one
identical transmission gate, and that gate's on-resistance is taken off the leg's rppd, so the legs
track over process, supply and temperature. The sign selector, four transmission gates ahead of
the ladders, is corrected in the same way in the first series resistor. A two-stage Miller op-amp
with resistive-sense common-mode feedback closes the loop through rppd feedback legs and Cf.
Weights arrive serially at 1 MHz into a loader in sg13g2_stdcell logic at 1.2 V, whose holding
register changes all nine weight bits on one clock edge. Between bursts the block sleeps at a
fraction of a microamp and wakes within 100 ns.

The block diagram shows the two supply domains and the signal path.

```
                 vdd_logic domain (1.2 V)               |  vdd domain (3.3 V)
 clk, rst_n, sdi, ld --> [mul_loader] --s, m7..m0--> [mul_drv x9] --sgn/sgnb, b/bb[7:0]--+
 en ---------------------------------------------> [mul_drv_en] --en3/en3b--+            |
                                                                            |            v
 inp, inn --> [mul_core: sign selector -> P and N corrected R-2R ladders, feedback legs, Cf]
                    | sump, sumn                 ^ outp, outn            | dump
                    v                            |                       |
               [mul_ota: two-stage Miller, resistive-sense CMFB, clamp to dump in sleep] --> outp, outn
                    ^ ibn                 ^ vcm (sense line, no current)
 ibias (10 uA) --> [mul_bias: mirror, reference always on, output cut in sleep] <-- en3/en3b
```

The blocks are listed below with their sources.

| block | source | what it holds |
|---|---|---|
| mul_core | cells/mul_core.spice, drawn by layout/mul_core.py | sign selector, P and N ladders with their switches, termination and feedback legs, Cf |
| mul_drv | cells/mul_drv.spice | level-shifting switch driver, 1.2 V in, 0/3.3 V complementary out |
| mul_drv_en | cells/mul_drv_en.spice | enable driver, holds en3 low whenever vdd_logic is absent |
| mul_ota | cells/mul_ota.spice | fully differential two-stage Miller op-amp with CMFB and sleep clamp |
| mul_bias | cells/mul_bias.spice | mirror bias with power-down |
| mul_loader | rtl/mul_loader.sv, through flow/ | 9-bit shift register and holding register |
| mul_top | cells/mul_top.spice | the analog top that wires the blocks |

## 2. Pins

The analog top (mul_top) and the loader have the following pins. At s = 0 the sign selector
crosses the inputs, so the weight is positive (sump is the summing node of outp's feedback leg and
goes to the op-amp's inverting input).

| pin | domain | direction | function |
|---|---|---|---|
| inp, inn | vdd | in | differential input, +-0.5 V on each side about VCM, 2R (4 kOhm) to the virtual ground per side at every weight |
| outp, outn | vdd | out | differential output, (w/256)(inp - inn), common mode equal to v(vcm) |
| vcm | vdd | in | sense line of the system's VCM (vdd/2), draws no current |
| dump | vdd | in | force line of VCM, takes the ladders' unused leg currents and the sleep clamp, joined to vcm only at the source |
| ibias | vdd | in | 10 uA bias current from the system, sunk to vss at all times |
| en | vdd_logic | in | 1 awake, 0 asleep (outputs clamped to dump, weight kept) |
| s, m7 .. m0 | vdd_logic | in | weight from the loader, s = 1 negative, m7 the MSB |
| clk | vdd_logic | in | loader clock, 1 MHz |
| rst_n | vdd_logic | in | loader reset, active low, asynchronous, sets weight 0 |
| sdi | vdd_logic | in | serial weight data |
| ld | vdd_logic | in | copies the shift register to the weight on the next rising clk |
| vdd, vdd_logic, vss | | supply | 3.3 V, 1.2 V, ground |

## 3. Operating conditions

The block is specified and simulated over the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 2.97 | 3.3 | 3.63 | V |
| vdd_logic | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| VCM (force and sense) | | vdd/2 | | V |
| ibias | | 10 | | uA |
| differential input | -1 | | +1 | V |
| load | | 2 pF across the outputs, 0.2 pF from each to vss | | |
| loader clock | | 1 | | MHz |

The four corners of the sign-off run pair slow MOS with low supplies and high-resistance passives,
and fast MOS with high supplies and low-resistance passives.

| corner | MOS | vdd | vdd_logic | temperature | passives |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_hot | slow | 2.97 V | 1.08 V | 85 C | high R and C |
| ss_cold | slow | 2.97 V | 1.08 V | -40 C | high R and C |
| ff_cold | fast | 3.63 V | 1.32 V | -40 C | low R and C |

Every bench feeds the block as a system would: vdd and vdd_logic each through 0.5 Ohm, VCM through
separate 1 Ohm force and sense wires, the inputs through 5 Ohm per side with edges of at least
1 ns, ibias from its own supply with 10 MOhm in parallel, and the logic inputs through sg13g2_buf_2
kit buffers on vdd_logic.

## 4. Electrical characteristics

The table below gives every locked row of the specification. The figures come from one whole run,
`signoff run signoff/multiplier.toml` (RUN_WHOLE), with the drawn core extracted from its layout
(capacitance only, parallel fingers merged) and the op-amp, drivers and bias as their SPICE
netlists. Rows held at one corner give that corner only.

TABLE_ELECTRICAL

The project adds rows of its own, met at every corner of the same run.

TABLE_OWN

Figure 1 shows the code error of all 511 weights at +1 V and -1 V at each corner, and Figure 2 the
differential response at w = 255.

![Figure 1: code error against weight](img/code_error.png)

![Figure 2: frequency response at w = 255](img/frequency_response.png)

## 5. Mismatch

The dnl row runs the code sweep in 30 fixed-seed mismatch samples at tt (the kit's mismatch
models, on the extracted core). The 511-weight linearity over the same 30 samples comes from the
model, fed by each sample's block values (`make model-records`, doc/model.md).

TABLE_MISMATCH

![Figure 3: DNL at tt](img/dnl.png)

## 6. Weight loader

The weight enters serially on sdi, sign first, each bit sampled on a rising clk. A rising clk with
ld high copies the nine stored bits to the weight without shifting, so all nine weight bits change
on one edge and no intermediate weight reaches the ladders. rst_n low sets both registers to weight
0 at once.

| clock | sdi | ld | action |
|---|---|---|---|
| 1 | s | 0 | shift |
| 2 .. 9 | m7 .. m0 | 0 | shift |
| 10 or later | don't care | 1 | weight <- shift register, shift register held |

The loader goes through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) at a 1000 ns clock, timed
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The inputs
are budgeted 200 ns from the clock and the weight outputs 200 ns to the drivers.

TABLE_LOADER

The gate netlist from the flow, as the kit's standard-cell SPICE on vdd_logic, drives the switch
drivers in the whole-circuit bench `serial`, which loads two weights at 1 MHz at every corner.

## 7. Power-down and wake

With en low the op-amp's branches and the bias's output branches are cut, the op-amp clamps outp
and outn to dump, and the bias's reference keeps sinking ibias, so no bias gate has to be recharged
on wake. The weight stays latched. The enable driver holds the block asleep whenever vdd_logic is
absent, in either supply order and when vdd_logic drops while awake.

Right after the enable edge both outputs move together before the common-mode loop takes hold. The
common-mode excursion, the largest |(outp + outn)/2 - vcm| after the edge, is given below with the
wake time.

TABLE_WAKE

![Figure 4: wake and weight update at tt](img/transients.png)

## 8. Input resistance and source resistance

Each input sees 2R = 4 kOhm to its virtual ground at every weight, because the first series
resistor (R less the sign selector's on-resistance) leads into a ladder node whose resistance is R.
A source resistance Rs per side is in series with it, so the gain falls by about Rs / 4 kOhm
(-0.125 % for the benches' 5 Ohm, -1.25 % for 50 Ohm). The benches include their 5 Ohm, so the
figures of section 4 carry that cost.

## 9. Layout

The core is drawn by layout/mul_core.py, a short KLayout script that places the kit's PCells. The P
and N legs interleave bit by bit with the MSB at the centre, the termination and feedback legs sit
in the same array, and the leg switches are placed in a row above it.

TABLE_LAYOUT

![Figure 5: mul_core layout](img/mul_core_layout.png)

## 10. Not run and pending

TEXT_PENDING
