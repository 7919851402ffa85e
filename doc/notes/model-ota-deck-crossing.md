# model: the op-amp deck's operating point failed at ss_cold_hv

**Seen.** `make model-records`, crossing ss_cold_hv (ss, -40 C, 3.63 V): the model's op-amp deck
(`benches/model/ota.sp`) stopped with "timestep too small" before its operating point, so the
model had no gain, offset or noise at that crossing. The four CI corners ran.

**Cause.** The deck ran at reltol = 1e-6, tighter than any product bench, to read the op-amp's
nanovolt offset. At the cold, high-supply crossing the CMFB loop's operating point did not converge
within that tolerance.

**Fix.** reltol = 1e-5. At tt the deck's figures agree with the 1e-6 ones to within 0.003 %, and
at ss_cold_hv the nominal offset reads -0.011 mV where zero is expected, well below the op-amp's
0.6 mV sigma.
