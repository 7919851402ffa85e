# serial: the whole circuit with the loader's gate netlist did not start, then stopped at ff_cold

**Seen.** The `serial` bench puts the loader's routed gate netlist (61 kit cells on vdd_logic)
in front of the weight drivers and loads two weights at 1 MHz. Its first operating point, awake
at weight 0, failed at ff_cold (Newton, gmin stepping, source stepping and the transient fallback
all failed), and with the loader held in reset it failed at every corner. Once started, the
transient at ff_cold stopped with "timestep too small" at node vdd at a clock or data edge. Each
small change of the deck (step size, edge times, gmin, reltol, method=trap, the solver) moved the
stop to another edge.

**Cause.** From scratch the flip-flops' internal latches start half-way, and with the drivers'
latches and the op-amp awake the point falls into the same cycling Newton iteration as the code
sweep (doc/notes/codes-dc-sweep-convergence.md). The device whose current keeps changing on vdd
at the ff_cold stop was not found.

**Fix.** The first operating point is asleep (en0 = 0) with the loader out of reset, and every
node of the gate netlist gets a guess at its reset value (`flow/reset_guess.py`, which solves the
gate netlist alone in reset). rst_n is pulsed low from 0.1 to 0.3 us and en rises at 0.5 us. The
transient integrates with backward Euler (`.option maxord=1`) at every corner, which ran ff_cold
to the end with the same figure to five digits as gear's second order gave before it stopped. The
bench measures averages of settled levels, so the order does not enter its figure. Backward Euler
takes more time points, and looser error control (`trtol=25`, `reltol=1e-3`) stopped at tt and
ff_cold, so the default stays (signoff/pending, row ci-time).
