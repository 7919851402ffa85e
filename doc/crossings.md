# Corner crossings of the weight multiplier

The corners in CI pair slow silicon with low supply and high passives, and fast silicon with high
supply and low passives. The specification's ranges also allow the crossings below, which are run
once, outside CI, before the corners are closed. At each crossing the shortest bench of each block
runs, and the code sweep gives the nominal DNL. The configuration `crossings/crossings.toml` holds
the same blocks and benches as the CI configuration, with the crossings as its corners and no rows.
`make crossings` runs all of it.

Every figure here is from transistors with the drawn core extracted (capacitance only, its
parallel fingers merged, as in CI). The other blocks are their SPICE netlists. No figure is from
the model.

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
| code error, codes (% FS) | <= 0.5 | 0.194 (w = -255, -1 V) | 0.162 (w = -229, -1 V) | 0.170 (w = -127, -1 V) | 0.167 (w = -255, -1 V) |
| gain error, codes (%) | | -0.195 | -0.116 | +0.015 | -0.168 |
| driver faults in the sweep, codes | 0 | 0 | 0 | 0 | 0 |
| nominal DNL, codes (LSB) | | -0.019 (at -241) | -0.327 (at -128) | **-0.797** (at -128) | -0.025 (at -241) |
| settling 0 to +128, step (ns) | <= 100 | 26.6 | | | |
| glitch, step (mV) | | 5.7 | | | |
| start-up, worst order and weight (us) | <= 2 | 1.499 | | | |
| start-up at weight 0, vdd first (us) | <= 2 | 1.410 | | | |
| en3 without vdd_logic (V) | <= 0.3 | 1.7e-12 | | | |
| vdd current without vdd_logic (uA) | <= 2 | 0.003 | | | |
| -3 dB bandwidth at w = 255, ac (MHz) | >= 20 | | 37.1 | 36.3 | 29.7 |
| peaking, ac (dB) | | | 0.52 | 0.45 | 0.01 |
| DM phase margin, w = 0 / 255 (deg) | >= 45 | | 49.9 / 56.6 | 49.6 / 57.2 | 69.2 / 68.2 |
| CM phase margin, broken at the CMFB pair's gate, w = 0 / 255 (deg) | >= 45 | | 55.7 / 56.1 | 56.5 / 57.1 | 64.6 / 64.5 |
| wake, w = 255 / 0 (ns) | <= 300 | | 68.5 / 52.9 | | |
| output CM excursion at wake, w = 255 / 0 (V) | <= 0.7 | | 0.513 / 0.421 | | |
| active power (mW) | | | 6.27 | | |
| sleep current (uA) | <= 2 | | 0.115 | | |

The nominal DNL at the CI corners, from the same extracted core and the same code sweep (the CI
run `signoff run signoff/multiplier.toml`), is given for comparison.

| corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| nominal DNL (LSB) | -0.021 (at -241) | -0.507 (at 127) | -0.031 (at -128) | -0.025 (at -241) |

## 3. Misses

Slow MOS against low-R passives (ss_bcs_hot) makes the MSB-carry step of the ladder 0.80 LSB short
before any mismatch, against 0.51 LSB at ss_hot. The leg transmission gates' on-resistance is
highest with slow MOS at 85 C, while the low-R passives shorten every rppd, so the excess of each
corrected leg over 2R is larger than at ss_hot. The cause and the options for a fix are those of
the core's MSB-carry note (mul_core, systematic MSB-carry step at ss_hot). The DNL row is held at
typical only, so no locked row is missed, and the code error stays at 0.170% FS. The figure is not
mended here and stays listed as open. A DNL above -1 LSB keeps the transfer monotonic at the
crossing.

The differential phase margin at weight 0 is lowest at the hot crossings (49.6 deg at ss_bcs_hot,
49.9 deg at ff_hot_lv), against 56.5 deg at the worst CI corner, with 0.45 to 0.52 dB of peaking.
The CM margin is lowest there too (55.7 deg at ff_hot_lv).
It is above the 45 deg of its row. The extracted wiring capacitance is the kit's typical value
at every crossing, and only the kit's own capacitors follow the cap corner.

No block stopped working at a crossing. Every sweep point had its drivers on their rails and in
their state, including ss_cold_hv, where the level shifters see 1.08 V against 3.63 V.

## 4. Runs

Each table comes from these runs of e8edcd9 (extracted core, crossings as corners in the first
three); the last is the clean-clone CI run:

    signoff sim crossings/crossings.toml step func startup codes --corner ss_cold_hv --out build/cross/ss_cold_hv -j 2
    signoff sim crossings/crossings.toml stab ac wake func codes --corner ff_hot_lv --out build/cross/ff_hot_lv -j 2
    signoff sim crossings/crossings.toml codes ac stab --corner ss_bcs_hot,ff_wcs_cold --out build/cross/passives -j 2
    signoff run signoff/multiplier.toml

The first three are `make crossings`, which first builds the extracted core (`make pex`). Each run leaves spec/table.md and spec/values.csv in
its folder.
