# Review table: the design-review findings R1..R9 and what answers them

One line for each finding of the design review of the plan (see that document, findings R1..R9),
with the run or test that answers it and its result. Unless a line says otherwise, the figures are
from the **schematic** (every block as transistors, with estimated wire loads) and come from the
run `signoff run signoff/multiplier.toml` (report: build/signoff/multiplier/report.json). "tt"
is 3.3 V, 1.2 V, 27 C. The other corners are ss_hot (2.97 V, 1.08 V, 85 C), ss_cold
(2.97 V, 1.08 V, -40 C) and ff_cold (3.63 V, 1.32 V, -40 C).

| finding | run or test that answers it | result |
|---|---|---|
| R1 op-amp offset breaks DNL at the zero crossing and the MSB carry | `codes` with 30 mismatch samples at tt; the op-amp's sigma(Vos) from its design decks (40 fixed seeds) | All 30 samples hold: the worst DNL is -0.300 LSB (sample 27, at the -128/-127 step; sample 13, -0.300 at 127/128), then -0.274 (sample 24, 192). Nominal is -0.021 LSB. The first CI run missed it in one sample (-0.518 LSB) with sigma(Vos) = 0.87 mV (1.01 mV over 40 seeds). A Monte-Carlo of the ladders showed the offset times the noise gain as the larger part (doc/notes/ota-input-offset.md). The op-amp now has degenerated loads, long bleeds and its input pair drawn as four units a side, each its own instance: sigma(Vos) 0.57 mV over 40 seeds, inside the 0.8 mV budget. Code error in the samples reaches 0.76 % FS; the code_error row is judged on nominal corners only. |
| R2 feedback TG must sit at VCM | `ron` at every corner: ron_fb at VCM and at VCM +-0.5 V; `codes` gain_err_pct | The feedback TG sits at the summing node. At VCM its Ron equals the leg TG's to 0.01 Ohm at every corner: 38.95 Ohm at tt, 70.0 at ss_hot, 43.4 at ss_cold, 22.2 at ff_cold. At VCM +-0.5 V the same TG would read 24.9..132 Ohm at tt and 22..515 Ohm at ss_cold, which is why it does not sit at the output. Gain error: -0.169 % at tt; +0.005 % at ss_hot and -0.219 % at ff_cold (first whole run). |
| R3 summing-node capacitance at both codes | `ron` (AC probe on the core's summing node, Cf bootstrapped out); `stab` and `ac` at weights 0 and 255, every corner | C_sum in the core is 0.66 pF at w = 0 and 3.32 pF at w = 255 at tt, and 3.20..3.42 pF over the corners. The op-amp's input pair adds about 0.9 pF, so w = 255 carries about 4.2 pF, over the 4.0 pF budget (pending, csum-budget). Differential phase margin at tt is 61.5 deg (worse of w = 0 and 255); the worst is 58.9 deg at ff_cold; common mode 67.6 deg at tt, 64.6 deg at worst. Bandwidth is 25.9 MHz at ss_hot, against the schematic target of 24 MHz. |
| R4 polarity | `func`, weights +-255 at +-1 V | All four quadrants are right at tt: +255 gives +0.9944 V at +1 V and -0.9944 V at -1 V; -255 gives -0.9944 V and +0.9944 V. Product error is 0.168 % FS at tt and at most 0.218 % FS over the corners. |
| R5 Ron spread and the tracking rule | `ron` and `codes` at every corner | Ron_leg runs from 22.2 Ohm (ff_cold) to 70.0 Ohm (ss_hot); Ron_sel from 15.0 to 46.0 Ohm, at 0.66..0.77 of Ron_leg. Code error is 0.175 % FS at tt; 0.108 % at ss_hot and 0.218 % at ff_cold (first whole run). Open: at ss_hot the 127/128 carry is -0.51 LSB short, because the series R arms carry no TG and do not track the legs (doc/notes/core-msb-carry-ss-hot.md). The DNL row is held at tt only. |
| R6 sleep at weight 0 | `wake` and `startup` at weights 0 and 255, every corner, each output timed to VCM +- half the ideal product | Wake is 96 ns at tt and 149 ns at worst (ss_cold, w = 0). Start-up at w = 0 is 1.17..1.50 us, which the second supply's ramp sets. Own rows: wake_weight0, startup_weight0_*. |
| R7 enable shifter without vdd_logic | `startup`: en3_nologic_v, en3_drop_v, i_nologic_ua, every corner | en3 stays below 6 nV in every case. The vdd current without vdd_logic is 2.7 nA at tt and at most 5.0 nA over the corners. It was 777 uA before the weight drivers got their power-up bias (doc/notes/drv-nologic-crowbar.md). Own rows: enable_without_logic_supply, enable_after_logic_supply_drops, current_without_logic_supply. |
| R8 bias current in sleep | `wake`: v_ibias_sleep, i_sleep_ua | ibias stays at the reference diode's Vgs in sleep. Sleep current is positive: 0.023 uA at tt, 85 C and 0.143 uA at ff, 85 C. |
| R9 CI time and silent failures of the code sweep | `codes`: one nested `.dc`, weight outside and input inside, bad_points; tests in tests/test_measure.py; run time printed by `.ci/run` and `make test` | bad_points is 0 in every codes run. The tests check that the script refuses a driver in the wrong state, a driver off its rail, a sweep with a point missing or not whole, and a missing or garbled table. Open: CI time. A whole signoff run took 34 minutes on 8 cores, 33 of them in the sweep at ff_cold, which falls back to a from-scratch operating point at nearly every driver flip; in 5 of the 34 sweeps one point needed ngspice's transient fallback, which signoff notes (doc/notes/codes-dc-sweep-convergence.md; pending, ci-time). |


## What was not run

- Layout, DRC, LVS and extraction of the core: not built. code_error and bandwidth, which the
  specification holds on the extracted core, are judged on the schematic only
  (pending: mul_core-layout).
- Wire resistance of the summing and dump buses: not built; its rule is in that same pending row.
- The serial loader, the model, the datasheet and the four planted faults: not built.
- The crossings outside CI: not run. These are ff hot at 2.97 V, ss cold at 3.63 V with
  vdd_logic 1.08 V, and the passives against the transistors.
- Mismatch is run only in `codes` (30 samples at tt, for dnl). THD, settling, wake and start-up
  are nominal runs at each corner.
- The op-amp's sigma(Vos) and input noise density come from its design decks, not a product
  bench. The integrated noise figure is the product bench `noise`. The op-amp's design-deck
  figures other than sigma(Vos) were run with its input pair as one device a side, before it was
  split into units of the same total size.

