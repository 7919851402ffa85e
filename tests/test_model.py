# ==================================================================================================
# test_model.py  tests of the model and its bench
# ==================================================================================================
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, ROOT)
import model  # noqa: E402
import model_bench  # noqa: E402
import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.multiplier import BITS, LEVELS  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
R = 2000.0
RON = 40.0
WEIGHTS = range(-255, 256)


# --------------------------------------------------------------------------------------------------
# Parameter sets
# --------------------------------------------------------------------------------------------------
def ideal(gain=1e9, vos_mv=0.0, long_msb=0.0):
    """Ideal elements: each leg, the termination and the feedback exactly 2R with its gate, the
    arms exactly R with the sign gate in the first, nearly no source or dump resistance. Both MSB
    legs are long_msb (relative) longer."""
    r = {}
    for gate in "abcd":
        r[f"sel_{gate}"] = 1e-3
    for side in "pn":
        for k in BITS:
            r[f"arm_{side}{k}"] = R - 1e-3 if k == 7 else R
            r[f"leg_{side}{k}"] = 2 * R * (1 + (long_msb if k == 7 else 0)) - RON
            r[f"tg_{side}{k}_sum"] = r[f"tg_{side}{k}_dump"] = RON
        r[f"term_{side}"] = r[f"fb_{side}"] = 2 * R - RON
        r[f"tg_term_{side}"] = r[f"tg_fb_{side}"] = RON
    values = {f"r_{name}{suffix}": ohm for name, ohm in r.items() for suffix in LEVELS}
    values.update({"rs_ohm": 1e-6, "r_dump_ohm": 1e-6, "opamp_a0": gain, "opamp_ro_ohm": 1.0,
                   "opamp_vos_mv": vos_mv})
    return values


def dynamic(temp_c=27.0, en_white_nv=0.0, en_corner_hz=0.0):
    """The ideal set with an op-amp far faster than the feedback pole, 1 pF of Cf and no C_sum."""
    values = ideal()
    values.update({"csum_w255_pf": 1e-6, "opamp_cin_pf": 0.0, "cf_pf": 1.0, "cl_pf": 2.0,
                   "cl_side_pf": 0.2, "opamp_a_net_db": 200.0, "opamp_gbw_hz": 1e15,
                   "opamp_phase_gbw_deg": -90.5, "en_white_nv": en_white_nv,
                   "en_corner_hz": en_corner_hz, "temp_c": temp_c})
    return values


def ideal_curve(gain=1.0):
    return [(w, v, gain * w / 256 * v) for v in (-1, 1) for w in WEIGHTS]


# --------------------------------------------------------------------------------------------------
# Ladder and summer
# --------------------------------------------------------------------------------------------------
def test_ideal_elements_give_exactly_w_over_256():
    multiplier = model.Multiplier(ideal())
    for w in (-255, -128, -127, -1, 0, 1, 85, 127, 128, 170, 255):
        for vin in (-1, 1):
            assert multiplier.output(w, vin) == pytest.approx(w / 256 * vin, abs=1e-8)


def test_a_long_msb_leg_moves_its_weights_by_the_ladder_formula():
    # np7 sees R to the source and 2R(1 + d) || 2R below it; the lower legs follow v(np7), the MSB
    # leg carries v(np7) / 2R(1 + d)
    d = 0.01
    below = 2 * R * (1 + d) * 2 * R / (2 * R * (1 + d) + 2 * R)
    scale = 2 * below / (R + below)
    multiplier = model.Multiplier(ideal(long_msb=d))
    for w in (-255, -128, -127, -1, 1, 127, 128, 255):
        m = abs(w)
        expected = math.copysign(1, w) * scale * ((m >> 7) * 128 / (1 + d) + (m & 127)) / 256
        assert multiplier.output(w, 1) == pytest.approx(expected, abs=1e-8)
    # the step at the MSB carry loses 128 d / (1 + d) LSB, less what the lower legs gain
    curve = model.Multiplier(ideal(long_msb=d)).curve()
    assert model.msb_dnl_lsb(curve) == pytest.approx(-1.26, abs=0.03)


def test_an_msb_leg_change_reaches_no_weight_when_it_is_undone():
    curve = model.Multiplier(ideal(long_msb=0.0)).curve()
    assert model.code_error_pct(curve) < 1e-6
    assert abs(model.msb_dnl_lsb(curve)) < 1e-5


def test_finite_gain_and_offset_follow_the_noise_gain():
    # w = 0: the summing node has only the op-amp input, noise gain 1
    # w = 128: MSB leg 2R into np7, which sees R || 2R: 8R/3, noise gain 1 + 2R / (8R/3) = 1.75
    gain = 1000.0
    multiplier = model.Multiplier(ideal(gain=gain, vos_mv=2.0))
    assert multiplier.output(0, 1) == pytest.approx(2e-3 * gain / (gain + 1), rel=1e-6)
    ng = 1.75
    expected = (0.5 + 2e-3 * ng) * gain / (gain + ng)
    assert multiplier.output(128, 1) == pytest.approx(expected, rel=1e-6)
    assert model.Multiplier(ideal()).resistance_to_vcm(128, "sump") == pytest.approx(8 * R / 3, rel=1e-6)
    assert model.Multiplier(ideal()).resistance_to_vcm(0, "sump") == math.inf


def test_gate_resistance_is_interpolated_between_levels():
    values = ideal()
    for suffix, ohm in zip(LEVELS, (30, 38, 40, 42, 140)):
        values[f"r_tg_p7_sum{suffix}"] = ohm
    ladder = model.Ladder(values)
    assert ladder.resistance("tg_p7_sum", 0.0125) == pytest.approx(41)
    assert ladder.resistance("tg_p7_sum", -0.0125) == pytest.approx(39)
    assert ladder.resistance("tg_p7_sum", 0.2625) == pytest.approx(91)


# --------------------------------------------------------------------------------------------------
# Parameter file
# --------------------------------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    path = str(tmp_path / "params.txt")
    model.write(path, ideal(), "ideal")
    assert model.read(path) == pytest.approx(ideal())


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_not_a_number.txt",
                                  "model_params_twice.txt", "model_params_empty.txt"])
def test_a_garbled_parameter_file_fails(name):
    with pytest.raises(model.ModelError):
        model.read(os.path.join(CASES, name))


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read(str(tmp_path / "none.txt"))


def test_a_missing_or_bad_parameter_fails():
    values = ideal()
    del values["r_leg_n3_up"]
    with pytest.raises(model.ModelError, match="r_leg_n3_up"):
        model.Multiplier(values)
    values = ideal()
    values["r_tg_fb_p"] = -1.0
    with pytest.raises(model.ModelError):
        model.Multiplier(values)
    values = ideal()
    del values["opamp_vos_mv"]
    with pytest.raises(model.ModelError):
        model.Multiplier(values)


# --------------------------------------------------------------------------------------------------
# Curve figures
# --------------------------------------------------------------------------------------------------
def test_code_error_and_gain_error_of_a_known_curve():
    curve = ideal_curve(gain=0.998)
    assert model.code_error_pct(curve) == pytest.approx(0.2 * 255 / 256)
    assert model.gain_error_pct(curve) == pytest.approx(-0.2)


def test_msb_dnl_picks_the_worse_carry_and_input_in_either_order():
    for carry, vin in ((128, 1), (-127, 1), (128, -1), (-127, -1)):
        points = {(w, v): w / 256 * v for v in (-1, 1) for w in WEIGHTS}
        for other in (128, -127):
            if other != carry:
                points[(other, vin)] -= 0.5 / 256 * vin
        points[(carry, vin)] -= 1.0 / 256 * vin
        curve = [(w, v, y) for (w, v), y in points.items()]
        assert model.msb_dnl_lsb(curve) == pytest.approx(-1.0, abs=0.01)


def test_agreement_picks_the_largest_gap_in_either_order():
    base = ideal_curve()
    for first, second in (((5, 1), (-7, -1)), ((-7, -1), (5, 1))):
        moved = [(w, v, y + (2e-3 if (w, v) == first else 1e-3 if (w, v) == second else 0)) for w, v, y in base]
        gap, at_w, at_vin = model.agreement_pct(moved, base)
        assert (gap, at_w, at_vin) == (pytest.approx(0.2), *first)
        assert model.agreement_pct(base, moved)[0] == pytest.approx(0.2)


def test_curves_with_other_points_fail():
    base = ideal_curve()
    with pytest.raises(model.ModelError):
        model.agreement_pct(base, base[:-1])
    with pytest.raises(model.ModelError):
        model.agreement_pct(base, base + base[:1])
    with pytest.raises(model.ModelError):
        model.msb_dnl_lsb(base[1:])


# --------------------------------------------------------------------------------------------------
# Bandwidth and noise
# --------------------------------------------------------------------------------------------------
def test_bandwidth_of_a_fast_opamp_is_the_feedback_pole():
    dynamics = model.Dynamics(dynamic())
    assert dynamics.bandwidth_hz() == pytest.approx(1 / (2 * math.pi * 2 * R * 1e-12), rel=0.01)


def test_opamp_noise_is_its_density_times_the_noise_gain():
    # at 0 K only the op-amp's input noise is left
    values = dynamic(temp_c=-273.15, en_white_nv=5.0, en_corner_hz=1e4)
    ng = 1 + 2 * R / model.Ladder(values).resistance_to_vcm(255, "sump")
    density = model.Dynamics(values).noise_density([1e3, 1e4, 1e5])
    expected = 5e-9 * ng * np.sqrt([11, 2, 1.1])
    assert density == pytest.approx(expected, rel=1e-3)


def test_resistor_noise_is_4ktr_through_the_noise_gain():
    # each side: Rf's own 4kTRf, and the ladder's 4kT Rth times (Rf/Rth)^2
    values = dynamic()
    rth = model.Ladder(values).resistance_to_vcm(255, "sump")
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(2 * 4 * kt * 2 * R * (1 + 2 * R / rth))
    assert model.Dynamics(values).noise_density([1e3])[0] == pytest.approx(expected, rel=1e-3)


def test_opamp_two_poles_meet_their_gbw_and_phase():
    p1, p2 = model.opamp_poles(1e4, 100e6, -120)
    gain = 1e4 / ((1 + 1j * 100e6 / p1) * (1 + 1j * 100e6 / p2))
    assert abs(gain) == pytest.approx(1, rel=1e-6)
    assert math.degrees(np.angle(gain)) == pytest.approx(-120, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.opamp_poles(1e4, 100e6, -60)


# --------------------------------------------------------------------------------------------------
# Bench parsers
# --------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("word, value", [("5", 5.0), ("10meg", 1e7), ("2p", 2e-12), ("1.5k", 1500.0),
                                         ("4u", 4e-6), ("1e-3", 1e-3), ("0.2pF", 0.2e-12), ("3M", 3e-3)])
def test_spice_number(word, value):
    assert model_bench.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["abc", "", "1..2", "k5"])
def test_spice_number_refuses_a_garbled_word(word):
    with pytest.raises(MeasureError):
        model_bench.spice_number(word)


def test_printed_reads_each_figure_once():
    with open(os.path.join(CASES, "model_ota.log")) as handle:
        log = handle.read()
    found = model_bench.printed(log, ["vod_mv", "a_open", "gbw_hz"])
    assert found == {"vod_mv": pytest.approx(-0.0123), "a_open": pytest.approx(43000.0),
                     "gbw_hz": pytest.approx(1.31e8)}


@pytest.mark.parametrize("log", ["a_open = 4.3e4\na_open = 4.4e4\n", "a_open = nan\n", "a_open = 4.3e4x\n",
                                 "gbw_hz = 1e8\n"])
def test_printed_refuses_a_garbled_log_or_a_missing_figure(log):
    with pytest.raises(MeasureError):
        model_bench.printed(log, ["a_open"])


def test_core_capacitances_at_vcm():
    with open(os.path.join(CASES, "model_core.log")) as handle:
        found = model_bench.core_capacitances(handle.read())
    assert found == {"csum_w255_pf": pytest.approx(3.88596), "csum_w0_pf": pytest.approx(0.848147),
                     "cf_pf": pytest.approx(1.00146)}


@pytest.mark.parametrize("case", ["model_core_bias_low.log", "model_core_no_bias.log"])
def test_core_capacitances_refuse_an_ac_away_from_vcm_or_no_bias(case):
    with open(os.path.join(CASES, case)) as handle:
        log = handle.read()
    with pytest.raises(MeasureError):
        model_bench.core_capacitances(log)


def test_bench_values_from_the_bench_include():
    assert model_bench.bench_values() == {"rs_ohm": 5, "r_dump_ohm": 1, "cl_pf": pytest.approx(2),
                                          "cl_side_pf": pytest.approx(0.2)}


def test_bench_values_refuse_an_include_without_the_source_resistance(tmp_path):
    path = tmp_path / "bench_io.inc"
    path.write_text("Rdump vcm_s dump 1\nCl outp outn 2p\nClp outp 0 0.2p\n")
    with pytest.raises(MeasureError, match="rs_ohm"):
        model_bench.bench_values(str(path))


def test_opamp_values_from_the_deck_figures():
    figures = {"vod_mv": 0.999, "a_open": 999.0, "a_loaded": 499.5, "a_net_db": 50.0, "gbw_hz": 1e8,
               "phase_gbw_deg": -120.0, "cin_pf": 0.9}
    values = model_bench.opamp_values(figures, 10e3)
    assert values["opamp_vos_mv"] == pytest.approx(1.0)
    assert values["opamp_ro_ohm"] == pytest.approx(10e3)
    figures["a_loaded"] = 1000.0
    with pytest.raises(MeasureError):
        model_bench.opamp_values(figures, 10e3)


def test_fit_noise_recovers_white_and_corner():
    freq = np.logspace(3, 7, 41)
    density = 5e-9 * np.sqrt(1 + 2e4 / freq)
    white, corner = model_bench.fit_noise(freq, density)
    assert (white, corner) == (pytest.approx(5.0, rel=1e-6), pytest.approx(2e4, rel=1e-6))
    with pytest.raises(MeasureError):
        model_bench.fit_noise(freq[:3], density[:3])
    with pytest.raises(MeasureError):
        model_bench.fit_noise(freq, 0 * density)
    with pytest.raises(MeasureError):
        model_bench.fit_noise(freq, density * freq)


def test_block_deck_sets_params_and_drops_the_cell_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../../cells/mul_ota.spice\n.param rload=10k rf=4k\nR1 a b {rf}\n.end\n")
    text = model_bench.block_deck(str(deck), "/h.spice", "/n.spice", {"rf": 3960.5})
    lines = text.split("\n")
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert ".param rload=10k rf=3960.5" in lines
    assert not any("cells/" in line for line in lines)
    with pytest.raises(MeasureError):
        model_bench.block_deck(str(deck), "/h.spice", "/n.spice", {"csum": 1e-12})


def test_the_core_deck_forces_the_model_nodes_in_order(tmp_path):
    core = os.path.join(model_bench.DECKS, "core.sp")
    assert model_bench.forced_order(core) == model_bench.FORCED
    with open(core) as handle:
        text = handle.read()
    swapped = tmp_path / "core.sp"
    swapped.write_text(text.replace("Bf_np7 ", "Bf_tmp ").replace("Bf_np6 ", "Bf_np7 ").replace("Bf_tmp ", "Bf_np6 "))
    with pytest.raises(MeasureError):
        model_bench.forced_order(str(swapped))


# --------------------------------------------------------------------------------------------------
# Core deck table
# --------------------------------------------------------------------------------------------------
def core_table(resistance, dv=model_bench.DV):
    """The core deck's table for a network of known resistances, every node held by its source:
    raising node k by dv sends G dv into the source of each neighbour."""
    forced = model_bench.FORCED
    states = {"A": model.elements(-255), "B": model.elements(0)}
    rows = []
    for lev in LEVELS.values():
        for state, base in model_bench.BASE.items():
            for k in [None] + list(range(len(forced))):
                v = {node: 0.0 for node in forced}
                if k is not None:
                    v[forced[k]] = dv
                current = {node: 1e-9 for node in forced}
                for name, a, b in states[state]:
                    g = 1 / resistance(name, lev)
                    current[a] += g * (v[b] - v[a])
                    current[b] += g * (v[a] - v[b])
                case = base if k is None else base + 1 + k
                rows.append([case, lev] + [current[node] for node in forced])
    data = np.array(rows)
    table = {"v(case)": data[:, 0], "v(lev)": data[:, 1]}
    table.update({f"i(vf_{node})": data[:, 2 + i] for i, node in enumerate(forced)})
    return table


def known_resistance(name, lev):
    return 1000 + 10 * len(name) + 7 * sum(map(ord, name)) % 50 + 100 * lev


def test_core_elements_recover_each_resistance_at_each_level():
    values = model_bench.core_elements(core_table(known_resistance))
    assert len(values) == len(model.element_names()) * len(LEVELS)
    for name in model.element_names():
        for suffix, lev in LEVELS.items():
            assert values[f"r_{name}{suffix}"] == pytest.approx(known_resistance(name, lev), rel=1e-9)


def test_core_elements_refuse_a_missing_row_or_a_one_way_element():
    table = core_table(known_resistance)
    short = {name: column[1:] for name, column in table.items()}
    with pytest.raises(MeasureError):
        model_bench.core_elements(short)
    skewed = {name: column.copy() for name, column in table.items()}
    row = np.nonzero((skewed["v(case)"] == 1 + model_bench.FORCED.index("np7")) & (skewed["v(lev)"] == 0))[0][0]
    skewed["i(vf_np6)"][row] *= 1.05
    with pytest.raises(MeasureError, match="arm_p6"):
        model_bench.core_elements(skewed)


# --------------------------------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------------------------------
def write_samples(folder, sets):
    for n, values in enumerate(sets, 1):
        run = folder / "spec" / "model_blocks" / f"tt_sample_{n}"
        run.mkdir(parents=True)
        model.write(str(run / "model_params.txt"), values, f"sample {n}")


def test_sample_records_of_known_ladders(tmp_path):
    # an ideal ladder and one whose MSB legs are 1 % long: the MSB step is 0 and about -1.26 LSB
    write_samples(tmp_path, [ideal(), ideal(long_msb=0.01)])
    stats, rows = model_records.sample_records(model_records.sample_folders(str(tmp_path), count=2))
    assert rows[0]["msb_dnl_lsb"] == pytest.approx(0, abs=1e-5)
    assert rows[1]["msb_dnl_lsb"] == pytest.approx(-1.26, abs=0.03)
    mean, sigma, low, high = stats["msb_dnl_lsb"]
    assert (mean, low, high) == (pytest.approx(rows[1]["msb_dnl_lsb"] / 2), rows[1]["msb_dnl_lsb"], rows[0]["msb_dnl_lsb"])
    assert sigma == pytest.approx(abs(rows[1]["msb_dnl_lsb"]) / math.sqrt(2))


def test_sample_records_fail_on_a_missing_sample_or_file(tmp_path):
    write_samples(tmp_path, [ideal(), ideal()])
    with pytest.raises(model.ModelError, match="tt_sample_3"):
        model_records.sample_folders(str(tmp_path), count=3)
    os.remove(tmp_path / "spec" / "model_blocks" / "tt_sample_2" / "model_params.txt")
    with pytest.raises(model.ModelError):
        model_records.sample_records(model_records.sample_folders(str(tmp_path), count=2))


def test_read_curve(tmp_path):
    path = tmp_path / "model_curve.csv"
    rows = [f"{w},{v},{w / 256 * v:.7f},{w / 256 * v + 1e-4:.7f}" for v in (-1, 1) for w in WEIGHTS]
    path.write_text("w,vin_V,model_V,transistor_V\n" + "\n".join(rows) + "\n")
    curve = model_records.read_curve(str(path))
    assert curve[0] == (-255, -1, pytest.approx(255 / 256), pytest.approx(255 / 256 + 1e-4))
    path.write_text("w,vin_V,model_V,transistor_V\n" + "\n".join(rows[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        model_records.read_curve(str(path))
    path.write_text("w,vin_V,model_V,transistor_V\n" + "\n".join(rows[:-1] + ["255,1,x,0.99"]) + "\n")
    with pytest.raises(model.ModelError):
        model_records.read_curve(str(path))
    path.write_text("w,vin_V,model_V\n" + "\n".join(row.rsplit(",", 1)[0] for row in rows) + "\n")
    with pytest.raises(model.ModelError):
        model_records.read_curve(str(path))
    with pytest.raises(model.ModelError):
        model_records.read_curve(str(tmp_path / "none.csv"))
