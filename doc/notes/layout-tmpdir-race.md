# Layout script: two builds at once crashed in the kit's PCell library

**Seen.** `signoff run signoff/mul_core.toml` builds its two planted layout faults side by side. In
one run the build of the LVS fault stopped in `import sg13g2_pycell_lib` with
`FileNotFoundError: /tmp/bondpad_code_pre.py`, so the fault counted as not caught (build failed).
Earlier runs had passed: the two imports did not overlap then.

**Cause.** The kit's PCell library writes each preprocessed PCell module to
`tempfile.gettempdir()` and deletes it after import. `layout/mul_core.py` made a folder of its own
with `tempfile.mkdtemp` and then set `TMPDIR`, but `tempfile` caches its folder at its first use,
which was that `mkdtemp` call. The library therefore still used `/tmp`, shared by both builds, and
one build deleted the other's file.

**Fix.** The script sets `tempfile.tempdir` to its own folder as well as `TMPDIR`. Rerun
`signoff run signoff/mul_core.toml`: both faults caught (LVS, and leg_spread 1.001 % at ss_hot).
