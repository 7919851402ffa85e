# Error and noise model of the weight multiplier

The model computes the multiplier's DC output for every weight and input from the element values
of the drawn core and the op-amp, and its output noise and bandwidth from the same network with
its capacitances. It is written in Python (`model/`) and takes every parameter from short block
decks that the command bench `model` runs at the corner being judged (`scripts/model_bench.py`,
`benches/model/core.sp` and `benches/model/ota.sp`). The core decks simulate the extracted core
that signoff gives the bench, so the model sees the drawn resistors, gates and wiring capacitance.
The same bench then runs the 511-weight transistor sweep of the codes bench and compares the two
code-error curves. That gap is the locked row model_agreement.

Every figure below names its source: the model, or transistors with the core extracted
(capacitance only, parallel fingers merged, as in CI). The other blocks are their SPICE netlists.

## 1. DC model

The core is one resistive network at each weight w = (-1)^s m. It contains, on each side, the sign
gate that conducts, the eight series arms, each leg's rppd with the gate that conducts (to the
summing node for a 1 bit, to dump for a 0 bit), the termination's rppd and gate, and the feedback
leg's gate and rppd. The inputs are driven at +-vin/2 about VCM through the source resistance
Rs, and dump returns to VCM through its wire R_dump. The summer is

    v(outp) - v(outn) = A0 (v(sumn) - v(sump) + Vos)      behind Ro (differential)
    (v(outp) + v(outn)) / 2 = VCM

Each element's resistance is read at five levels (VCM - 0.5 V, -25 mV, 0, +25 mV, +0.5 V) and is
taken at the mean voltage of its two ends by linear interpolation. The leg gates sit within
millivolts of VCM, where their on-resistance changes by about 3% per 25 mV, and the sign gates
follow the input. The nodal equations Y(v) v = i are therefore solved again with the new
resistances until no node moves by more than 0.1 nV.

The figures of a curve are the following, with FS = 1 V and 1 LSB = FS/256:

| figure | definition |
|---|---|
| code_error_pct | largest \|v_out - (w/256) vin\| over the 511 weights at +1 V and -1 V, in % FS |
| gain_err_pct | half-difference of the +1 V and -1 V transfers between w = -255 and +255, against 255/256, in % |
| dnl_min_lsb | smallest step of a fixed-input transfer in LSB of its end-point slope, less 1, worse of +-1 V |
| msb_dnl_lsb | the steps at the MSB carry (127 to 128 and -128 to -127) alone, worse of +-1 V |
| agreement_pct | largest \|model - transistors\| over the same 1022 points, in % FS |

The definitions of the first three are those of the codes bench.

## 2. Bandwidth and noise

The small-signal network is the DC network at weight +255 with every resistance at VCM. Each
summing node carries C_sum (the core at weight 255) plus the op-amp input capacitance C_in, each
feedback leg carries Cf, and the outputs carry the bench load (2 pF across, 0.2 pF to vss). The
op-amp is a two-pole source

    A(f) = A_net / ((1 + jf/p1)(1 + jf/p2))

whose p1 and p2 give |A| = 1 at the measured GBW with the measured phase there. The -3 dB
bandwidth is read against the gain at 1 kHz.

The output noise density sums, in power, the 4kT/R current of every resistor (ladder elements,
gates, Rs, R_dump) through its transimpedance to the output, and the op-amp's input noise

    en^2(f) = en_white^2 (1 + f_corner / f)

through the noise gain, which rises with frequency as C_sum and Cf take over from the resistors.
It is integrated from 1 kHz to 20 MHz, as the noise bench does. The model's noise is an estimate
from .noise, because the op-amp's input density comes from a .noise analysis of its deck.

## 3. Parameters

The model reads one file of `name = value` lines (`model_params.txt` in the bench's run folder).
A file that is missing, has a garbled line or lacks a parameter stops the model. The parameters
and their sources are listed below.

| parameter | meaning | source |
|---|---|---|
| r_NAME_lo, _dn, (none), _up, _hi | resistance of each core element at the five levels | core deck, .dc: every node held by its own source, one node raised by 5 mV, current at its neighbour |
| csum_w255_pf, csum_w0_pf | summing-node capacitance of the core at weight 255 and 0 | core deck, .ac at 1 MHz with the inner nodes released |
| cf_pf | Cf across the feedback leg | core deck, .ac |
| opamp_a0 | DC gain, unloaded | op-amp deck, .ac at 1 Hz with the loop closed at DC by inductors |
| opamp_ro_ohm | differential output resistance | op-amp deck, gain with 10 kOhm across the outputs |
| opamp_vos_mv | input offset | op-amp deck, .op with the loop closed |
| opamp_a_net_db, opamp_gbw_hz, opamp_phase_gbw_deg | loop gain with each side's feedback leg, Cf and a replica of its summing node at weight 255 as load | op-amp deck, .ac |
| opamp_cin_pf | input capacitance of one side, the other driven opposite | op-amp deck, .ac at 1 MHz |
| en_white_nv, en_corner_hz | input noise density fitted as white plus 1/f | op-amp deck, .noise 1 kHz to 20 MHz |
| rs_ohm, r_dump_ohm, cl_pf, cl_side_pf | source resistance, dump wire, load | the benches' common include |
| vdd, temp_c | supply and temperature | the corner |

The core deck reads every element from both ends and takes the mean. An element whose two
readings differ by more than 1% stops the bench. The model leaves out the layout's wire
resistance, which the wires bench judges separately.

## 4. Agreement with the transistors

The bench takes about 30 s of one core at each corner: 4 to 7 s for the two block decks and the
model, and 22 to 25 s for the transistor sweep. The table below gives the model bench of the
clean-clone CI run of e8edcd9 (`signoff run signoff/multiplier.toml`, extracted core). The model's and the
transistors' code errors each come from their own worst point, and the gap is the largest
difference at any one point.

| corner | code error, model (% FS) | code error, transistors (% FS) | gap (% FS) | at w, vin | model_agreement limit |
|---|---|---|---|---|---|
| tt | 0.158 | 0.160 | 0.0024 | +255, +1 V | 0.2 |
| ss_hot | 0.116 | 0.110 | 0.0096 | -255, +1 V | 0.2 |
| ss_cold | 0.116 | 0.122 | 0.0067 | +255, +1 V | 0.2 |
| ff_cold | 0.202 | 0.203 | 0.0008 | +251, -1 V | 0.2 |

The model's DNL at the MSB carry follows the transistors' where it is large. At ss_hot the model
gives -0.515 LSB, against -0.507 LSB from the code sweep of the whole CI run, and at the crossing
ss_bcs_hot it gives -0.807 LSB against -0.797 LSB (section 7).

## 5. Noise and bandwidth estimates

The model's noise and bandwidth at weight +255 are compared below with the noise and ac benches
(transistors, extracted core), all from the same CI run. Both noise columns are estimates from
.noise.

| corner | noise, model (uVrms) | noise, bench (uVrms) | bandwidth, model (MHz) | bandwidth, bench (MHz) |
|---|---|---|---|---|
| tt | 113.7 | 115.3 | 34.5 | 32.8 |
| ss_hot | 131.5 | 133.2 | 27.1 | 26.2 |
| ss_cold | 98.5 | 99.7 | 31.4 | 29.0 |
| ff_cold | 92.6 | 94.0 | 45.5 | 42.0 |

The model reads 1 to 2% low on noise and 3 to 8% high on bandwidth. The bandwidth gap has not
been traced to one element, so the ac bench remains the figure for the bandwidth row.

The block values behind these figures at each corner are listed below.

| corner | leg (rppd + gate, Ohm) | leg gate Ron (Ohm) | sign gate Ron (Ohm) | op-amp A0 (dB) | Ro (kOhm) | GBW (MHz) | C_sum + C_in (pF) | en (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 4000.6 | 39.6 | 25.8 | 92.7 | 42.9 | 131.1 | 4.79 | 5.33 |
| ss_hot | 4471.7 | 71.7 | 46.1 | 90.6 | 46.0 | 101.4 | 4.65 | 6.37 |
| ss_cold | 4359.0 | 44.6 | 33.5 | 96.3 | 42.3 | 150.7 | 4.71 | 4.40 |
| ff_cold | 3559.1 | 22.4 | 15.0 | 94.6 | 38.7 | 175.8 | 4.93 | 4.23 |

The leg gate's Ron here is the core deck's, one gate alone at VCM. The `ron` bench, which takes it
in the whole circuit, reads 39.0 Ohm at tt and 70.0 Ohm at ss_hot (row ron_leg_budget).

## 6. Model row and planted fault

The model holds one row of the project's own, model_msb_dnl: its DNL at the MSB carry must be
-0.5 LSB or better at tt. The nominal figure is -0.002 LSB. The planted fault
`tests/faults/layout_msb_leg_uncorrected.patch` draws both MSB legs without their gate's Ron taken
off, so each is about 1% long. LVS still matches, the transistors' code error rises only to
0.44% FS, inside its row, and the agreement stays at 0.0024% FS, because the model and the sweep
see the same netlist. The model's
MSB step falls to -1.236 LSB at tt, and the row fails. This was run on a copy of the project with
the patch applied and the core drawn and extracted again (`make -B pex`), with the bench model at
tt, and again through signoff's faults check.

## 7. Records

The records are made outside CI by `make model-records`, which runs the benches of
`benches/model/records.toml` and then `scripts/model_records.py`. Each mismatch sample at tt runs
the two block decks alone, about 9 s each, and the model then computes all 511 weights at +-1 V.
The whole target took 4.2 minutes of one core on e8edcd9, whose records are given here.
The block decks draw their own mismatch, so sample n of the model is not sample n of the code
sweep, but the two sets are drawn from the same distributions. The results over the 30 samples
are given below (model, sigma with n - 1).

| figure | mean | sigma | worst |
|---|---|---|---|
| code error (% FS) | 0.356 | 0.175 | 0.858 |
| gain error (%) | -0.167 | 0.108 | -0.365 |
| smallest DNL (LSB) | -0.146 | 0.090 | -0.381 |
| DNL at the MSB carry (LSB) | -0.063 | 0.151 | -0.381 |
| op-amp offset (mV) | 0.248 | 0.620 | 2.019 |

The code error over mismatch is not a row, since the specification holds it at the corners. Its
largest values come from the op-amp offset times the noise gain, which is 2.6 at full weight (2 mV
gives 0.53% FS there), together with the gain error. Every sample keeps its smallest DNL above -0.5 LSB.

At the four corner crossings of the specification's ranges (Corner crossings of the weight
multiplier, section 1) the bench runs whole, block decks and transistor sweep. The results are
listed below.

| crossing | code error, model (% FS) | at w, vin | code error, transistors (% FS) | gap (% FS) | gain error, model (%) | smallest DNL, model (LSB) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 0.196 | -255, -1 V | 0.194 | 0.0048 | -0.194 | -0.021 |
| ff_hot_lv | 0.158 | -229, -1 V | 0.162 | 0.0056 | -0.110 | -0.330 |
| ss_bcs_hot | 0.177 | -127, +1 V | 0.170 | 0.0120 | +0.027 | -0.807 |
| ff_wcs_cold | 0.167 | -255, -1 V | 0.167 | 0.0005 | -0.167 | -0.025 |

The model's code-error curve at each crossing is written to `build/model_records/crossings_curve.csv`
(one column a crossing). The op-amp deck runs at a relative tolerance of 1e-5, because at 1e-6 its
operating point failed at ss_cold_hv. The nominal offset there is -0.011 mV instead of zero.
