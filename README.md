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
the multiplier sleeps, drawing 0.14 uA on fast silicon at 85 C, and it wakes in 74 ns at typical and 88 ns at worst.

The whole multiplier is on transistors, and its core (both ladders, their switches, the sign
selector, the termination and feedback legs and Cf) is drawn, DRC and LVS clean, and simulated
extracted in every bench. The weight arrives serially at 1 MHz into a loader written in
SystemVerilog and taken through the kit's OpenROAD flow in sg13g2_stdcell, whose routed gate
netlist drives the analog top in the whole-circuit bench `serial`. A Python model of the errors,
noise and bandwidth (`model/`, [doc/model.md](doc/model.md)) is fed from block simulations at each
corner and held to the transistors. The datasheet is [doc/datasheet.md](doc/datasheet.md). Every
locked row that gates is met at every corner, and the dnl row in all 30 mismatch samples. The
stretch row noise is missed at ss_hot. `signoff/pending` lists that and the project's own aims that
are not met yet, each with its figure and reason.

## Block diagram

```
                     vdd_logic domain (1.2 V)      |  vdd domain (3.3 V)
 clk, rst_n, sdi, ld --> [mul_loader] --s, m7..m0--> [mul_drv x9] --sgn/sgnb, b/bb[7:0]--+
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
| en | 1.2 V logic: 1 awake, 0 asleep (op-amp off, outputs pulled toward dump by clamp switches, weight kept; an input signal still reaches the outputs) |
| s, m7..m0 | 1.2 V logic weight from the loader: s = 1 negative, m7 the MSB |
| clk, rst_n, sdi, ld | 1.2 V logic, the loader's serial port: 1 MHz clock, asynchronous reset to weight 0 (active low), data (s first, then m7 down to m0), and load (copies the nine bits to the weight on a rising clk) |
| vdd, vdd_logic, vss | 3.3 V, 1.2 V, ground |

## Results

The locked rows of the specification are given below at the typical corner (tt: 3.3 V, 1.2 V,
27 C) and at the worst of the four corners (tt, ss_hot, ss_cold, ff_cold). Every figure comes from
one whole run, `signoff run signoff/multiplier.toml` inside `.ci/run` on a clean clone of e8edcd9
(SIGNOFF PASS, 35 of 35 rows, 3 of 3 planted faults; circuits, benches and layout as in this
version), with the core **extracted** from its layout (capacitance only, parallel fingers merged)
and the other blocks as their SPICE netlists. The report is build/signoff/multiplier/spec/table.md
and values.csv. The review table
([doc/design_review.rst](doc/design_review.rst)) lists the findings, and `signoff/pending` gives
what is open. The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives every row per corner with
its source, the mismatch statistics, the loader's timing and the layout's figures. Signoff's table
labels every multiplier row "on the schematic", its word for kind `models`; the core in those runs
is the extracted netlist of `make pex` (build/signoff/multiplier/spec/*/*/cells.spice says so in
its first lines).

| row | limit | tt figure | worst over the corners | met |
|---|---|---|---|---|
| function_tt: product error, weights of both signs, +-1 V | <= 1 % FS at tt | 0.156 % FS | (tt only) | yes |
| function: the same at every corner | <= 1 % FS | 0.156 % FS | 0.203 % FS (ff_cold) | yes |
| code_error: all 511 weights, +-1 V DC, extracted core | <= 0.5 % FS | 0.160 % FS | 0.203 % FS (ff_cold) | yes |
| dnl: every mismatch sample, tt | >= -0.5 LSB | -0.021 LSB (nominal) | -0.400 LSB (sample 19) | yes, all 30 samples |
| bandwidth: -3 dB at w = 255, 2 pF, extracted core | >= 20 MHz | 32.8 MHz | 26.2 MHz (ss_hot) | yes |
| thd: 5 MHz, 2 Vpp, w = 255 | <= -46 dBc | -70.8 dBc | -63.1 dBc (ss_hot) | yes |
| settling: 0 -> +128 to 0.5 % FS | <= 100 ns | 27.1 ns | 33.0 ns (ss_hot) | yes |
| wake: enable to 1 % FS, w = 255 and 0 | <= 300 ns | 74.3 ns | 87.6 ns (ss_hot) | yes |
| power: awake, both supplies, tt | <= 11 mW | 7.00 mW | (tt only) | yes |
| stability_dm: phase margin, w = 0 and 255 | >= 45 deg | 59.1 deg | 56.5 deg (ff_cold) | yes |
| stability_cm: phase margin of the CMFB loop, broken at the CMFB pair's gate | >= 45 deg | 61.0 deg | 57.9 deg (ff_cold) | yes |
| startup: supplies in either order, w = 0 and 255 | <= 2 us | 1.50 us | 1.50 us (the second supply is up at 1.5 us) | yes |
| model_agreement: model against transistors, code-error curve | <= 0.2 % FS | 0.0024 % FS | 0.0096 % FS (ss_hot) | yes |
| noise (stretch): 20 MHz, w = 255 | <= 120 uVrms | 115.3 uVrms | 133.2 uVrms (ss_hot) | at tt, ss_cold and ff_cold (stretch, gates nothing) |
| sleep_current (stretch): ff, 85 C | <= 2 uA | | 0.140 uA (ff_cold at 85 C) | yes |
| loader_bench, loader_reset, loader_route | 0 failures, 0 unknowns, 0 violations | 0, 0, 0 | (one run: Icarus, and the routed loader) | yes |
| loader_setup_slack, loader_hold_slack: worse of the flow's slow and fast Liberty corners | >= 0 ns | 798.15 ns (slow), 0.114 ns (fast) | (one run of the flow) | yes |

Mismatch runs only in the dnl row: the code sweep in 30 fixed-seed samples at tt. Every other row
is a nominal run at each corner. Over the same 30 samples the model, fed by each sample's block
values (`make model-records`, doc/model.md), gives a worst code error of 0.858 % FS against the
0.5 % FS that the code_error row holds at the nominal corners, mostly the op-amp's offset times the
noise gain.

The extracted core is compared below with its hand-written schematic at each corner. The
schematic figures come from `signoff sim signoff/multiplier.toml codes ac stab --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 --schematic` on e8edcd9. Extraction adds capacitance only,
so the DC figures are the same.

| corner | code error, extracted / schematic (% FS) | bandwidth (MHz) | DM phase margin (deg) | CM phase margin (deg) |
|---|---|---|---|---|
| tt | 0.160 / 0.160 | 32.8 / 32.7 | 59.1 / 61.9 | 61.0 / 61.2 |
| ss_hot | 0.110 / 0.110 | 26.2 / 25.9 | 61.3 / 64.0 | 63.0 / 63.2 |
| ss_cold | 0.122 / 0.122 | 29.0 / 28.5 | 67.8 / 70.6 | 64.8 / 65.0 |
| ff_cold | 0.203 / 0.203 | 42.0 / 42.3 | 56.5 / 59.3 | 57.9 / 58.1 |

The worst DNL over the 30 samples is -0.400 LSB (sample 19) on the extracted core. The nominal DNL
at the MSB carry is -0.507 LSB at ss_hot, where the dnl row is not held (pending, msb-carry-dnl).

The project also adds rows of its own (`signoff/multiplier.toml`), all met at every corner where
they are held:
- the driver rail check of the code sweep;
- start-up and wake at weight 0, where each output must reach VCM and not only their difference;
- the output common-mode excursion at wake (0.59 V at worst, ss_cold, against 0.7 V);
- en3 and the vdd current without vdd_logic;
- the leg transmission gate's on-resistance;
- the effect of the layout's wire resistance on the code sweep: 0.021 % FS at tt and 0.019 % FS at
  ss_hot against 0.1 % FS, and 0.015 % FS on the 127/128 step;
- the code-error change under a 1 %/mm rppd gradient, from the drawn positions (bench `gradient`):
  0.012 % FS at tt against 0.03 % FS;
- the spread of the response over weights (bench `phase`, H = (outp - outn)/((w/256)(inp - inn))
  over 40 weights): 4.18 deg at 5 MHz, 16.1 deg and 16.0 % of gain at 20 MHz at tt, 5.29 deg,
  19.3 deg and 19.7 % at ss_hot, against 6.0 deg, 21.5 deg and 21.5 %. The aim of 1 deg and 4 deg
  is not met (pending, phase-spread). The w = 0 feedthrough is -85.4 dB at worst (ss_hot).

## Layout

The core is drawn by `layout/mul_core.py`, a short KLayout script that places the kit's PCells and
draws straight tracks. The P and N legs interleave bit by bit with the MSB pair at the row's
centre, and each feedback and termination leg is split into its two halves, placed mirror-wise at
the two ends of the row, so that their centroid is the ladders' (233.4 um against 231.8 and 233.5
um). No metal crosses any matched rppd body, and every body has the same line beside it. The leg
switches sit in a row above the array, and the Cf plates reach the summing rails over a vss
shield, so the inputs couple to both summing nodes alike. It measures 399.8 x 171.8 um
(68693 um2). `signoff run signoff/mul_core.toml` gives DRC zero, LVS match (138 devices, 27 ports)
and the leg-spread row at every corner (0.050 % at worst against 0.2 %), and its two planted layout
faults fail LVS and the leg-spread row. Extraction is capacitance only, so `scripts/wire_res.py`
computes every wire's resistance from the geometry into `layout/mul_core_wires.txt`, and the
`wires` bench puts it into the extracted core. `scripts/layout_rules.py` measures LU.b, the
wide-line spacing rules, which the kit's deck does not check between two wide lines, and the metal
over and beside each matched rppd body.

![mul_core layout](doc/img/mul_core_layout.png)

The corner crossings of the specification's ranges are run once outside CI (`make crossings`,
[doc/crossings.md](doc/crossings.md)). Every row's figure is met there. The DM phase margin at
weight 0 is lowest at the hot crossings (49.6 deg with slow MOS and low-R passives at 85 C), and
the nominal DNL at the MSB carry reaches -0.797 LSB there.

## Use

    make all        # everything the benches simulate: the core's GDS, its extraction and wires,
                    # and the loader's routed netlist
    make run        # the main job: the product at typical (bench func) and the code-error curve of
                    # all 511 weights at +-1 V (bench codes), written to build/codes_curve_tt.csv,
                    # with its worst points printed
    make test       # the test command (CI runs it): pytest, the layout rules, then `signoff run` on
                    # every configuration in signoff/, then the pending list
    make layout     # the core's GDS, build/gds/mul_core.gds (never committed)
    make rules      # the project's layout rules on the drawn core
    make pex        # the extracted core with parallel fingers merged, which every bench simulates
    make wires      # the core's wire resistances, copied to layout/mul_core_wires.txt
    make crossings  # the corner crossings, once outside CI
    make loader     # the loader through the kit's OpenROAD flow, its routed netlist as kit cell
                    # SPICE (build/loader/mul_loader.spice) and its reset guesses
    make model-records  # the model over the 30 mismatch samples and at the crossings, once outside CI
    make phase-records  # the response over all 511 weights at the four corners (doc/phase.md)
    make plots-run  # the benches the datasheet's curves need, on the extracted core
    make plots      # the datasheet's curves from a run (RUN=, the whole signoff run by default)

`make test` needs these tools of the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with venv, a Python with the klayout module (`$PYTHON_EXE`), Icarus Verilog, Yosys and
OpenROAD with OpenROAD-flow-scripts and its ihp-sg13g2 platform under `$FLOW_HOME`, and
**`signoff`**, the project's sign-off command. The command judges the
benches' figures against the locked limits at every corner and over mismatch samples. Its last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, and a release is not cut then. `make` installs the Python
packages, pinned in requirements.txt, into build/venv. `.ci/run` installs the Debian packages it
uses and stops with a message when a tool that no registry gives is missing. Two traps of the
tools: Icarus stops on the `ifnone` edge paths of the kit's sg13g2_stdcell.v, so `loader_sim`
simulates a copy without them (every delay there is zero, so nothing else changes); and the flow's
own scripts need PyYAML, which build/venv lacks, so `make loader` runs the flow without the venv. On a clean clone CI
(`make run`, then `make test`) took 1340 s (22 minutes) on 8 cores, and the benches add up to 5017
single-core seconds, 55 % of them in the serial bench (signoff/pending, row ci-time): about 42
minutes of benches alone on a 2-core machine, an estimate, since no 2-core run of this version was
made.

## Files

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: mul_core, mul_drv, mul_drv_en, mul_ota, mul_bias (the signoff cells), and mul_top, which wires them |
| benches/ | plain ngspice decks: func, codes, ac, thd, step, wake, stab, startup, noise, ron, phase (the response over weights), serial (the loader's gate netlist in the whole circuit), and legs for the core alone; benches/inc holds the shared bench conditions, the weight and loader lines, the operating-point guesses and the forcing of the code sweep; benches/loader the loader's Icarus benches; benches/model the model's block decks and the configuration of its records |
| rtl/ | mul_loader.sv, the serial weight loader (synthesisable SystemVerilog) |
| flow/ | the loader's configuration of the kit's OpenROAD flow (config.mk, mul_loader.sdc and small Tcl hooks), gates_spice.py (the routed netlist as kit cell SPICE) and reset_guess.py (operating-point guesses of the loader in reset) |
| model/ | the Python model: element values (params.py), the ladder and summer's DC transfer (multiplier.py), noise and bandwidth (dynamics.py), and the curve figures (figures.py) |
| layout/ | mul_core.py, the script that draws the core, and mul_core_wires.txt, its wire resistances (generated by scripts/wire_res.py) |
| scripts/ | measure.py (the benches' measurements), gradient.py (the code error under an rppd gradient, from the drawn positions), wire_res.py and wire_effect.py (wire resistance and its bench), merge_fingers.py (the extracted netlist for simulation), layout_rules.py (LU.b and wide-line spacing), plot_layout.py (the layout picture), model_bench.py and model_records.py (the model's bench and its records), loader_sim.py and loader_flow.py (the loader's Icarus bench and flow figures), plot_datasheet.py (the datasheet's curves) |
| signoff/ | multiplier.toml (the whole circuit), mul_core.toml (the drawn core alone), copies of the locked limits (with the corners of mul_ota, mul_bias, mul_drv and mul_drv_en, whose layouts are not drawn yet), pending (what is open) |
| crossings/ | the configuration of the corner crossings, run by `make crossings` |
| tests/ | pytest of the scripts and the model; cases/ holds the inputs with known answers, faults/ the four planted faults (patches that signoff applies to a copy; one of them is planted in both configurations) |
| doc/ | datasheet.md, model.md (the model's equations and its records), phase.md (the response over all weights), design_review.rst (the review findings, each with its fix and the run that covers it), crossings.md, notes/ (one note for each design failure met, with cause and fix), img/ |

The bench conditions are the same for every deck (`benches/inc/bench_io.inc`):
- vdd and vdd_logic each come through 0.5 Ohm.
- VCM = vdd/2 comes through separate 1 Ohm force (dump) and sense (vcm) wires.
- The inputs come through 5 Ohm per side.
- 10 uA flows into ibias from its own supply, with 10 MOhm in parallel.
- The logic inputs pass through sg13g2_buf_2 kit buffers on vdd_logic.
- The load is 2 pF across the outputs plus 0.2 pF from each output to vss.
