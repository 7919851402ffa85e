# serial: the whole circuit with the loader's gate netlist did not start, then stopped at ff_cold

**Seen.** The `serial` bench puts the loader's routed gate netlist (61 kit cells on vdd_logic)
in front of the weight drivers and loads two weights at 1 MHz.

- Its first operating point, awake at weight 0, failed at ff_cold: Newton, gmin stepping, source
  stepping and the transient fallback all failed.
- With the loader's cells held in reset (rst_n low) at the first point, it failed at every corner.
- Once it started, the transient at ff_cold stopped with "timestep too small" (a step of 1.25e-20 s,
  "trouble with node vdd") at a clock or data edge. tt, ss_hot and ss_cold ran to the end.

**Cause, as far as it was traced.**
- From scratch the flip-flops' internal latches start half-way, and with the drivers' ratioed
  latches and the op-amp awake the point falls into the same cycling Newton iteration as the code
  sweep did (doc/notes/codes-dc-sweep-convergence.md).
- The ff_cold stop is not one edge. Each small change of the deck moved it to another edge
  (scratch copies of the ff_cold deck, one run each):

  | change to the deck | where it stopped |
  |---|---|
  | none | 5.50 us (falling clk and an sdi edge) |
  | largest step 5 ns instead of 10 ns | 16.0 us |
  | sdi and ld edges 250 ns earlier | an sdi edge |
  | 20 pF on vdd and on vdd_logic | 5.50 us |
  | both changes above | 1.25 us (the first sdi edge) |
  | reltol 1e-3 | 2.50 us |
  | method=trap | 2.50 us |
  | gmin 1e-10 | 16.5 us |
  | gmin 1e-9 | 5.00 us |
  | rshunt 1 GOhm instead of 1 TOhm | 4.50 us |
  | the Sparse 1.3 solver instead of KLU | 5.50 us |
  | sdi and ld edges 20 ns instead of 2 ns | 16.0 us |
  | 20 ns edges and gmin 1e-10 | 17.0 us |
  | itl4 = 100, abstol 1e-10 (earlier try) | no change |

  A linear dummy node numbered ahead of vdd left the report at node vdd, so the solution is not
  NaN: a device current on vdd keeps changing between Newton iterations even at a 1e-20 s step.
  Which device does so was not found. The hv MOS models' impact ionisation, which made the code
  sweep's iteration cycle, is the likely suspect; the product benches keep the kit's models.

**Fix.**
- The first operating point is asleep (en0 = 0) with the loader out of reset, and every node of the
  gate netlist gets a guess at its reset value (`flow/reset_guess.py` solves the gate netlist alone
  held in reset and writes build/loader/mul_loader_reset.inc). The drivers' and op-amp's guesses
  are those of the other benches at weight 0. rst_n is pulsed low from 0.1 to 0.3 us in the
  transient, and en rises at 0.5 us.
- The enable line is a product of the logic supply and a 0/1 request, not a comparator step, so its
  source has no discontinuity.
- Backward Euler (`.option maxord=1`). With it the ff_cold deck ran to the end, with 2 ns and with
  20 ns data edges alike: 0.124 % FS, the same figure to five digits as gear's second order gave on
  every point measured before gear stopped (A at +-1 V). The bench measures averages of settled
  levels, so the integration order does not enter its figure. It is set for every corner.
- Backward Euler costs time: the transient takes more points at first order. Loosening its error
  control (`trtol=25` with maxord=1, a scratch copy of the tt deck) stopped at tt with the same
  "timestep too small" at node vdd at 12.5 us. A looser relative tolerance (`reltol=1e-3` with
  maxord=1, a scratch copy of the ff_cold deck) stopped at ff_cold at the enable edge, 0.5 us, at a
  node of the sign driver's latch. So the default error control stays, and the serial bench takes
  700 to 850 single-core seconds a corner (signoff run signoff/multiplier.toml), about 60 % of the
  benches' total (signoff/pending, row ci-time).
