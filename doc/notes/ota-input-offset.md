# mul_ota: input offset above the 0.8 mV budget (open)

**Seen.** Pair 288u x 0.5u (144 um2), loads 40u x 2u: sigma(Vos) = 1.41 mV over 20 seeds
(tt, mos_tt_mismatch, w = 0, Vos = V(vip) - V(vim)); the Pelgrom estimate from the model cards was
0.7 mV. Per group (others with mm_ok = 0, 15 seeds): pair 1.47 mV, loads 0.56 mV, bleeds 0.19 mV,
stage 2 0.03 mV.

**Cause.** Besides delvto (4.5 mV·um / sqrt(WL) per device) the kit draws L per device with a fixed
3 nm sigma, not scaled by area. At L = 0.5u the pmos current depends steeply on L, and that term
alone was larger than the threshold term. Making the pair wider does not reduce it; only a longer L.

**Fix so far.** Pair L = 1u (288 um2 each): pair alone 0.74 mV, whole op-amp 0.87 mV (20 seeds,
mean 0.50 mV, worst 1.88 mV). To keep the multiplier's bandwidth with the extra 0.45 pF per input,
Cc went from 2.0 to 1.7 pF (ss_hot -3 dB 26.0 MHz).

**Still open.** 0.87 mV > 0.8 mV. Next steps, in order: loads xn3a/xn3b to a lower gm (longer L,
narrower: their share is 0.50 mV) with the CMFB diode scaled alike (the CM pole at ncm then needs
checking: at 32u x 3u the CM margin fell to 46.7 deg at ff_cold); pair L = 1.5u if the summing-node
capacitance budget allows.
