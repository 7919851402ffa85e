Design review of the weight multiplier
======================================

The architecture was reviewed before any circuit was built (R1 to R9). A second round looked for
cases that a check could pass wrongly (cases 1 to 3), and a third read the tasks for the drawn
core, the model and the loader (R10 to R14). The corner crossings run before the core was drawn
added their own findings (X1 to X6). A fourth round read the netlists, benches, layout, model,
loader and documents of the built multiplier (R15 to R22 and R25), and a reading of the documents
against the sleep state added R26. Each finding is listed below
with its severity, the fix or the reason there is none, and the test or run that covers it.

Severity is high where the case breaks a locked row or makes a check pass wrongly, medium where it
costs margin or CI time, and low where it affects only the record. Figures named in the table come
from ``signoff run signoff/multiplier.toml`` (extracted core) unless the entry names another run.

1. Findings
-----------

The table holds every finding, in the order in which it was raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The op-amp's offset times the noise gain shortens the -1/0 and 127/128 steps by 0.66 Vos,
       so the dnl row fails in some of the 30 samples with a small input pair.
     - high
     - sigma(Vos) held under 0.8 mV by a large input pair drawn as four units a side, degenerated
       loads and long bleeds (0.62 mV over the 30 samples, the model's op-amp deck,
       ``make model-records``).
     - ``codes`` with 30 mismatch samples at tt, worst step and its place printed.
   * - R2
     - A feedback TG at the output sits at VCM +-0.5 V and does not track the legs, giving
       0.2 to 0.3 % FS of swing-dependent gain error.
     - high
     - The feedback leg is ``sum - TG - (2R - Ron) - out``, so every TG sits at VCM.
     - ``ron`` at every corner (ron_fb against ron_leg), ``codes`` gain error at every corner.
   * - R3
     - The summing-node capacitance was budgeted at weight 0. At weight 255 every leg TG loads
       the node, and the phase margin and bandwidth fall.
     - high
     - C_sum budgeted at both ends, nmos-heavy leg TGs, Cf 1 pF MIM. With the core extracted the
       node carries about 4.8 pF at weight 255 against 4.0 pF, which is listed as open
       (csum-budget). Bandwidth and phase margin still hold.
     - ``stab`` and ``ac`` at weights 0 and 255 at every corner, C_sum from the ``ron`` bench.
   * - R4
     - The polarity from the sign selector through the ladders to the op-amp was unstated, and one
       reading latches the loop.
     - high
     - sump (outp's feedback) goes to the op-amp's ``vim``, and the selector crosses at s = 0.
     - ``func`` at weights +-255 with both input signs.
   * - R5
     - The Ron spread budget could not be met, and the sign selector's sensitivity was
       miscomputed.
     - high
     - The tracking rule Ron_sel = 0.65 Ron at equal L and swing, with Ron about 40 Ohm. The
       127/128 step is still -0.51 LSB at ss_hot because the series arms carry no TG (X1).
     - ``ron`` and ``codes`` at every corner.
   * - R6
     - At weight 0 in sleep the summing nodes and outputs float toward a rail, and wake can stick.
     - high
     - The op-amp clamps both outputs to ``dump`` in sleep.
     - ``wake`` and ``startup`` at weights 0 and 255 at every corner.
   * - R7
     - Without vdd_logic the enable shifter holds a random state and leaves the op-amp half on.
     - high
     - ``mul_drv_en`` holds en3 low while vdd_logic is absent. The weight drivers got a power-up
       bias against a 777 uA crowbar found on the way.
     - ``startup``: en3 and the vdd current without vdd_logic, both supply orders.
   * - R8
     - In sleep the bench's bias current has nowhere to go and drives ``ibias`` to a rail.
     - medium
     - The reference diode keeps sinking the bias current in sleep, and only the output branches
       are switched.
     - ``wake``: the ibias voltage in sleep and a positive sleep current.
   * - R9
     - A failed operating point in the 511-weight sweep silently becomes a transient with
       metastable latches, and the sweep costs most of CI.
     - high
     - One nested ``.dc`` a corner. A point with a driver off its rail or in the wrong state
       voids the sweep (codes_bad_points, max 0).
     - ``codes`` at every corner and in every sample, the tests of ``scripts/measure.py``.
   * - Case 1
     - Start-up and wake at weight 0 pass with both outputs latched at one rail, because only the
       differential output was timed.
     - high
     - Each output is also timed to VCM +- half the ideal product, within 1 % FS, and an output
       that never arrives fails.
     - Own rows startup_weight0 and wake_weight0; a test of the post script with both outputs
       stuck at 0 V.
   * - Case 2
     - Extraction is capacitance-only, so no check sees the wire resistance that the code error
       depends on.
     - high
     - ``scripts/wire_res.py`` computes every wire of the drawn core from its geometry and the
       kit's sheet and cut resistances, and the ``wires`` bench inserts them into the extracted
       core.
     - Own rows wire_code_error and wire_msb_step at tt and ss_hot.
   * - Case 3
     - The serial loader's bit order and load timing were undefined.
     - medium
     - s first, then m7 down to m0, each sampled on a rising ``clk``. On a later rising ``clk``
       with ``ld`` high the nine bits go to ``w`` at once, and the shift register holds.
     - ``loader_sim`` (rows loader_bench, loader_reset), its planted fault (bit order reversed),
       and the ``serial`` bench on the routed gate netlist at every corner.
   * - R10
     - Once the core is drawn, a slip in its schematic changes no simulation, and LVS cannot see
       the on-resistance correction (under its 1 % tolerance).
     - high
     - Core faults are planted in the layout script. The drawn core's own row measures each
       corrected leg against the termination leg.
     - Row leg_spread of ``signoff/mul_core.toml`` at every corner (a dropped correction reads
       +0.97 %).
   * - R11
     - The model takes its values from the netlist of its own transistor sweep, so a fault moves
       both and model_agreement cannot catch it.
     - medium
     - A row of the project's own on a figure of the model, with the model's fault aimed at it.
     - Own row model_msb_dnl at tt, and the ``[[fault]]`` layout_msb_leg_uncorrected of
       ``signoff/multiplier.toml``.
   * - R12
     - A P and an N leg swapped in the interleave keep every connection and move no figure.
     - low
     - The layout fault is a connectivity slip instead (R21).
     - ``[[fault]]`` of ``signoff/mul_core.toml``, caught by LVS.
   * - R13
     - A wire-resistance row on absolute DNL fails at ss_hot with no wire at all, and
       ``extracted`` cannot take ideal resistors.
     - medium
     - The wire is judged by its effect: the same sweep with and without the wires, the change
       held to 0.1 % FS.
     - ``wires`` bench, tt and ss_hot.
   * - R14
     - The code sweep fell back to a from-scratch operating point at nearly every driver flip at
       ff_cold (21 minutes a sweep).
     - medium
     - A forced point ahead of each weight, with bench-side conductances on every driver node
       that are exactly zero at the measured points. The post script never reads a forced point.
     - The benches' single-core time that ``.ci/run`` prints, tests of the forced rows.
   * - X1
     - At slow MOS with low-R passives, 85 C and 2.97 V, the nominal 127/128 step is -0.797 LSB
       (ss_hot: -0.507), because the series arms do not track the legs.
     - medium
     - None yet. A TG in each series arm changes the ladder's topology, which waits until the
       whole specification stands. The dnl row is held at tt, where it is met, and the transfer
       stays monotonic.
     - Crossings run (``make crossings``), pending row msb-carry-dnl.
   * - X2
     - After ``en`` rises both outputs rise together to about 2.5 V for 80 ns before the CMFB
       pulls them back (0.86 V of common-mode excursion at tt).
     - medium
     - The op-amp's tails are held at ``dump`` in sleep, and 21 kOhm of rppd slows the stage-2
       source gates, which brings it to 0.53 V at tt and 0.61 V at ss_cold.
     - ``wake`` prints the excursion; own row wake_cm_excursion, max 0.7 V.
   * - X3
     - The kit's DRC deck does not check the spacing between two wide lines (the wide-line rules
       of Metal1 to TopMetal2), so a shielded bus pair can pass DRC too close.
     - medium
     - The project's own script measures the wide-line spacing and LU.b on the drawn core.
     - ``make rules`` in CI, with cases of known answer in ``tests/cases/``.
   * - X4
     - The first drawn core passed DRC and LVS with tens of Ohm of wiring in the ladder.
     - high
     - The wiring was redrawn twice, on TopMetal1 tracks and stacked straps, and its resistance is
       computed and simulated (case 2). The buses are still up to 0.88 Ohm against the project's
       aim of 0.5 Ohm (pending, bus-budget).
     - ``wires`` bench; the core's layout note.
   * - X5
     - With the loader's gate netlist in the circuit, the operating point awake at weight 0 failed
       at ff_cold, and the kit's flip-flops held in reset did not converge at any corner.
     - medium
     - The serial bench starts asleep with the loader out of reset, with guesses for every node
       of the gate netlist, and pulses reset in the transient. Its transient integrates with
       first order (backward Euler), because gear's second order stopped at a clock or data edge
       at ff_cold.
     - ``serial`` bench at every corner; the note on the serial bench.
   * - X6
     - The code error of the nominal corners does not bound a mismatch sample: the op-amp's
       offset and the legs' mismatch add a gain and an offset error in each sample.
     - medium
     - None in the circuit. The datasheet gives the code error over the 30 samples (model
       records) beside the nominal corners, where the row is held.
     - ``make model-records``; the datasheet's mismatch section.
   * - R15
     - The feedback legs sat at the left end of the resistor row (centroids 88.6 and 119.6 um
       against the ladders' bit-weighted 256.3 and 258.4 um), and the MSB pair 31 to 41 um off
       the row's centre. A linear rppd gradient of 1 %/mm then moves the code error by
       0.155 % FS (ideal-ladder calculation).
     - medium
     - Each feedback and termination leg is split into its two halves, placed mirror-wise about a
       central MSB pair, and six dummies balance the row: every such leg's centroid is at
       233.4 um, against the ladders' 231.8 and 233.5 um. gradient_code_error is 0.012 % FS at tt.
     - Command bench ``gradient`` (the model with every rppd scaled by its drawn position), own
       row gradient_code_error at tt.
   * - R16
     - Only the series bodies had metal over them (about 100 um2 of Metal2 and of Metal3 each),
       so R and 2R sat in different surroundings, a ratio shift that neither extraction nor the
       leg-spread row sees.
     - medium
     - No metal crosses any matched rppd body, and every body has the same grounded line beside it
       (spread of the metal beside a body 0.057 %, over it 0).
     - ``make rules``: the metal area over each matched rppd body against its group, with
       cases of known answer.
   * - R17
     - ``stab`` read the CM return ratio from the vcm sense line, which also drives the stage-2
       cascode gates, so the CM margin read about 9 deg high (61.2 against 69.4 deg at tt,
       schematic).
     - high
     - mul_ota brings out the sense divider's midpoint (vcms) and the CMFB pair's gate (vcmg), which
       mul_top joins, and ``stab`` breaks the CM loop between them by double injection with vcm
       quiet: 61.0 deg at tt and 57.9 deg at ff_cold on the extracted core.
     - ``stab`` at every corner, locked row stability_cm.
   * - R18
     - The loader's slack rows saw one corner each (setup slow, hold fast). A report with a slow
       hold of -0.040 ns and a fast setup of -0.300 ns printed 12.5 and 0.08 ns and passed.
     - high
     - ``scripts/loader_flow.py`` prints the worse of both corners for each check, and each
       corner apart.
     - Rows loader_setup_slack and loader_hold_slack; tests with the worse corner in each order.
   * - R19
     - The model's core deck ran its AC with the forced nodes at VCM - 0.5 V, so the summing-node
       capacitance at weight 255 read 2.92 pF against 3.26 pF at VCM (schematic, tt).
     - medium
     - The core deck sets its level source to VCM before the AC and prints the bias it used, and the
       model bench fails unless it is 0 (C_sum at w = 255 3.82 pF in the core deck, tt).
     - ``model`` bench at every corner, row model_agreement; a test of a log with a non-zero bias.
   * - R20
     - ``make run`` stopped on a clean clone (no extracted core), and ``make all`` did not build
       what the benches simulate.
     - medium
     - ``run`` and ``all`` build the layout, the extracted core, the wires and the loader they
       need, and ``.ci/run`` runs ``make run`` on its clean checkout ahead of ``make test``.
     - Every CI run.
   * - R21
     - The planted LVS fault added a branch for one bit that the script never had, which is no
       slip a designer makes.
     - low
     - A one-digit slip in the leg-column tuple that every leg is drawn from puts every dump-side
       nmos gate on b instead of bb (``layout_dump_gate_on_b``).
     - ``[[fault]]`` of ``signoff/mul_core.toml``, caught by LVS.
   * - R22
     - The response depends on the weight (extracted core, tt): the phase of
       (outp - outn)/((w/256) vin) spans 4.2 deg at 5 MHz and 16.4 deg at 20 MHz over the
       weights, and the gain at 20 MHz 0.83 to 0.99. A beamformer forms its nulls with these
       weights.
     - medium
     - Bench ``phase`` with own rows on the three spreads (4.18 deg at 5 MHz, 16.07 deg and 15.96 %
       at 20 MHz at tt; 5.29 deg, 19.25 deg and 19.69 % at ss_hot). The loop sets the spread
       (noise gain 1.67 to 3.53 against a GBW of 131 MHz), and the aim of 1 deg and 4 deg stays
       open (pending, phase-spread). The sign-dependent feedthrough was mended in the layout:
       +1 against -1 0.055 deg, w = 0 feedthrough -90.8 dB at tt.
     - Bench ``phase`` at every corner with own rows on the spreads; ``make phase-records`` for
       all 510 weights.
   * - R25
     - The phase figure is undefined at w = 0, and every weight costs its own operating point
       (about 200 to 550 s a corner for all of them).
     - medium
     - The spread is taken over w != 0 with the w = 0 feedthrough printed apart. CI runs about 40
       weights a corner (+-1, the powers of two, +-127, +-128, +-255, +-85 and +-170), and the
       recorded full sweep shows how close the subset comes.
     - Bench ``phase``; ``make phase-records`` and its record.
   * - R26
     - The documents said sleep clamps the outputs to dump; with bits set, an input still reaches
       them through the ladders and feedback legs.
     - low
     - Pin tables and datasheet section 7 reworded.
     - None; no row sets a sleep output.

2. What was not run
-------------------

In the sign-off run, mismatch is run only in ``codes`` (30 samples at tt, for dnl). THD,
settling, wake and start-up are nominal runs at each corner. The model bench measures the
op-amp's nominal gain, offset and noise density at each corner with its op-amp deck, and its
offset over the 30 samples comes from the model records. The response over weights runs 40
weights a corner in CI and all 510 in ``make phase-records``. The
511-weight linearity over the 30 samples and the curves at the corner crossings come from the
model (``make model-records``), not from transistor sweeps of every sample, which CI does not run.
The loader's timing is the flow's static timing at the kit's two Liberty corners; the gate netlist
is simulated at transistor level only in the ``serial`` bench, which loads two weights. The serial
bench integrates with first order (backward Euler) at every corner, because gear's second order
stopped at ff_cold; its figures are averages of settled levels.
