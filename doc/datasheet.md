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
| en | vdd_logic | in | 1 awake, 0 asleep (op-amp off, outputs pulled toward dump by clamp switches, weight kept; an input signal still reaches the outputs) |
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
`signoff run signoff/multiplier.toml` inside `.ci/run` on a clean clone of e8edcd9 (SIGNOFF PASS,
35 of 35 rows and 3 of 3 planted faults; circuits, benches and layout as in this version; its
report is build/signoff/multiplier/spec/table.md and values.csv), with the drawn core extracted
from its layout (capacitance only, parallel fingers merged) and the op-amp, drivers and bias as
their SPICE netlists. Rows held at one corner give that corner only.

| row | what | limit | typ (tt) | worst (corner) | source |
|---|---|---|---|---|---|
| function_tt | product error, weights of both signs through the logic, +-1 V, settled | <= 1 % FS | 0.156 % FS | (tt only) | extracted core |
| function | the same at every corner | <= 1 % FS | 0.156 % FS | 0.203 % FS (ff_cold) | extracted core |
| code_error | all 511 weights at +1 V and -1 V DC | <= 0.5 % FS | 0.160 % FS | 0.203 % FS (ff_cold) | extracted core |
| dnl | smallest step over -255..+255, worse of +-1 V, 30 mismatch samples | >= -0.5 LSB | -0.021 LSB (nominal) | -0.400 LSB (sample 19) | extracted core |
| bandwidth | -3 dB at w = +255, 2 pF across the outputs | >= 20 MHz | 32.8 MHz | 26.2 MHz (ss_hot) | extracted core |
| thd | 5 MHz, 2 Vpp differential, w = +255 | <= -46 dBc | -70.8 dBc | -63.1 dBc (ss_hot) | extracted core |
| settling | weight 0 to +128 at +1 V, to 0.5 % FS | <= 100 ns | 27.1 ns | 33.0 ns (ss_hot) | extracted core |
| wake | enable edge to 1 % FS, worse of w = +255 and 0 | <= 300 ns | 74.3 ns | 87.6 ns (ss_hot) | extracted core |
| power | both supplies, awake and settled | <= 11 mW | 7.00 mW | (tt only) | extracted core |
| stability_dm | phase margin of the differential loop, worse of w = 0 and +255 | >= 45 deg | 59.1 deg | 56.5 deg (ff_cold) | extracted core |
| stability_cm | phase margin of the common-mode loop, broken at the CMFB pair's gate, worse of w = 0 and +255 | >= 45 deg | 61.0 deg | 57.9 deg (ff_cold) | extracted core |
| startup | supplies ramped in either order, w = 0 and +255, to 1 % FS | <= 2 us | 1.50 us | 1.50 us (ss_hot; the second supply is up at 1.5 us) | extracted core |
| model_agreement | largest gap between the model's and the transistors' code-error curves | <= 0.2 % FS | 0.0024 % FS | 0.0096 % FS (ss_hot) | model against the extracted core |
| noise (stretch) | output noise over 20 MHz, w = +255, .noise | <= 120 uVrms | 115.3 uVrms | 133.2 uVrms (ss_hot), missed | extracted core |
| sleep_current (stretch) | both supplies asleep, ff at 85 C | <= 2 uA | | 0.140 uA (ff_cold at 85 C) | extracted core |
| loader_bench | failures of the self-checking bench | 0 | 0 | (one run) | RTL in Icarus |
| loader_reset | unknown outputs after reset | 0 | 0 | (one run) | RTL in Icarus |
| loader_setup_slack | worst setup slack of the slow and fast Liberty corners, 5 % derate | >= 0 ns | | 798.15 ns (slow) | routed loader (OpenROAD) |
| loader_hold_slack | worst hold slack of the slow and fast Liberty corners, 5 % derate | >= 0 ns | | 0.114 ns (fast) | routed loader (OpenROAD) |
| loader_route | violations after detailed routing | 0 | 0 | (one run) | routed loader (OpenROAD) |

The two loops are broken by double injection (voltage and current): the differential loop at the
op-amp's outputs, and the common-mode loop between the sense divider's midpoint and the CMFB
pair's gate, with vcm quiet. The margins at each weight are given below (bench `stab`, same run).

| corner | DM margin, w = 0 / +255 (deg) | DM crossover, w = 0 / +255 (MHz) | CM margin, w = 0 / +255 (deg) | CM crossover (MHz) | CM loop gain at 10 kHz, w = 0 / +255 (dB) |
|---|---|---|---|---|---|
| tt | 59.1 / 62.4 | 53.7 / 30.0 | 61.0 / 61.1 | 33.3 | 37.9 / 46.7 |
| ss_hot | 61.3 / 65.5 | 44.7 / 25.0 | 63.0 / 63.4 | 27.1 | 33.7 / 42.3 |
| ss_cold | 67.8 / 68.2 | 56.2 / 30.7 | 64.8 / 65.0 | 34.6 | 34.5 / 43.0 |
| ff_cold | 56.5 / 58.9 | 65.8 / 36.8 | 57.9 / 58.0 | 41.9 | 40.6 / 49.4 |

The project adds rows of its own, met at every corner where they are held in the same run.

| row | what | limit | typ (tt) | worst (corner) |
|---|---|---|---|---|
| codes_bad_points | points of the code sweep with a driver output off its rail or in the wrong state | 0 | 0 | 0 (every corner) |
| startup_weight0_vdd_first | start-up at weight 0, vdd first, each output to VCM within 1 % FS | <= 2 us | 1.24 us | 1.38 us (ss_cold) |
| startup_weight0_logic_first | the same, vdd_logic first | <= 2 us | 1.50 us | 1.50 us (ss_hot) |
| wake_weight0 | wake at weight 0, each output to VCM within 1 % FS | <= 300 ns | 62.6 ns | 86.8 ns (ss_hot) |
| wake_cm_excursion | largest output common-mode excursion after the enable edge | <= 0.7 V | 0.506 V | 0.587 V (ss_cold) |
| enable_without_logic_supply | en3 with vdd up and vdd_logic at 0 | <= 0.3 V | 0.7 nV | 5.6 nV (ss_hot) |
| enable_after_logic_supply_drops | en3 after vdd_logic falls to 0 while awake | <= 0.3 V | 0.7 nV | 5.6 nV (ss_hot) |
| current_without_logic_supply | vdd current with vdd_logic at 0 | <= 2 uA | 2.9 nA | 4.7 nA (ss_hot) |
| ron_leg_budget | on-resistance of a leg gate at VCM, in the whole circuit (bench ron) | <= 80 Ohm | 39.0 Ohm | 70.0 Ohm (ss_hot) |
| wire_code_error | largest change of the code sweep when the layout's wire resistances are added | <= 0.1 % FS | 0.021 % FS | 0.021 % FS (tt; ss_hot 0.019, only these two) |
| wire_msb_step | change of the 127/128 step with the wire resistances | <= 0.1 % FS | 0.015 % FS | 0.015 % FS (tt; ss_hot 0.014, only these two) |
| serial_mult_err | product error with two weights loaded serially through the routed loader at 1 MHz | <= 1 % FS | 0.114 % FS | 0.124 % FS (ff_cold) |
| model_msb_dnl | the model's step at the MSB carry, worse of +-1 V | >= -0.5 LSB | -0.002 LSB | (tt only) |
| gradient_code_error | change of the model's code-error curve with every rppd scaled by 1 + g x (and apart 1 + g y), g = 1 %/mm, from the drawn positions | <= 0.03 % FS | 0.012 % FS | (tt only) |
| phase_spread_5mhz | phase spread of H = (outp - outn)/((w/256)(inp - inn)) at 5 MHz over 40 weights w != 0 | <= 6.0 deg | 4.18 deg | 5.29 deg (ss_hot) |
| phase_spread_20mhz | the same at 20 MHz | <= 21.5 deg | 16.07 deg | 19.25 deg (ss_hot) |
| gain_spread_20mhz | (max \|H\| - min \|H\|) / max \|H\| at 20 MHz over the same weights | <= 21.5 % | 15.96 % | 19.69 % (ss_hot) |

Figure 1 shows the code error of all 511 weights at +1 V and -1 V at each corner, and Figure 2 the
differential response at w = 255.

![Figure 1: code error against weight](img/code_error.png)

![Figure 2: frequency response at w = 255](img/frequency_response.png)

## 5. Mismatch

Mismatch runs only in the dnl row, which runs the code sweep in 30 fixed-seed mismatch samples at
tt (the kit's mismatch models, on the extracted core). The 511-weight linearity over the same 30
samples comes from the model, fed by each sample's block values (`make model-records` on e8edcd9,
doc/model.md). Its worst code error, 0.858 % FS, is above the 0.5 % FS that the code_error row
holds at the nominal corners. It comes mostly from the op-amp's offset times the noise gain, which
is 2.66 at full weight.

The statistics over the 30 samples are given below, with the source of each figure.

| figure | source | mean | sigma | worst |
|---|---|---|---|---|
| smallest DNL over -255..+255, worse of +-1 V (row dnl) | extracted core, transistors, 30 samples, whole run | -0.195 LSB | 0.085 LSB | -0.400 LSB (sample 19) |
| code error over 511 weights at +-1 V | model, 30 samples, make model-records | 0.356 % FS | 0.175 % FS | 0.858 % FS |
| gain error at w = +255 | model, 30 samples | -0.167 % | 0.108 % | -0.365 % |
| smallest DNL | model, 30 samples | -0.146 LSB | 0.090 LSB | -0.381 LSB |
| DNL at the MSB carry | model, 30 samples | -0.063 LSB | 0.151 LSB | -0.381 LSB |
| op-amp input offset | op-amp deck, 30 samples | 0.25 mV | 0.62 mV | 2.02 mV |

Figure 3 shows the smallest DNL step of every sample at tt.

![Figure 3: DNL at tt](img/dnl.png)

## 6. Weight loader

The weight enters serially on sdi, sign first, each bit sampled on a rising clk. A rising clk with
ld high copies the nine stored bits to the weight without shifting, so all nine weight bits change
on one edge and no intermediate weight reaches the ladders. rst_n low sets both registers to weight
0 at once. The load sequence is given below.

| clock | sdi | ld | action |
|---|---|---|---|
| 1 | s | 0 | shift |
| 2 .. 9 | m7 .. m0 | 0 | shift |
| 10 or later | don't care | 1 | weight <- shift register, shift register held |

The loader goes through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) at a 1000 ns clock, timed
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The inputs
are budgeted 200 ns from the clock and the weight outputs 200 ns to the drivers. The loader's
figures are listed below.

| figure | value | source |
|---|---|---|
| self-checking bench: checks / failures (loader_bench) | 8045 / 0 | RTL in Icarus, fixed seeds |
| outputs unknown after reset (loader_reset) | 0 | RTL in Icarus |
| setup slack, slow corner (1.08 V, 125 C) / fast corner (1.32 V, -40 C); the row takes the worse | 798.15 ns / 799.15 ns | routed loader, OpenROAD, 5 % derate |
| hold slack, slow corner / fast corner; the row takes the worse | 0.354 ns / 0.114 ns | routed loader, OpenROAD, 5 % derate |
| violations after detailed routing (loader_route) | 0 | routed loader, OpenROAD |
| cells after synthesis | 38 (18 sg13g2_dfrbpq_1, 18 two-input multiplexers, 2 sg13g2_buf_16) | Yosys in the flow |
| cells in the routed netlist, without fill and decap | 61 | routed loader |
| design area / utilization | 1428 um2 / 41 % | routed loader |
| product error with two weights loaded serially at 1 MHz (serial_mult_err) | 0.114 % FS at tt, 0.124 % FS at ff_cold (worst) | routed gate netlist as the kit's cell SPICE, extracted core |

The gate netlist from the flow, as the kit's standard-cell SPICE on vdd_logic, drives the switch
drivers in the whole-circuit bench `serial`, which loads two weights at 1 MHz at every corner.
Figure 4 shows the output at tt: +178 is shifted in and copied at 10 us; the input steps to -1 V at
11.1 us and back to +1 V at 19.1 us while -77 shifts in behind the held weight; -77 is copied at
20 us, and the input steps to -1 V again at 20.5 us.

![Figure 4: two serial loads at tt](img/serial_load.png)

## 7. Power-down and wake

With en low the op-amp's branches and the bias's output branches are cut, and a clamp switch of a
few kOhm pulls each output toward dump. The clamps do not hold the outputs at VCM: the legs of the
set bits stay on their summing nodes, so an input signal still drives the outputs, attenuated,
through the ladders and the feedback legs. The bias's reference keeps sinking ibias, so no bias
gate has to be recharged on wake. The weight stays latched. The enable driver holds the block
asleep whenever vdd_logic is absent, in either supply order and when vdd_logic drops while awake.

Right after the enable edge both outputs move together before the common-mode loop takes hold. The
common-mode excursion, the largest |(outp + outn)/2 - vcm| after the edge, is given below with the
wake time, from bench `wake` of the same whole run (transistors, extracted core).

| corner | wake, worse of w = +255 and 0 (ns) | wake at w = 0, each output to VCM (ns) | CM excursion (V) |
|---|---|---|---|
| tt | 74.3 | 62.6 | 0.506 |
| ss_hot | 87.6 | 86.8 | 0.531 |
| ss_cold | 84.6 | 81.4 | 0.587 |
| ff_cold | 66.7 | 49.7 | 0.528 |

Asleep, both supplies draw 0.140 uA on fast silicon at 85 C (sleep_current); awake at tt they draw
7.00 mW (power), bench bias current excluded in both.

Figure 5 shows the wake at tt and ss_hot at both weights, and Figure 6 a weight update from 0 to
+128 at every corner (bench step).

![Figure 5: wake from sleep](img/wake.png)

![Figure 6: weight update 0 to +128](img/weight_update.png)

## 8. Response over weights

A beamformer forms its nulls with the weights, so the response must be the same at every weight
apart from the factor w/256. The bench `phase` measures H(w) = (outp - outn)/((w/256)(inp - inn))
at each weight from its own operating point, with inp - inn taken at the pins. In CI it runs 40
weights w != 0 at every corner (+-1, the powers of two, +-127, +-128, +-255, the alternating
patterns +-85, +-170, +-213 and some others near the extremes) and w = 0 for the feedthrough.
`make phase-records` runs all 510 weights and finds the same spreads at every corner
(doc/phase.md). The figures below come from the same whole run as section 4 (extracted core).

| corner | phase spread, 5 MHz (deg) | phase spread, 20 MHz (deg) | gain spread, 20 MHz (%) | group-delay spread, 5 MHz (ns) | +w against -w, 5 MHz (deg) | feedthrough at w = 0, 1 to 20 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 4.18 | 16.07 | 15.96 | 2.29 | 0.055 | -90.8 |
| ss_hot | 5.29 | 19.25 | 19.69 | 2.84 | 0.060 | -85.4 |
| ss_cold | 4.08 | 14.96 | 14.99 | 2.21 | 0.060 | -90.1 |
| ff_cold | 3.18 | 13.03 | 11.80 | 1.77 | 0.049 | -96.3 |

The least lag falls at w = -128 (and +128) at every corner, the most at w = 213 at 5 MHz and at
247, 255 or 235 at 20 MHz. The spread is set by the loop: the noise gain 1 + Rf G(w) runs from
1.67 for any single bit to 2.66 at 255 and 3.53 at 213, and the closed loop lags by about
NG f / GBW (doc/notes/phase-spread.md). The gain spread at 20 MHz comes from the same term. Figure 7
shows gain and phase against weight at 5 and 20 MHz over all 510 weights (`make phase-records`).

![Figure 7: gain and phase against weight at 5 and 20 MHz](img/phase_response.png)

The table below gives |H| and its phase at a few weights, from the same record at tt and ss_hot.
A weight of either sign reads the same to 0.06 deg.

| w | tt, 5 MHz | tt, 20 MHz | ss_hot, 5 MHz | ss_hot, 20 MHz |
|---|---|---|---|---|
| +1 | 0.999, -12.28 deg | 0.961, -51.03 deg | 1.010, -15.12 deg | 0.918, -62.60 deg |
| +16 | 0.999, -11.70 deg | 0.962, -48.73 deg | 1.001, -14.55 deg | 0.912, -60.35 deg |
| +85 | 0.992, -14.74 deg | 0.868, -59.26 deg | 0.986, -18.46 deg | 0.775, -71.57 deg |
| +127 | 1.005, -13.29 deg | 1.000, -60.42 deg | 1.006, -16.68 deg | 0.908, -75.46 deg |
| +128 | 0.998, -11.33 deg | 0.954, -46.99 deg | 0.993, -14.17 deg | 0.895, -58.34 deg |
| +170 | 0.991, -14.79 deg | 0.858, -59.02 deg | 0.983, -18.55 deg | 0.762, -71.17 deg |
| +213 | 0.990, -15.51 deg | 0.841, -61.58 deg | 0.980, -19.45 deg | 0.738, -73.85 deg |
| +247 | 0.998, -14.84 deg | 0.903, -63.06 deg | 0.992, -18.64 deg | 0.796, -76.77 deg |
| +255 | 1.005, -13.71 deg | 0.984, -62.42 deg | 1.003, -17.23 deg | 0.879, -77.59 deg |

## 9. Input resistance and source resistance

Each input sees 2R = 4 kOhm to its virtual ground at every weight, because the first series
resistor (R less the sign selector's on-resistance) leads into a ladder node whose resistance is R.
A source resistance Rs per side is in series with it, so the gain falls by about Rs / 4 kOhm
(-0.125 % for the benches' 5 Ohm, -1.25 % for 50 Ohm). The benches include their 5 Ohm, so the
figures of section 4 carry that cost.

## 10. Layout

The core is drawn by layout/mul_core.py, a short KLayout script that places the kit's PCells. The P
and N legs interleave bit by bit with the MSB pair at the centre of the resistor row. Each feedback
and termination leg is split into its two halves, placed mirror-wise at the ends of the row, so
that every leg's centroid is the ladders'. No metal crosses any matched rppd body, and every body
has the same line beside it. The leg switches are placed in a row above the array, and the Cf
plates reach the summing rails over a vss shield, so the inputs couple to both summing nodes
alike. Its figures are listed below, and Figure 8 shows the drawn core.

| figure | value | source |
|---|---|---|
| size | 399.8 x 171.8 um (68693 um2) | signoff run signoff/mul_core.toml |
| DRC (kit deck) | no violation | signoff run signoff/mul_core.toml |
| LVS against cells/mul_core.spice | 138 devices and 27 ports match | signoff run signoff/mul_core.toml |
| leg spread: largest deviation of a leg's rppd + gate from the termination leg | 0.050 % at ss_hot (limit 0.2 %) | signoff run signoff/mul_core.toml, extracted |
| centroid along the row: feedback and termination legs / ladders' bit-weighted P, N / MSB pair | 233.4 um / 231.8, 233.5 um / 233.4 um | layout/mul_core.py, from the drawn bodies |
| code-error change with a 1 %/mm rppd gradient along x / y | 0.012 / 0.00002 % FS (row at most 0.03) | bench gradient, tt |
| metal over a matched rppd body / beside it, largest spread within a group | 0 / 0.057 % (limit 1 %) | make rules |
| LU.b: farthest N+ point in PWell from a substrate tie | 17.99 um (rule 20 um) | make rules |
| smallest space beside a wide line, Metal1 / Metal2 / Metal3 / Metal4 / Metal5 / TopMetal2 | 0.330 / 0.320 / 0.240 / 0.240 / 0.410 / 11.6 um (rules 0.22 / 0.24 / 0.24 / 0.24 / 0.24 / 5.0 um) | make rules |
| input pins to the summing nodes, net of the sign-reversing paths | 0.03 fF (0.44 fF before the Cf routes were shielded) | extracted netlist |
| summing and dump bus resistance from each leg | sump 0.49 to 0.62 Ohm, sumn 0.42 to 0.57 Ohm, dump 0.33 to 0.40 Ohm (aim 0.5 Ohm) | make wires, typical metal |
| effect of the wire resistance on the code sweep | 0.021 % FS at tt, 0.019 % FS at ss_hot (limit 0.1 % FS) | bench wires, extracted core with the wires added |

![Figure 8: mul_core layout](img/mul_core_layout.png)

## 11. Not run and pending

The sign-off run does not simulate the following, and the figures above say so where they stand:

- Mismatch runs only in the code sweep (30 fixed-seed samples at tt, row dnl). THD, settling, wake,
  start-up and noise are nominal runs at each corner. The 511-weight linearity over the 30 samples
  and the op-amp's offset spread come from the model and its block decks (`make model-records`),
  not from a transistor code sweep of every sample at every corner.
- The corner crossings of the operating ranges (slow MOS at 3.63 V, fast MOS at 85 C and 2.97 V,
  passives against transistors) are run once outside CI (`make crossings`, doc/crossings.md).
- The op-amp, drivers and bias are simulated as their SPICE netlists; only mul_core is drawn. The
  extraction is capacitance only; the wires' resistance is computed from the drawn geometry and put
  in by the wires bench at tt and ss_hot.
- The loader's timing is the flow's static timing at the kit's two Liberty corners. Its gate
  netlist is simulated at transistor level only in the serial bench, which loads two weights per
  corner with first-order integration (doc/notes/serial-operating-point.md).
- Noise figures are from .noise; the model's noise estimate reads 1 to 2 % below it.
- The response over weights runs 40 weights a corner in CI; all 510 are run by
  `make phase-records` outside CI (doc/phase.md).

The rows below stay open in `signoff/pending`, which CI prints. Their figures come from the same
whole run.

| key | figure | aim | reason |
|---|---|---|---|
| noise-stretch | 133.2 uVrms at ss_hot (stretch row noise) | 120 uVrms | the op-amp's input noise is 6.37 nV/rtHz at ss_hot and 5.33 nV/rtHz at tt against the project's aim of 4 nV/rtHz (doc/notes/noise-ss-hot.md) |
| msb-carry-dnl | -0.507 LSB nominal at ss_hot, -0.797 LSB at ss MOS with low-R passives | -0.5 LSB (the dnl row is held at tt, where it is met) | the series arms carry no gate and do not track the legs |
| bus-budget | 0.49 to 0.62 Ohm on sump from each leg, 0.85 Ohm from its feedback gate | 0.5 Ohm | each gate's own bus and drain stripes; the effect on the code sweep is 0.021 % FS, inside its own row |
| csum-budget | 4.79 pF on the summing node at w = 255 with the op-amp's input (model bench, tt) | 4.0 pF | the ladder's switches and wiring; bandwidth and phase margin still hold at every corner |
| phase-spread | 4.18 deg at 5 MHz and 16.07 deg at 20 MHz at tt, 5.29 and 19.25 deg at ss_hot | 1 deg and 4 deg | the noise gain changes with the bit pattern against a GBW of 131 MHz (section 8) |
| ci-time | 5017 single-core s of benches; CI 1340 s on 8 cores (.ci/run on a clean clone) | 2400 single-core s (and CI within 30 min on 8 cores, met) | the serial bench integrates with first order, 649 to 753 single-core s a corner |
