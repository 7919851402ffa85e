# noise: the stretch row is missed at ss_hot

**Seen.** Output noise over 20 MHz at w = +255 is 133.4 uVrms at ss_hot against the stretch
limit of 120 uVrms (bench `noise`, extracted core, whole sign-off run). The other three corners
meet it.

**Cause.** The model at ss_hot (`signoff sim signoff/multiplier.toml model --corner ss_hot`, its
parameter file taken through `model.dynamics`) splits its 130.3 uVrms into 94.3 uVrms from the
resistors and 89.9 uVrms from the op-amp. The op-amp's input noise is 6.37 nV/rtHz there (5.33 at
tt, the model's op-amp deck), against the aim of 4 nV/rtHz, and the noise gain rises from 2.66 at
DC to about 5 near 20 MHz as C_sum takes over. Hot, slow silicon lowers the input pair's gm, and
the resistors' noise rises with temperature and the high-R corner.

**Fix.** None in the circuit yet. The row is met at ss_hot with an input noise of 5.26 nV/rtHz
(the same model), which needs about 1.5 times the input pair's gm. At its gm/Id of about 9 that
means about 1.5 times the pair's 300 uA, and the stage-1 loads' degeneration already takes all of
the headroom that ff_cold allows at 172 uA. A wider pair at the same current adds C_sum, which
lowers the bandwidth at ss_hot (doc/notes/ota-bandwidth-input-cap.md) and raises the noise gain
near 20 MHz. The row is a stretch row and gates nothing, so it stays in `signoff/pending`.
