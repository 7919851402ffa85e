# Corner crossings of the weight multiplier

The corners in CI pair slow silicon with low supply and high passives, and fast silicon with high
supply and low passives. The specification's ranges also allow the crossings below, which are run
once, outside CI, before the corners are closed. At each crossing the shortest bench of each block
runs, and the code sweep gives the nominal DNL. The configuration `crossings/crossings.toml` holds
the same blocks and benches as the CI configuration, with the crossings as its corners and no rows.
`make crossings` runs all of it in under 4 minutes on 2 cores.

Every figure here is from the schematic. All blocks are on transistors, and the core is its
hand-written netlist (the CI configuration simulates the core extracted). No figure is from the
model.

## 1. Crossings

The four crossings are set as follows. vdd_logic at the passive crossings follows vdd as at the CI
corners (1.08 V with 2.97 V, 1.32 V with 3.63 V).

| crossing | MOS | vdd | vdd_logic | temperature | res, cap, hbt | benches |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss | 3.63 V | 1.08 V | -40 C | wcs | step, func, startup, codes |
| ff_hot_lv | ff | 2.97 V | 1.08 V | 85 C | bcs | stab, ac, wake, func, codes |
| ss_bcs_hot | ss | 2.97 V | 1.08 V | 85 C | bcs | codes, ac, stab |
| ff_wcs_cold | ff | 3.63 V | 1.32 V | -40 C | wcs | codes, ac, stab |

ss_cold_hv gives the level shifters their worst ratio of supplies. The fast cold corner for
stability (ff, -40 C, 3.63 V) is the CI corner ff_cold and is not repeated here.

## 2. Results

The figures at each crossing are listed below against the limit of the row that holds them at the
CI corners. The crossings are not rows, so no limit is judged here. Every row's figure is met.

| figure | limit | ss_cold_hv | ff_hot_lv | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|
| product error, func (% FS) | <= 1 | 0.194 | 0.147 | | |
| code error, codes (% FS) | <= 0.5 | 0.194 (w = -255, -1 V) | 0.162 (w = -229, +1 V) | 0.170 (w = -127, -1 V) | 0.167 (w = -255, -1 V) |
| gain error, codes (%) | | -0.195 | -0.116 | +0.015 | -0.168 |
| driver faults in the sweep, codes | 0 | 0 | 0 | 0 | 0 |
| nominal DNL, codes (LSB) | | -0.019 (at -241) | -0.327 (at -128) | **-0.797** (at -128) | -0.025 (at -241) |
| settling 0 to +128, step (ns) | <= 100 | 20.4 | | | |
| glitch, step (mV) | | 2.5 | | | |
| start-up, worst order and weight (us) | <= 2 | 1.499 | | | |
| start-up at weight 0, vdd first (us) | <= 2 | 1.410 | | | |
| en3 without vdd_logic (V) | <= 0.3 | 1.7e-12 | | | |
| vdd current without vdd_logic (uA) | <= 2 | 0.003 | | | |
| -3 dB bandwidth at w = 255, ac (MHz) | >= 20 | | 37.6 | 36.8 | 29.2 |
| peaking, ac (dB) | | | 0.19 | 0.13 | 0.00 |
| DM phase margin, w = 0 / 255 (deg) | >= 45 | | 52.6 / 60.3 | 52.4 / 61.2 | 72.0 / 72.1 |
| CM phase margin (deg) | >= 45 | | 65.3 | 66.2 | 72.4 |
| wake, w = 255 / 0 (ns) | <= 300 | | 65.6 / 37.7 | | |
| output CM excursion at wake, w = 255 / 0 (V) | | | 0.510 / 0.470 | | |
| active power (mW) | | | 6.27 | | |
| sleep current (uA) | <= 2 | | 0.115 | | |

The nominal DNL at the CI corners, from the same core and the same code sweep, is given for
comparison.

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| nominal DNL (LSB) | -0.021 (at -241) | -0.507 (at -128) | -0.031 (at -128) | -0.025 (at -241) |

## 3. Misses

Slow MOS against low-R passives (ss_bcs_hot) makes the MSB-carry step of the ladder 0.80 LSB short
before any mismatch, against 0.51 LSB at ss_hot. The leg transmission gates' on-resistance is
highest with slow MOS at 85 C, while the low-R passives shorten every rppd, so the excess of each
corrected leg over 2R is larger than at ss_hot. The cause and the options for a fix are those of
the core's MSB-carry note (mul_core, systematic MSB-carry step at ss_hot). The DNL row is held at
typical only, so no locked row is missed, and the code error stays at 0.170% FS. The figure is not
mended here and stays listed as open. A DNL above -1 LSB keeps the transfer monotonic at the
crossing.

No block stopped working at a crossing. Every sweep point had its drivers on their rails and in
their state, including ss_cold_hv, where the level shifters see 1.08 V against 3.63 V.

## 4. Runs

Each table comes from these runs of one version of the project (schematic, crossings as corners):

    signoff sim crossings/crossings.toml step func startup codes --corner ss_cold_hv --out build/cross/ss_cold_hv -j 2
    signoff sim crossings/crossings.toml stab ac wake func codes --corner ff_hot_lv --out build/cross/ff_hot_lv -j 2
    signoff sim crossings/crossings.toml codes ac stab --corner ss_bcs_hot,ff_wcs_cold --out build/cross/passives -j 2
    signoff sim signoff/multiplier.toml codes --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --schematic --out build/cross/codes_ci -j 2

The first three are `make crossings`. Each run leaves spec/table.md and spec/values.csv in its
folder.
