# model: the summing-node capacitance was taken 0.5 V below VCM

**Seen.** The model's core deck (`benches/model/core.sp`) gave 3.65 pF on the summing node at
weight 255 on the extracted core at tt, and 2.92 pF on the schematic, against 3.26 pF on the
schematic at VCM.

**Cause.** The deck's AC analyses ran after its DC sweep, which leaves the level source vli at its
first value. The forced nodes, and with them every leg gate, then sat at VCM - 0.5 V, where the
gates' capacitance is lower than at VCM, where they sit in use.

**Fix.** The deck sets vli to the VCM level before its AC analyses and prints the bias it used
(`ac_bias_v`), and `scripts/model_bench.py` fails unless it is 0.

The figures below come from `signoff sim signoff/multiplier.toml model --corner tt` with the core
extracted, before and after the fix.

| figure | before | after |
|---|---|---|
| csum_w255_pf (core deck) | 3.649 pF | 3.886 pF |
| csum_w0_pf (core deck) | 0.834 pF | 0.848 pF |
| csum_pf (core and op-amp input) | 4.615 pF | 4.852 pF |
| bw_mhz (model) | 34.18 MHz | 34.09 MHz |
| noise_uvrms (model) | 112.6 uVrms | 113.7 uVrms |
| agreement_pct | 0.0024 % FS | 0.0024 % FS |

The DC curve and its agreement with the transistors are unchanged, because only the AC analyses
moved. On the core redrawn for the resistor gradient, the same run gives csum_w255_pf = 3.787 pF,
bw_mhz = 34.56 MHz and agreement_pct = 0.0024 % FS.
