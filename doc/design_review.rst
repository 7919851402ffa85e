Second review of the plan: cases and what became of them
========================================================

Cases read against the plan of record and the specification; each entry says in a line or two
what the case is, whether it held, and where the project answers it.

1. Start-up and wake at weight 0 could pass with the op-amp latched at a rail
-----------------------------------------------------------------------------

Held for the plan. Both rows measured only the differential output against its own final value,
so two outputs stuck together at one rail, at weight 0, read as settled at once.

Answer: the post script of the ``startup`` and ``wake`` benches (``scripts/measure.py``,
``side_settle``) times the differential output to its final value *and* each output to
VCM +- half the ideal product, within 1% FS (10 mV), and fails when an output never arrives.
The weight-0 cases are kept as rows of the project's own configuration
(``startup_weight0``, ``wake_weight0`` in ``signoff/multiplier.toml``), and a unit test feeds the
script two outputs stuck at 0 V and expects a failure.

2. No check sees the wire resistance that the code-error row depends on
-----------------------------------------------------------------------

Held for the plan: extraction is capacitance-only, and 20 Ohm of extra wire in a feedback leg
moves the gain by 0.5% FS while DRC, LVS and the extracted netlist stay clean.

Answer: not built yet (the core has no layout). The rule stands in the pending row of the core's
layout: the resistance of each leg's wiring and of the summing and dump buses is computed from the
drawn layout, added as resistors to the extracted core in the ``codes`` bench, and the code error is
held to 0.5% FS with them present.

3. The serial loader's bit order and load timing were undefined
---------------------------------------------------------------

Held for the plan: a user sending the magnitude's LSB first, or pulsing ``ld`` with the clock
stopped, gets a wrong or no update, and a bench that shares the designer's reading cannot see it.

Answer: not built yet. The rule stands in the pending row of the loader, and will be in its
datasheet and bench: s first, then m7 down to m0, each sampled on a rising ``clk``; on a later rising
``clk`` with ``ld`` high, the nine stored bits are copied to ``w`` without shifting.
