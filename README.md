# prairie-weight: four-quadrant weight multiplier (IHP SG13G2)

prairie-weight is an analog IP block for the baseband beamformer of a burst-mode array receiver.
It multiplies a +-1 V differential I or Q signal by a digital weight of sign and 8-bit magnitude,
so that `outp - outn = (w/256) (inp - inn)` for the 511 weights `w = -255 .. +255`, with at least
20 MHz of bandwidth into 2 pF. It is built on IHP SG13G2: the analog blocks use sg13_hv MOS at
3.3 V +-10%, and the weight logic uses the sg13g2_stdcell cells at 1.2 V +-10%. It runs from -40
to 85 C. The circuit is an inverting summer with two R-2R ladders in its input. Each ladder leg,
its termination and the feedback resistor carries one identical transmission gate, and that
gate's on-resistance is subtracted from the leg's rppd, so the legs track over corners. The sign
selector's on-resistance comes out of the first series resistor in the same way. Between bursts
the multiplier sleeps, drawing nanoamps, and it wakes in 96 ns at typical and 149 ns at worst
(schematic).

The status is a first cut, whole on transistors (schematic). Every block is hand-written SPICE,
and every locked row that has its part built is met at every corner and in the 30 mismatch samples
(SIGNOFF OPEN: what fails is on the pending list). The layout of the core, the serial loader, the
model and the datasheet are still open; `signoff/pending` lists each one.

## Block diagram

```
                     vdd_logic domain (1.2 V)      |  vdd domain (3.3 V)
 s, m7..m0 (bench, through kit buffers; the serial  |
 loader is not built yet) ---------------------> [mul_drv x9] --sgn/sgnb, b/bb[7:0]--+
 en ---------------------------------------------> [mul_drv_en] --en3/en3b--+        |
                                                                            |        v
 inp, inn --> [mul_core: sign selector -> P and N corrected R-2R ladders, feedback legs, Cf]
                    | sump, sumn                 ^ outp, outn            | dump (force line to VCM)
                    v                            |                       |
               [mul_ota: two-stage Miller, resistive-sense CMFB, clamp to dump in sleep] --> outp, outn
                    ^ ibn                 ^ vcm (sense line, no current)
 ibias (10 uA) --> [mul_bias: mirror, reference always on, output cut in sleep] <-- en3/en3b
```

Polarity (`cells/mul_top.spice`): sump is the summing node of outp's feedback leg and goes to
the op-amp's `vim`; sumn goes to `vip`. At s = 0 the sign selector crosses, so the weight is
positive.

| pin | what |
|---|---|
| inp, inn | differential input, +-0.5 V each about VCM; 2R (4 kOhm) to the virtual ground per side at every weight |
| outp, outn | differential output, (w/256)(inp - inn), common mode = v(vcm) |
| vcm | sense line of the system's VCM (vdd/2); draws no current |
| dump | force line of VCM: takes the ladders' common-mode dump current; meets vcm only at the source (Kelvin) |
| ibias | 10 uA from the system, sunk to vss at all times |
| en | 1.2 V logic: 1 awake, 0 asleep (outputs clamped to dump, weight kept) |
| s, m7..m0 | 1.2 V logic weight: s = 1 negative, m7 the MSB |
| vdd, vdd_logic, vss | 3.3 V, 1.2 V, ground |

## Results

The locked rows of the specification, at the typical corner (tt: 3.3 V, 1.2 V, 27 C) and at the
worst of the corners that were run. Every figure comes from the **schematic**: all blocks are
transistors, with estimated wire loads. The runs that made them are listed under the table.
Nothing here is from an extracted layout yet. The rows marked "extracted core" pass on the
schematic only, and stay open under `mul_core-layout`. The review table
([doc/design_review.rst](doc/design_review.rst)) lists the findings; `signoff/pending` gives what is open.

| row | limit | tt figure | worst over the corners | met |
|---|---|---|---|---|
| function_tt: product error, weights of both signs, +-1 V | <= 1 % FS at tt | 0.156 % FS | (tt only) | yes |
| function: the same at every corner | <= 1 % FS | 0.156 % FS | 0.203 % FS (ff_cold) | yes |
| code_error: all 511 weights, +-1 V DC, extracted core | <= 0.5 % FS | 0.160 % FS | 0.203 % FS (ff_cold) | yes; schematic only (core not drawn) |
| dnl: every mismatch sample, tt | >= -0.5 LSB | -0.021 LSB (nominal) | -0.300 LSB (sample 27 at -128/-127; sample 13, -0.300 at 127/128) | yes, all 30 samples |
| bandwidth: -3 dB at w = 255, 2 pF, extracted core | >= 20 MHz | 32.7 MHz | 25.9 MHz (ss_hot) | yes; schematic only (core not drawn) |
| thd: 5 MHz, 2 Vpp, w = 255 | <= -46 dBc | -71.1 dBc | -63.3 dBc (ss_hot) | yes |
| settling: 0 -> +128 to 0.5 % FS | <= 100 ns | 25.4 ns | 28.1 ns (ss_hot) | yes |
| wake: enable to 1 % FS, w = 255 and 0 | <= 300 ns | 96 ns | 149 ns (ss_cold, w = 0) | yes |
| power: awake, both supplies, tt | <= 11 mW | 7.00 mW | (tt only) | yes |
| stability_dm: phase margin, w = 0 and 255 | >= 45 deg | 61.5 deg | 58.9 deg (ff_cold) | yes |
| stability_cm: phase margin of the CMFB loop | >= 45 deg | 67.6 deg | 64.6 deg (ff_cold) | yes |
| startup: supplies in either order, w = 0 and 255 | <= 2 us | 1.50 us | 1.50 us (every corner; the second supply is up at 1.5 us) | yes |
| model_agreement | <= 0.2 % FS | not built | | no (pending) |
| noise (stretch): 20 MHz, w = 255 | <= 120 uVrms | 111.6 uVrms | 128.3 uVrms (ss_hot) | at tt, ss_cold and ff_cold (stretch, gates nothing) |
| sleep_current (stretch): ff, 85 C | <= 2 uA | 0.023 uA (85 C) | 0.143 uA (ff_cold at 85 C) | yes |
| loader_bench, loader_reset, loader_setup_slack, loader_hold_slack, loader_route | 0 failures, 0 unknowns, >= 0 ns, 0 violations | not built | | no (pending) |

Runs: every figure of the table comes from one whole run, `signoff run signoff/multiplier.toml`
on this version (34 minutes on 8 cores; report in build/signoff/multiplier/report.json,
spec/table.md and spec/values.csv), except the sleep current at tt, 85 C, which comes from
`signoff sim signoff/multiplier.toml wake --corner tt`. Every figure is from the schematic; no
layout exists yet. The op-amp's offset and noise density come from its design decks (see
`cells/mul_ota.spice`).

The project also adds rows of its own (`signoff/multiplier.toml`):
- the driver rail check of the code sweep;
- start-up and wake at weight 0, where each output must reach VCM and not only their difference;
- en3 and the vdd current without vdd_logic (R7);
- the leg transmission gate's on-resistance.

All of these are met at every corner that was run.


## Use

    make run     # the main job: the product at typical (bench func) and the code-error curve of all
                 # 511 weights at +-1 V (bench codes), written to build/codes_curve_tt.csv, with its
                 # worst points printed
    make test    # the test command (CI runs it): pytest, then `signoff run` on every configuration
                 # in signoff/, then the pending list

`make test` needs these tools of the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with venv, and **`signoff`**, the project's sign-off command. The command judges the
benches' figures against the locked limits at every corner and over mismatch samples. Its last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, and a release is not cut then. `make` installs the Python
packages, pinned in requirements.txt, into build/venv. `.ci/run` installs the Debian packages it
uses and stops with a message when a tool that no registry gives is missing.

## Files

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: mul_core, mul_drv, mul_drv_en, mul_ota, mul_bias (the signoff cells), and mul_top, which wires them |
| benches/ | plain ngspice decks: func, codes, ac, thd, step, wake, stab, startup, noise, ron; benches/inc holds the shared bench conditions, the weight lines and the operating-point guesses |
| scripts/measure.py | the measurements that need a script (DNL and code error, THD, settling, wake and start-up), with tests in tests/ |
| signoff/ | multiplier.toml (the configuration), multiplier.limits.toml (a copy of the locked limits), pending (what is open) |
| doc/design_review.rst | the design-review findings, each with its fix and the run that covers it |
| doc/notes/ | one note for each design failure met, with cause and fix |

The bench conditions are the same for every deck (`benches/inc/bench_io.inc`):
- vdd and vdd_logic each come through 0.5 Ohm.
- VCM = vdd/2 comes through separate 1 Ohm force (dump) and sense (vcm) wires.
- The inputs come through 5 Ohm per side.
- 10 uA flows into ibias from its own supply, with 10 MOhm in parallel.
- The logic inputs pass through sg13g2_buf_2 kit buffers on vdd_logic.
- The load is 2 pF across the outputs plus 0.2 pF from each output to vss.
