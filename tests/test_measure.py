# ==================================================================================================
# test_measure.py  Known answers and bad inputs for scripts/measure.py
# ==================================================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# --- DNL and code error ----------------------------------------------------------------------

def ideal_transfer(vin):
    return np.arange(-255, 256) / 256 * vin


def test_dnl_of_a_perfect_transfer_is_zero():
    value, _ = measure.dnl(ideal_transfer(1.0))
    assert abs(value) < 1e-9


def test_dnl_finds_a_short_step_and_where_it_is():
    y = ideal_transfer(1.0)
    y[255 + 128:] -= 0.3 / 256          # the step 127 -> 128 is 0.3 LSB short
    value, at = measure.dnl(y)
    assert at == 127
    assert value == pytest.approx(-0.3, abs=0.01)


def test_dnl_of_a_falling_transfer_is_measured_in_its_own_slope():
    y = ideal_transfer(-1.0)
    y[255:] += 0.4 / 256                # at vin = -1 V the step -1 -> 0 is 0.4 LSB short
    value, at = measure.dnl(y)
    assert at == -1
    assert value == pytest.approx(-0.4, abs=0.01)


def test_dnl_picks_the_worse_step_in_either_order():
    for first, second in ((0.2, 0.35), (0.35, 0.2)):
        y = ideal_transfer(1.0)
        y[255 + 10:] -= first / 256
        y[255 + 200:] -= second / 256
        value, at = measure.dnl(y)
        assert value == pytest.approx(-max(first, second), abs=0.01)
        assert at == (9 if first > second else 199)


def test_dnl_refuses_a_short_transfer():
    with pytest.raises(measure.MeasureError):
        measure.dnl(np.zeros(300))


def test_weight_bits():
    assert measure.weight_bits(5) == (0, [0, 0, 0, 0, 0, 1, 0, 1])
    assert measure.weight_bits(-128) == (1, [1, 0, 0, 0, 0, 0, 0, 0])
    assert measure.weight_bits(0) == (0, [0] * 8)
    with pytest.raises(measure.MeasureError):
        measure.weight_bits(256)


def code_table(vdd=3.3, gain=1.0, spoil=None, interleaved=True, forced=None):
    """A code sweep as the deck writes it (each weight at vin = -1 V then +1 V), or in blocks
    (every weight at -1 V, then every weight at +1 V): outputs and driver lines. Each weight's
    forced point (vj = 0) comes last, with the values that `forced` gives every column (by
    default those of the weight's point at -1 V)."""
    if interleaved:
        w, vin = np.repeat(np.arange(-255, 256), 2), np.tile([-1.0, 1.0], 511)
    else:
        w, vin = np.tile(np.arange(-255, 256), 2), np.repeat([-1.0, 1.0], 511)
    y = w / 256 * vin * gain
    table = {"v-sweep": vin, "v(code)": w.astype(float), "v(vind)": vin, "v(outp)": 1.65 + y / 2, "v(outn)": 1.65 - y / 2}
    s = (w < 0).astype(float)
    m = np.abs(w)
    table["v(xtop.xsplit.sgn)"] = s * vdd
    table["v(xtop.xsplit.sgnb)"] = (1 - s) * vdd
    table["v(xtop.xsplit.en3)"] = np.full(1022, vdd)
    table["v(xtop.xsplit.en3b)"] = np.zeros(1022)
    for k in range(8):
        bit = ((m >> k) & 1).astype(float)
        table[f"v(xtop.xsplit.b{k})"] = bit * vdd
        table[f"v(xtop.xsplit.bb{k})"] = (1 - bit) * vdd
    # negative zero (code -0.5: s = 1, m = 0) at both inputs, as the deck sweeps it between -1 and 0
    for vin in (-1.0, 1.0):
        row = {"v-sweep": vin, "v(code)": -0.5, "v(vind)": vin, "v(outp)": 1.65, "v(outn)": 1.65,
               "v(xtop.xsplit.sgn)": vdd, "v(xtop.xsplit.sgnb)": 0.0, "v(xtop.xsplit.en3)": vdd, "v(xtop.xsplit.en3b)": 0.0}
        row |= {f"v(xtop.xsplit.b{k})": 0.0 for k in range(8)} | {f"v(xtop.xsplit.bb{k})": vdd for k in range(8)}
        for name in table:
            table[name] = np.append(table[name], row[name])
    table["v(vj)"] = np.where(table["v(vind)"] < 0, 1.0, 2.0)
    first = table["v(vind)"] < 0
    extra = {name: (forced(name, values[first]) if forced else values[first]) for name, values in table.items()}
    extra["v(vj)"] = np.zeros(np.count_nonzero(first))
    for name in table:
        table[name] = np.append(table[name], extra[name])
    if spoil:
        spoil(table)
    return table


def test_codes_never_reads_a_forced_point():
    def wild(name, values):
        if name in ("v(code)", "v(vind)"):
            return values
        return values * 0.5 + 0.37                  # outputs off by volts, drivers half-way
    figures, _ = measure.codes(code_table(forced=wild), 3.3)
    assert figures == measure.codes(code_table(), 3.3)[0]
    assert figures["bad_points"] == 0
    assert figures["code_error_pct"] == pytest.approx(0, abs=1e-9)


def test_codes_refuses_a_sweep_without_its_forced_points():
    def spoil(table):
        keep = table["v(vj)"] > 0.5
        for name in table:
            table[name] = table[name][keep]
    with pytest.raises(measure.MeasureError):
        measure.codes(code_table(spoil=spoil), 3.3)


def test_codes_refuses_an_inner_step_that_is_not_whole():
    def spoil(table):
        table["v(vj)"][7] = 0.5
    with pytest.raises(measure.MeasureError):
        measure.codes(code_table(spoil=spoil), 3.3)


def test_codes_of_an_ideal_sweep():
    figures, _ = measure.codes(code_table(), 3.3)
    assert figures["bad_points"] == 0
    assert figures["code_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_min_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_err_pct"] == pytest.approx(0, abs=1e-9)


def test_codes_gain_error_is_signed_and_counts_in_full_scale():
    figures, _ = measure.codes(code_table(gain=0.99), 3.3)
    assert figures["gain_err_pct"] == pytest.approx(-1.0, abs=1e-6)
    # 1% of the largest output (255/256 V) is 0.996% of the 1 V full scale
    assert figures["code_error_pct"] == pytest.approx(255 / 256, abs=1e-6)
    assert abs(figures["code_error_at_w"]) == 255


def test_codes_counts_a_driver_in_the_wrong_state():
    def spoil(table):
        table["v(xtop.xsplit.b3)"][600] = 3.3 - table["v(xtop.xsplit.b3)"][600]
    figures, bad = measure.codes(code_table(spoil=spoil), 3.3)
    assert figures["bad_points"] == 1
    assert "code_error_pct" not in figures
    assert bad[0][2] == "b3"


def test_codes_counts_a_driver_off_its_rail():
    def spoil(table):
        table["v(xtop.xsplit.en3)"][5] = 3.3 * 0.85
    figures, _ = measure.codes(code_table(spoil=spoil), 3.3)
    assert figures["bad_points"] == 1


def test_codes_reads_the_sweep_in_either_order():
    def spoil(table):
        short = (table["v(code)"] >= 128) & (table["v(vind)"] > 0)
        table["v(outp)"] = np.where(short, table["v(outp)"] - 0.15 / 256, table["v(outp)"])
        table["v(outn)"] = np.where(short, table["v(outn)"] + 0.15 / 256, table["v(outn)"])
    first, _ = measure.codes(code_table(spoil=spoil), 3.3)
    second, _ = measure.codes(code_table(spoil=spoil, interleaved=False), 3.3)
    assert first == second
    assert first["dnl_min_at_w"] == 127
    assert first["dnl_min_lsb"] == pytest.approx(-0.3, abs=0.01)


def test_codes_refuses_a_sweep_with_a_point_missing():
    def spoil(table):
        table["v(code)"][10] = table["v(code)"][12]     # one weight twice, another not at all
    with pytest.raises(measure.MeasureError):
        measure.codes(code_table(spoil=spoil), 3.3)


def test_codes_refuses_a_sweep_that_is_not_whole_numbers():
    def spoil(table):
        table["v(vind)"][3] = 0.5
    with pytest.raises(measure.MeasureError):
        measure.codes(code_table(spoil=spoil), 3.3)


# --- settling and glitch ---------------------------------------------------------------------

def exponential_step(tau, t0=100e-9, final=0.5, end=500e-9):
    t = np.linspace(0, end, 20001)
    y = np.where(t < t0, 0.0, final * (1 - np.exp(-(t - t0) / tau)))
    return t, y


def test_settle_time_of_an_exponential():
    t, y = exponential_step(10e-9)
    # to 5 mV of 0.5 V: tau * ln(100)
    assert measure.settle_time(t, y, 100e-9, 0.5, 0.005) == pytest.approx(10e-9 * math.log(100), rel=0.01)


def test_settle_time_grows_with_the_time_constant():
    t, slow = exponential_step(20e-9)
    t, fast = exponential_step(10e-9)
    assert measure.settle_time(t, slow, 100e-9, 0.5, 0.005) == pytest.approx(
        2 * measure.settle_time(t, fast, 100e-9, 0.5, 0.005), rel=0.01)


def test_settle_time_of_a_falling_step():
    t, y = exponential_step(10e-9, final=-0.5)
    assert measure.settle_time(t, y, 100e-9, -0.5, 0.005) == pytest.approx(10e-9 * math.log(100), rel=0.01)


def test_settle_time_of_a_signal_that_never_arrives_fails():
    t, y = exponential_step(10e-9, final=0.4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, y, 100e-9, 0.5, 0.005)


def test_glitch_sees_the_excursion_against_the_step():
    t, y = exponential_step(10e-9, t0=103e-9)
    y = y - 0.02 * ((t > 100e-9) & (t < 103e-9))    # a 20 mV dip against the step, ahead of it
    assert measure.glitch(t, y, 100e-9, 0.0, 0.5) == pytest.approx(0.02, abs=1e-6)
    t, y = exponential_step(10e-9)
    y = y + 0.03 * ((t > 300e-9) & (t < 303e-9))    # a 30 mV overshoot past the final value
    assert measure.glitch(t, y, 100e-9, 0.0, 0.5) == pytest.approx(0.03, abs=1e-3)
    t, y = exponential_step(10e-9)
    assert measure.glitch(t, y, 100e-9, 0.0, 0.5) == pytest.approx(0.0, abs=1e-9)


def test_side_settle_refuses_outputs_stuck_together_away_from_vcm():
    t = np.linspace(0, 3e-6, 3001)
    stuck = np.zeros_like(t)            # both outputs at 0 V: difference 0, as the weight-0 target
    with pytest.raises(measure.MeasureError):
        measure.side_settle(t, stuck, stuck, 1.65, 0.0, 0.0, 0.01)


def test_side_settle_takes_the_slower_side():
    t = np.linspace(0, 1e-6, 10001)
    for tau_p, tau_n in ((10e-9, 30e-9), (30e-9, 10e-9)):
        outp = 1.65 + 0.25 * (1 - np.exp(-t / tau_p))
        outn = 1.65 - 0.25 * (1 - np.exp(-t / tau_n))
        seconds = measure.side_settle(t, outp, outn, 1.65, 0.5, 0.0, 0.01)
        assert seconds == pytest.approx(30e-9 * math.log(25), rel=0.02)


# --- wake ----------------------------------------------------------------------------------------

def wake_outputs(w, bump, t_bump=40e-9, vcm=1.485):
    """Outputs of a wake at weight w: asleep at vcm until 1 us, then the difference settles to
    w/256 V (tau 10 ns) while both outputs move together by `bump` V at 1 us + t_bump and return."""
    t = np.linspace(0, 1.6e-6, 16001)
    after = np.clip(t - 1e-6, 0, None)
    diff = w / 256 * (1 - np.exp(-after / 10e-9))
    common = bump * (after / t_bump) * np.exp(1 - after / t_bump)      # peak `bump` at 1 us + t_bump
    return t, vcm + common + diff / 2, vcm + common - diff / 2, np.full_like(t, vcm)


def test_cm_excursion_of_a_known_bump_at_full_weight():
    t, outp, outn, vcm = wake_outputs(255, 0.85)
    assert measure.cm_excursion(t, outp, outn, vcm, 1e-6) == pytest.approx(0.85, rel=0.01)


def test_cm_excursion_takes_the_magnitude_of_a_dip():
    t, outp, outn, vcm = wake_outputs(0, -0.3)
    assert measure.cm_excursion(t, outp, outn, vcm, 1e-6) == pytest.approx(0.3, rel=0.01)


def test_cm_excursion_follows_vcm_and_ignores_sleep():
    t, outp, outn, vcm = wake_outputs(255, 0.0)
    drift = 0.2 * t / t[-1]                     # VCM drifting with its supply: no excursion
    spike = 0.5 * (t < 0.5e-6)                  # outputs away from VCM before the enable edge
    value = measure.cm_excursion(t, outp + drift + spike, outn + drift + spike, vcm + drift, 1e-6)
    assert value == pytest.approx(0.0, abs=1e-9)


def test_command_wake_prints_the_worse_excursion_in_either_order(tmp_path):
    for bump_255, bump_0 in ((0.9, 0.4), (0.4, 0.9)):
        for w, bump in ((255, bump_255), (0, bump_0)):
            t, outp, outn, vcm = wake_outputs(w, bump)
            write_table(tmp_path / f"wake_{w}.dat", ["time", "v(outp)", "v(outn)", "v(vcm)"], [t, outp, outn, vcm])
        done = subprocess.run([sys.executable, SCRIPT, "wake", str(tmp_path)], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}
        assert figures["vcm_excursion_v_w255"] == pytest.approx(bump_255, rel=0.01)
        assert figures["vcm_excursion_v_w0"] == pytest.approx(bump_0, rel=0.01)
        assert figures["vcm_excursion_v"] == pytest.approx(0.9, rel=0.01)


def test_command_wake_fails_without_a_weight_or_on_a_garbled_table(tmp_path):
    t, outp, outn, vcm = wake_outputs(255, 0.5)
    write_table(tmp_path / "wake_255.dat", ["time", "v(outp)", "v(outn)", "v(vcm)"], [t, outp, outn, vcm])
    done = subprocess.run([sys.executable, SCRIPT, "wake", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "vcm_excursion_v" not in done.stdout
    with open(os.path.join(CASES, "garbled_step.dat")) as source:
        (tmp_path / "wake_0.dat").write_text(source.read())
    done = subprocess.run([sys.executable, SCRIPT, "wake", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "vcm_excursion_v" not in done.stdout


def test_command_wake_fails_without_a_vcm_column(tmp_path):
    for w in (255, 0):
        t, outp, outn, _ = wake_outputs(w, 0.5)
        write_table(tmp_path / f"wake_{w}.dat", ["time", "v(outp)", "v(outn)"], [t, outp, outn])
    done = subprocess.run([sys.executable, SCRIPT, "wake", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "vcm_excursion_v" not in done.stdout


# --- THD ----------------------------------------------------------------------------------------

def test_thd_of_a_known_second_harmonic():
    t = np.linspace(0, 1e-6, 20001)
    y = np.sin(2 * np.pi * 5e6 * t) + 0.01 * np.sin(2 * np.pi * 10e6 * t)
    value, amplitude = measure.thd(t, y, 5e6, 4)
    assert value == pytest.approx(-40.0, abs=0.1)
    assert amplitude == pytest.approx(1.0, rel=1e-3)


def test_thd_adds_harmonics_in_power():
    t = np.linspace(0, 1e-6, 20001)
    y = np.sin(2 * np.pi * 5e6 * t) + 0.01 * np.sin(2 * np.pi * 15e6 * t) + 0.01 * np.cos(2 * np.pi * 25e6 * t)
    value, _ = measure.thd(t, y, 5e6, 4)
    assert value == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.1)


def test_thd_ignores_a_harmonic_above_the_fifth():
    t = np.linspace(0, 1e-6, 20001)
    y = np.sin(2 * np.pi * 5e6 * t) + 0.1 * np.sin(2 * np.pi * 30e6 * t) + 0.001 * np.sin(2 * np.pi * 10e6 * t)
    value, _ = measure.thd(t, y, 5e6, 4)
    assert value == pytest.approx(-60.0, abs=0.2)


def test_thd_refuses_a_short_record():
    t = np.linspace(0, 0.5e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.thd(t, np.sin(2 * np.pi * 5e6 * t), 5e6, 4)


# --- reading, and the command ----------------------------------------------------------------

def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.dat"))


def test_read_table_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "garbled_step.dat"))


def test_read_table_ragged_file_fails(tmp_path):
    path = tmp_path / "ragged.dat"
    path.write_text("time v(outp) v(outn)\n0 1 2\n1e-9 1 2\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_command_step_prints_figures(tmp_path):
    t, y = exponential_step(10e-9)
    write_table(tmp_path / "step.dat", ["time", "v(outp)", "v(outn)"], [t, 1.65 + y / 2, 1.65 - y / 2])
    done = subprocess.run([sys.executable, SCRIPT, "step", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["settle_ns"]) == pytest.approx(10 * math.log(100), rel=0.02)


def test_command_fails_on_a_garbled_table(tmp_path):
    with open(os.path.join(CASES, "garbled_step.dat")) as source:
        (tmp_path / "step.dat").write_text(source.read())
    done = subprocess.run([sys.executable, SCRIPT, "step", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "settle_ns" not in done.stdout


def test_command_fails_without_a_table(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "codes", str(tmp_path)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_VDD": "3.3"})
    assert done.returncode == 1


def test_command_codes_fails_on_a_bad_point(tmp_path):
    def spoil(table):
        table["v(xtop.xsplit.bb0)"][17] = 1.6
    table = code_table(spoil=spoil)
    write_table(tmp_path / "codes.dat", list(table), list(table.values()))
    done = subprocess.run([sys.executable, SCRIPT, "codes", str(tmp_path)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_VDD": "3.3"})
    assert done.returncode == 1
    assert "bad_points = 1" in done.stdout
    assert "code_error_pct" not in done.stdout


def test_worst_points_of_a_curve_in_either_order(tmp_path):
    for big, small in ((0.31, -0.12), (-0.31, 0.12)):
        lines = ["w,vin_V,out_V,ideal_V,error_pct_fs"]
        for vin in (-1, 1):
            for w in range(-255, 256):
                err = big if (w, vin) == (128, 1) else small if (w, vin) == (-7, -1) else 0.0
                lines.append(f"{w},{vin},0,0,{err}")
        path = tmp_path / "curve.csv"
        path.write_text("\n".join(lines) + "\n")
        rows = measure.worst_points(str(path), 2)
        assert rows[0] == (128, 1.0, big)
        assert rows[1] == (-7, -1.0, small)


def test_worst_points_refuses_a_garbled_curve(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("w,vin_V,out_V,ideal_V,error_pct_fs\n1,1,0,0,zero\n")
    with pytest.raises(measure.MeasureError):
        measure.worst_points(str(path))
    with pytest.raises(measure.MeasureError):
        measure.worst_points(str(tmp_path / "none.csv"))


def test_codes_checks_the_drivers_at_negative_zero():
    def spoil(table):
        at = np.nonzero(table["v(code)"] == -0.5)[0][0]
        table["v(xtop.xsplit.sgn)"][at] = 0.0            # sign selector not switched at negative zero
    figures, bad = measure.codes(code_table(spoil=spoil), 3.3)
    assert figures["bad_points"] == 1
    assert bad[0][2] == "negative zero"


def test_codes_refuses_a_sweep_without_negative_zero():
    def spoil(table):
        keep = table["v(code)"] != -0.5
        for name in table:
            table[name] = table[name][keep]
    with pytest.raises(measure.MeasureError):
        measure.codes(code_table(spoil=spoil), 3.3)


# --- response over weights -------------------------------------------------------------------

PHASE_GRID = np.arange(1, 41) * 1e6     # Hz, as the deck sweeps it
PHASE_INPUT = 0.99875 * np.exp(-1j * 1e-4)


def phase_columns(weights, delay, gain, feedthrough=1e-4, grid=PHASE_GRID):
    """A phase run in which each weight w != 0 has H = gain[w] exp(-j 2 pi f delay[w]) and w = 0
    leaks feedthrough x (f / 20 MHz) of the input."""
    columns = {name: [] for name in ("frequency", "w", "out_re", "out_im", "in_re", "in_im")}
    for weight in weights:
        if weight == 0:
            out = feedthrough * grid / 20e6 * PHASE_INPUT
        else:
            out = gain[weight] * np.exp(-2j * np.pi * grid * delay[weight]) * weight / 256 * PHASE_INPUT
        columns["frequency"].append(grid)
        columns["w"].append(np.full(len(grid), float(weight)))
        columns["out_re"].append(out.real)
        columns["out_im"].append(out.imag)
        columns["in_re"].append(np.full(len(grid), PHASE_INPUT.real))
        columns["in_im"].append(np.full(len(grid), PHASE_INPUT.imag))
    return {name: np.concatenate(parts) for name, parts in columns.items()}


def write_phase_run(folder, weights, table):
    write_table(os.path.join(folder, "phase.dat"), list(table), list(table.values()))
    with open(os.path.join(folder, "phase_weights.txt"), "w") as handle:
        handle.write(" ".join(str(weight) for weight in weights) + "\n")


PHASE_WEIGHTS = [0, 1, -1, 128, -255]
PHASE_DELAY = {1: 7e-9, -1: 7.5e-9, 128: 6e-9, -255: 8e-9}
PHASE_GAIN = {1: 0.95, -1: 0.96, 128: 0.99, -255: 0.90}


def test_phase_of_known_delays_and_gains():
    figures, rows = measure.phase(phase_columns(PHASE_WEIGHTS, PHASE_DELAY, PHASE_GAIN), PHASE_WEIGHTS)
    assert figures["phase_weights"] == 4
    assert figures["phase_5mhz_max_deg"] == pytest.approx(-360 * 5e6 * 6e-9, abs=1e-6)
    assert figures["phase_5mhz_max_at_w"] == 128
    assert figures["phase_5mhz_min_deg"] == pytest.approx(-360 * 5e6 * 8e-9, abs=1e-6)
    assert figures["phase_5mhz_min_at_w"] == -255
    assert figures["phase_spread_5mhz_deg"] == pytest.approx(3.6, abs=1e-6)
    assert figures["phase_spread_20mhz_deg"] == pytest.approx(14.4, abs=1e-6)
    assert figures["gain_spread_20mhz_pct"] == pytest.approx((0.99 - 0.90) / 0.99 * 100, abs=1e-6)
    assert (figures["gain_20mhz_max_at_w"], figures["gain_20mhz_min_at_w"]) == (128, -255)
    assert figures["delay_spread_5mhz_ns"] == pytest.approx(2.0, abs=1e-6)
    assert figures["delay_5mhz_max_ns"] == pytest.approx(8.0, abs=1e-6)
    assert figures["delay_5mhz_min_at_w"] == 128
    assert figures["feedthrough_w0_db"] == pytest.approx(-80.0, abs=1e-6)
    assert figures["feedthrough_w0_at_mhz"] == pytest.approx(20.0)
    assert figures["feedthrough_w0_20mhz_db"] == pytest.approx(-80.0, abs=1e-6)
    assert [row[0] for row in rows] == [-255, -1, 1, 128]
    assert rows[-1][2] == pytest.approx(-10.8, abs=1e-6)


def test_phase_sign_difference_is_plus_one_less_minus_one():
    figures, _ = measure.phase(phase_columns(PHASE_WEIGHTS, PHASE_DELAY, PHASE_GAIN), PHASE_WEIGHTS)
    assert figures["phase_sign_w1_5mhz_deg"] == pytest.approx(360 * 5e6 * 0.5e-9, abs=1e-6)
    swapped = PHASE_DELAY | {1: 7.5e-9, -1: 7e-9}
    figures, _ = measure.phase(phase_columns(PHASE_WEIGHTS, swapped, PHASE_GAIN), PHASE_WEIGHTS)
    assert figures["phase_sign_w1_5mhz_deg"] == pytest.approx(-0.9, abs=1e-6)
    assert figures["phase_sign_5mhz_deg"] == pytest.approx(0.9, abs=1e-6)


def test_phase_picks_its_extremes_in_either_order():
    for first, second in ((6e-9, 9e-9), (9e-9, 6e-9)):
        delay = {1: 7e-9, -1: 7e-9, 128: first, -255: second}
        gain = {1: 0.95, -1: 0.95, 128: 0.9 if first > second else 0.98, -255: 0.98 if first > second else 0.9}
        for order in (PHASE_WEIGHTS, PHASE_WEIGHTS[::-1]):
            figures, _ = measure.phase(phase_columns(order, delay, gain), order)
            late, early = (128, -255) if first > second else (-255, 128)
            assert figures["phase_5mhz_min_at_w"] == late
            assert figures["phase_5mhz_max_at_w"] == early
            assert figures["delay_5mhz_max_at_w"] == late
            assert figures["gain_20mhz_min_at_w"] == late
            assert figures["phase_spread_5mhz_deg"] == pytest.approx(5.4, abs=1e-6)


def test_phase_takes_the_worst_feedthrough_in_the_band():
    table = phase_columns(PHASE_WEIGHTS, PHASE_DELAY, PHASE_GAIN)
    rows = (table["w"] == 0) & (np.abs(table["frequency"] - 8e6) < 1)
    table["out_re"][rows] *= 100                       # a peak at 8 MHz, 40 dB above the 20 MHz level there
    figures, _ = measure.phase(table, PHASE_WEIGHTS)
    assert figures["feedthrough_w0_at_mhz"] == pytest.approx(8.0)
    assert figures["feedthrough_w0_db"] > -50
    assert figures["feedthrough_w0_20mhz_db"] == pytest.approx(-80.0, abs=1e-6)


def test_phase_refuses_a_weight_that_was_not_set():
    for factor in (2.0, -1.0):                         # twice the weight, or the wrong sign
        table = phase_columns(PHASE_WEIGHTS, PHASE_DELAY, PHASE_GAIN)
        rows = table["w"] == -1
        table["out_re"][rows] *= factor
        table["out_im"][rows] *= factor
        with pytest.raises(measure.MeasureError, match="w = -1"):
            measure.phase(table, PHASE_WEIGHTS)


def test_phase_refuses_a_table_that_differs_from_the_list():
    table = phase_columns(PHASE_WEIGHTS, PHASE_DELAY, PHASE_GAIN)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.phase(table, PHASE_WEIGHTS + [64])
    with pytest.raises(measure.MeasureError, match="not listed"):
        measure.phase(table, PHASE_WEIGHTS[:-1])


def test_phase_refuses_a_weight_run_twice_or_cut_short():
    table = phase_columns(PHASE_WEIGHTS + [128], PHASE_DELAY, PHASE_GAIN)
    with pytest.raises(measure.MeasureError, match="w = 128"):
        measure.phase(table, PHASE_WEIGHTS)
    table = phase_columns(PHASE_WEIGHTS, PHASE_DELAY, PHASE_GAIN)
    keep = ~((table["w"] == 1) & (table["frequency"] > 30e6))
    with pytest.raises(measure.MeasureError, match="w = 1"):
        measure.phase({name: values[keep] for name, values in table.items()}, PHASE_WEIGHTS)


def test_phase_refuses_a_grid_without_5_mhz():
    grid = np.arange(1, 41) * 1e6 + 0.5e6
    table = phase_columns(PHASE_WEIGHTS, PHASE_DELAY, PHASE_GAIN, grid=grid)
    with pytest.raises(measure.MeasureError, match="MHz"):
        measure.phase(table, PHASE_WEIGHTS)


def test_read_weights_refuses_bad_lists(tmp_path):
    path = tmp_path / "phase_weights.txt"
    for text in ("", "0 1 1 -1", "1 -1 2", "0 1 x", "0 1 300", "0 1.5 2"):
        path.write_text(text + "\n")
        with pytest.raises(measure.MeasureError):
            measure.read_weights(str(path))
    path.write_text('"0 1 -1 255"\n')
    assert measure.read_weights(str(path)) == [0, 1, -1, 255]


def test_command_phase_prints_figures_and_writes_the_curve(tmp_path):
    write_phase_run(str(tmp_path), PHASE_WEIGHTS, phase_columns(PHASE_WEIGHTS, PHASE_DELAY, PHASE_GAIN))
    done = subprocess.run([sys.executable, SCRIPT, "phase", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["phase_spread_5mhz_deg"]) == pytest.approx(3.6, abs=1e-4)
    assert float(printed["phase_5mhz_min_at_w"]) == -255
    with open(tmp_path / "phase_curve.csv") as handle:
        lines = handle.read().strip().split("\n")
    assert lines[0] == measure.PHASE_CURVE_HEADER
    assert len(lines) == 5


def test_command_phase_fails_on_a_missing_or_garbled_run(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "phase", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and "phase_weights.txt" in done.stderr
    with open(tmp_path / "phase_weights.txt", "w") as handle:
        handle.write("0 1 -1\n")
    done = subprocess.run([sys.executable, SCRIPT, "phase", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and "phase.dat" in done.stderr
    with open(os.path.join(CASES, "phase_garbled.dat")) as source, open(tmp_path / "phase.dat", "w") as target:
        target.write(source.read())
    done = subprocess.run([sys.executable, SCRIPT, "phase", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and "not numbers" in done.stderr


def record_point(folder, weights, late=None):
    """A phase point in which each weight's delay is 6 ns plus 0.25 ns per set bit, and LATE, if
    given, lags 2 ns more."""
    delay = {w: 6e-9 + 0.25e-9 * bin(abs(w)).count("1") + (2e-9 if w == late else 0) for w in weights if w}
    gain = {w: 0.95 for w in weights if w}
    os.makedirs(folder)
    write_phase_run(folder, weights, phase_columns(weights, delay, gain))


def test_phase_record_sets_the_subset_against_the_full_sweep(tmp_path, capsys):
    spec = tmp_path / "spec" / "phase"
    subset = [0, 1, -1, 128, -128, 255, -255]
    record_point(str(spec / "tt_all_weights_0.0"), subset)
    record_point(str(spec / "tt_all_weights_1.0"), list(range(-255, 256)), late=-200)
    record = measure.phase_record(str(tmp_path), corners=("tt",))
    small, full, count = record["tt"]
    assert count == 6
    assert small["delay_spread_5mhz_ns"] == pytest.approx(7 * 0.25, abs=1e-6)
    assert full["delay_spread_5mhz_ns"] == pytest.approx(3 * 0.25 + 2 - 0.25, abs=1e-6)   # -200 has 3 bits set
    assert full["phase_5mhz_min_at_w"] == -200
    assert small["phase_5mhz_min_at_w"] in (255, -255)
    measure.print_record(record)
    assert "phase_spread_5mhz_deg" in capsys.readouterr().out


def test_phase_record_fails_without_a_corner_or_a_whole_sweep(tmp_path):
    spec = tmp_path / "spec" / "phase"
    with pytest.raises(measure.MeasureError, match="ss_hot"):
        measure.phase_record(str(tmp_path), corners=("ss_hot",))
    record_point(str(spec / "tt_all_weights_0.0"), [0, 1, -1])
    with pytest.raises(measure.MeasureError, match="tt_all_weights_1.0"):
        measure.phase_record(str(tmp_path), corners=("tt",))
    record_point(str(spec / "tt_all_weights_1.0"), [0, 1, -1, 2, -2])
    with pytest.raises(measure.MeasureError, match="every weight"):
        measure.phase_record(str(tmp_path), corners=("tt",))
