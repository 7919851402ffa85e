# ==================================================================================================
# test_plot_datasheet.py  Readers and run folders of the datasheet plots
# ==================================================================================================
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "plot_run")


def write_curve(path, plus, minus):
    """A codes_curve.csv with the outputs given for vin = +1 V and -1 V, weights -255..255."""
    weights = np.arange(-255, 256)
    with open(path, "w") as handle:
        handle.write(plot_datasheet.CURVE_HEADER + "\n")
        for vin, outputs in ((-1, minus), (1, plus)):
            for weight, output in zip(weights, outputs):
                ideal = weight / 256 * vin
                handle.write(f"{weight},{vin},{output:.7f},{ideal:.7f},{(output - ideal) * 100:.5f}\n")
    return path


def ramp(vin):
    return np.arange(-255, 256) / 256 * vin


def short_step(vin, upper, lsb):
    """The ideal transfer with the step that ends at weight UPPER short by LSB."""
    y = ramp(vin)
    y[255 + upper:] -= np.sign(vin) * lsb / 256
    return y


# --- code-error curve ------------------------------------------------------------------------

def test_curve_reads_each_input_by_weight(tmp_path):
    plus, minus = ramp(1), ramp(-1)
    plus[255 + 10] += 0.002                        # +0.2 % FS at w = +10, vin = +1 V
    curve = plot_datasheet.read_curve(write_curve(tmp_path / "codes_curve.csv", plus, minus))
    weights, output, error = curve[1]
    assert list(weights[:2]) == [-255, -254] and weights[-1] == 255
    assert output[255 + 10] == pytest.approx(10 / 256 + 0.002, abs=1e-7)
    assert error[255 + 10] == pytest.approx(0.2, abs=1e-4)
    assert np.max(np.abs(curve[-1][2])) < 1e-4


def test_curve_rows_in_any_order(tmp_path):
    path = write_curve(tmp_path / "codes_curve.csv", ramp(1), ramp(-1))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    weights, output, _ = plot_datasheet.read_curve(path)[-1]
    assert list(weights[:3]) == [-255, -254, -253]
    assert output[0] == pytest.approx(255 / 256, abs=1e-7)


@pytest.mark.parametrize("name", ["plot_curve_garbled.csv", "plot_curve_short.csv", "no_such_curve.csv"])
def test_curve_garbled_short_or_missing_fails(name):
    with pytest.raises(PlotError):
        plot_datasheet.read_curve(os.path.join(CASES, name))


def test_curve_with_a_weight_twice_fails(tmp_path):
    path = write_curve(tmp_path / "codes_curve.csv", ramp(1), ramp(-1))
    text = path.read_text().replace("\n-254,1,", "\n-255,1,", 1)
    path.write_text(text)
    with pytest.raises(PlotError, match="each weight"):
        plot_datasheet.read_curve(path)


# --- DNL -------------------------------------------------------------------------------------

def test_dnl_of_a_ramp_is_zero():
    assert np.max(np.abs(plot_datasheet.dnl_steps(ramp(1)))) < 1e-9
    assert np.max(np.abs(plot_datasheet.dnl_steps(ramp(-1)))) < 1e-9


def test_dnl_of_a_short_step_at_either_sign():
    # a falling transfer (vin = -1 V) has its own end-point slope, so the step reads short there too
    for vin in (1, -1):
        steps = plot_datasheet.dnl_steps(short_step(vin, 128, 0.3))
        assert steps.min() == pytest.approx(-0.3, abs=0.002)
        assert int(np.argmin(steps)) == 255 + 127


def test_dnl_doubled_step_reads_one_lsb():
    y = ramp(1)
    y[255 + 1:] += 1 / 256
    assert plot_datasheet.dnl_steps(y).max() == pytest.approx(1.0, abs=0.01)


def test_worst_dnl_picks_the_worse_input_in_both_orders(tmp_path):
    first = write_curve(tmp_path / "a.csv", short_step(1, 128, 0.4), short_step(-1, 64, 0.1))
    second = write_curve(tmp_path / "b.csv", short_step(1, 64, 0.1), short_step(-1, 128, 0.4))
    for path in (first, second):
        curve = plot_datasheet.read_curve(path)
        assert plot_datasheet.worst_dnl(curve) == pytest.approx(-0.4, abs=0.002)
        steps = plot_datasheet.worse_steps(curve)
        assert steps[255 + 127] == pytest.approx(-0.4, abs=0.002)
        assert steps[255 + 63] == pytest.approx(-0.1, abs=0.002)


def test_axis_reach_covers_a_value_past_the_least():
    assert plot_datasheet.reach([np.array([0.1, -0.2])], 0.6) == 0.6
    assert plot_datasheet.reach([np.array([0.1]), np.array([-0.8])], 0.6) == pytest.approx(0.88)


@pytest.mark.parametrize("points", [ramp(1)[:-1], np.zeros(511)])
def test_dnl_of_a_short_or_flat_transfer_fails(points):
    with pytest.raises(PlotError):
        plot_datasheet.dnl_steps(points)


# --- frequency response ----------------------------------------------------------------------

def test_bandwidth_of_one_pole():
    frequency = np.logspace(3, 9, 241)
    gain = -10 * np.log10(1 + (frequency / 30e6) ** 2)
    assert plot_datasheet.bandwidth(frequency, gain) == pytest.approx(30e6, rel=0.01)


def test_bandwidth_takes_the_first_crossing():
    frequency = np.array([1e3, 1e6, 1e7, 2e7, 4e7, 8e7])
    gain = np.array([0.0, -1.0, -4.0, -1.0, -5.0, -9.0])
    assert 1e6 < plot_datasheet.bandwidth(frequency, gain) < 1e7


def test_ac_tables_of_the_case_run():
    # tt crosses halfway between -2 dB at 20 MHz and -4 dB at 40 MHz; ss_hot is -3 dB at 25 MHz
    expected = {"tt": np.sqrt(20e6 * 40e6), "ss_hot": 25e6}
    for corner, f3 in expected.items():
        frequency, gain = plot_datasheet.read_ac(os.path.join(RUN, "spec", "ac", corner, "ac.dat"))
        assert plot_datasheet.bandwidth(frequency, gain) == pytest.approx(f3, rel=1e-6)


@pytest.mark.parametrize("name", ["plot_ac_garbled.dat", "plot_ac_unsorted.dat", "no_such_ac.dat"])
def test_ac_garbled_unsorted_or_missing_fails(name):
    with pytest.raises(PlotError):
        plot_datasheet.read_ac(os.path.join(CASES, name))


def test_ac_that_never_falls_3_db_fails():
    frequency, gain = plot_datasheet.read_ac(os.path.join(CASES, "plot_ac_no_corner.dat"))
    with pytest.raises(PlotError, match="-3 dB"):
        plot_datasheet.bandwidth(frequency, gain)


# --- transients and worst pick ---------------------------------------------------------------

def test_step_table_reads_the_difference():
    time, wave = plot_datasheet.read_transient(os.path.join(RUN, "spec", "step", "tt", "step.dat"),
                                               ("outp", "outn"))
    assert time[0] == 0 and np.all(np.diff(time) > 0)
    assert wave["outp"][0] - wave["outn"][0] == pytest.approx(0.0)


def test_transient_backwards_or_missing_column_fails():
    with pytest.raises(PlotError, match="backwards"):
        plot_datasheet.read_transient(os.path.join(CASES, "plot_step_backwards.dat"), ("outp", "outn"))
    with pytest.raises(PlotError, match="column"):
        plot_datasheet.read_transient(os.path.join(RUN, "spec", "step", "tt", "step.dat"), ("outp", "vcm"))


def test_slowest_in_both_orders():
    assert plot_datasheet.slowest({"tt": 75.0, "ss_hot": 88.0}) == "ss_hot"
    assert plot_datasheet.slowest({"ss_hot": 88.0, "tt": 75.0}) == "ss_hot"
    with pytest.raises(PlotError):
        plot_datasheet.slowest({})


# --- run folder ------------------------------------------------------------------------------

def point(spec, bench, name, corner="tt"):
    """A point folder with the deck title and cell list of the case run's tt or ss_hot."""
    folder = spec / bench / name
    folder.mkdir(parents=True)
    for file in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(RUN, "spec", "ac", corner, file), folder / file)
    return folder


def codes_run(tmp_path, sample_count):
    spec = tmp_path / "run" / "spec"
    write_curve(point(spec, "codes", "tt") / "codes_curve.csv", ramp(1), ramp(-1))
    write_curve(point(spec, "codes", "ss_hot", "ss_hot") / "codes_curve.csv", short_step(1, 128, 0.45), ramp(-1))
    for number in range(1, sample_count + 1):
        write_curve(point(spec, "codes", f"tt_sample_{number}") / "codes_curve.csv",
                    short_step(1, 64, 0.1 * number), ramp(-1))
    return spec


def test_code_and_dnl_plots_of_a_made_run(tmp_path, capsys):
    spec = codes_run(tmp_path, 3)
    assert [number for number, _ in plot_datasheet.samples(str(spec), "codes")] == [1, 2, 3]
    status = plot_datasheet.main(["plot_datasheet.py", str(spec.parent), "--out", str(tmp_path / "img"),
                                  "--only", "codes,dnl", "--corners", "tt,ss_hot"])
    assert status == 0, capsys.readouterr().err
    assert os.path.getsize(tmp_path / "img" / "code_error.png") > 10000
    assert os.path.getsize(tmp_path / "img" / "dnl.png") > 10000


def test_dnl_plot_without_samples_fails(tmp_path, capsys):
    spec = codes_run(tmp_path, 0)
    status = plot_datasheet.main(["plot_datasheet.py", str(spec.parent), "--out", str(tmp_path / "img"),
                                  "--only", "dnl", "--corners", "tt,ss_hot"])
    assert status == 1
    assert "no mismatch samples" in capsys.readouterr().err


def wake_table(path, weight, tau):
    """Outputs going from 0.2 V apart in sleep to the product at vin = +1 V, time constant TAU."""
    time = np.linspace(0, 1.6e-6, 1601)
    rise = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / tau))
    half = 0.1 + (weight / 512 - 0.1) * rise
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(vcm)\n")
        for t, side in zip(time, half):
            handle.write(f"{t:.9e} {1.65 + side:.9e} {1.65 - side:.9e} 1.65\n")


def test_wake_plot_shows_the_slower_corner_in_both_orders(tmp_path, capsys):
    for taus in ((10e-9, 20e-9), (20e-9, 10e-9)):
        spec = tmp_path / f"run_{taus[0]:g}" / "spec"
        for corner, tau in zip(("tt", "ss_hot"), taus):
            folder = point(spec, "wake", corner, corner)
            wake_table(folder / "wake_255.dat", 255, tau)
            wake_table(folder / "wake_0.dat", 0, tau / 2)
        status = plot_datasheet.main(["plot_datasheet.py", str(spec.parent), "--out", str(tmp_path / "img"),
                                      "--only", "wake", "--corners", "tt,ss_hot"])
        assert status == 0, capsys.readouterr().err
        figures = {corner: plot_datasheet.wake_ns(str(spec / "wake" / corner)) for corner in ("tt", "ss_hot")}
        # 10 mV from a 0.8 V step: ln(80) time constants
        assert figures["tt"] == pytest.approx(np.log(80) * taus[0] * 1e9, rel=0.03)
        assert plot_datasheet.slowest(figures) == ("ss_hot" if taus[1] > taus[0] else "tt")


def test_wake_plot_with_a_table_missing_fails(tmp_path, capsys):
    spec = tmp_path / "run" / "spec"
    folder = point(spec, "wake", "tt")
    wake_table(folder / "wake_255.dat", 255, 10e-9)
    status = plot_datasheet.main(["plot_datasheet.py", str(spec.parent), "--out", str(tmp_path / "img"),
                                  "--only", "wake", "--corners", "tt"])
    assert status == 1
    assert "wake_0.dat" in capsys.readouterr().err

def test_conditions_from_the_deck_title():
    assert plot_datasheet.conditions(os.path.join(RUN, "spec", "ac", "tt"), "tt") == "tt (3.3 V, 27 C)"
    assert plot_datasheet.conditions(os.path.join(RUN, "spec", "ac", "ss_hot"), "ss_hot") == "ss_hot (ss, 2.97 V, 85 C)"


def test_garbled_deck_title_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "plot_run_sp_garbled.sp"), tmp_path / "run.sp")
    with pytest.raises(PlotError, match="first line"):
        plot_datasheet.conditions(str(tmp_path), "tt")


def test_netlist_kind_names_the_extracted_core():
    kind = plot_datasheet.netlist_kind([os.path.join(RUN, "spec", "ac", "tt")])
    assert kind == "extracted mul_core, other blocks schematic"


def test_netlist_kind_of_a_schematic_run(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* mul_core\n.subckt mul_core a b\n.ends\n")
    assert plot_datasheet.netlist_kind([str(tmp_path)]) == "schematic"
    (tmp_path / "cells.spice").write_text(".subckt mul_core a b\n.ends\n")
    with pytest.raises(PlotError, match="cell list"):
        plot_datasheet.netlist_kind([str(tmp_path)])


def test_plots_of_the_case_run(tmp_path, capsys):
    status = plot_datasheet.main(["plot_datasheet.py", RUN, "--out", str(tmp_path), "--only", "ac,update,serial",
                                  "--corners", "tt,ss_hot", "--label", "case"])
    assert status == 0, capsys.readouterr().err
    for name in ("frequency_response.png", "weight_update.png", "serial_load.png"):
        with open(tmp_path / name, "rb") as handle:
            assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


def test_run_folder_missing_a_corner_fails(tmp_path, capsys):
    status = plot_datasheet.main(["plot_datasheet.py", RUN, "--out", str(tmp_path), "--only", "ac",
                                  "--corners", "tt,ss_hot,ss_cold"])
    assert status == 1
    assert "ss_cold" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "frequency_response.png")


def test_run_folder_missing_a_bench_fails(tmp_path, capsys):
    status = plot_datasheet.main(["plot_datasheet.py", RUN, "--out", str(tmp_path), "--only", "wake",
                                  "--corners", "tt"])
    assert status == 1
    assert "wake" in capsys.readouterr().err


def test_not_a_run_folder_fails(tmp_path, capsys):
    assert plot_datasheet.main(["plot_datasheet.py", str(tmp_path / "nothing"), "--out", str(tmp_path)]) == 1
    assert "not a signoff run folder" in capsys.readouterr().err


# --- response over weights -------------------------------------------------------------------

def write_phase_curve(path, weights, lag=0.0):
    """A phase_curve.csv whose phase at 5 MHz is -10 deg less LAG deg per set bit of |w|."""
    with open(path, "w") as handle:
        handle.write(plot_datasheet.measure.PHASE_CURVE_HEADER + "\n")
        for weight in weights:
            bits = bin(abs(weight)).count("1")
            handle.write(f"{weight},0.999,{-10 - lag * bits:.4f},0.95,{-45 - 4 * lag * bits:.4f},6.5\n")
    return path


def phase_run(tmp_path, full):
    spec = tmp_path / "run" / "spec"
    subset = [w for m in (1, 2, 85, 128, 255) for w in (m, -m)]
    write_phase_curve(point(spec, "phase", "tt") / "phase_curve.csv", subset, 0.5)
    if full:
        everything = [w for w in range(-255, 256) if w]
        write_phase_curve(point(spec, "phase", "tt_all_weights_1.0") / "phase_curve.csv", everything, 0.5)
    return spec


@pytest.mark.parametrize("full", [False, True])
def test_phase_plot_takes_the_full_sweep_where_the_run_has_it(tmp_path, capsys, full):
    spec = phase_run(tmp_path, full)
    status = plot_datasheet.main(["plot_datasheet.py", str(spec.parent), "--out", str(tmp_path / "img"),
                                  "--only", "phase", "--corners", "tt", "--phase-record", str(tmp_path / "none")])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    assert ("tt full sweep" if full else "tt CI subset") in printed.out
    assert os.path.getsize(tmp_path / "img" / "phase_response.png") > 10000


def test_phase_plot_prefers_the_record_of_every_corner(tmp_path, capsys):
    run = phase_run(tmp_path, False).parent
    record = tmp_path / "record" / "spec"
    write_phase_curve(point(record, "phase", "tt_all_weights_1.0") / "phase_curve.csv",
                      [w for w in range(-255, 256) if w])
    status = plot_datasheet.main(["plot_datasheet.py", str(run), "--out", str(tmp_path / "img"),
                                  "--only", "phase", "--corners", "tt", "--phase-record", str(record.parent)])
    assert status == 0
    assert "tt full sweep" in capsys.readouterr().out
    status = plot_datasheet.main(["plot_datasheet.py", str(run), "--out", str(tmp_path / "img"),
                                  "--only", "phase", "--corners", "tt,ss_hot", "--phase-record", str(record.parent)])
    assert status == 1                             # the record lacks ss_hot, and so does the run
    assert "ss_hot" in capsys.readouterr().err


def test_phase_curve_reads_by_weight(tmp_path):
    path = write_phase_curve(tmp_path / "phase_curve.csv", [255, -1, 1], 1.0)
    curve = plot_datasheet.read_phase_curve(path)
    assert list(curve["w"]) == [-1, 1, 255]
    assert list(curve["phase_5mhz_deg"]) == pytest.approx([-11, -11, -18])
    assert list(curve["phase_20mhz_deg"]) == pytest.approx([-49, -49, -77])


@pytest.mark.parametrize("lines", [
    ["w,gain_5mhz,phase_5mhz_deg"],                                          # another header
    [None, "1,0.99,-10,0.95,-45,6.5", "1,0.99,-10,0.95,-45,6.5"],            # a weight twice
    [None, "0,0.99,-10,0.95,-45,6.5", "1,0.99,-10,0.95,-45,6.5"],            # w = 0
    [None, "1,0.99,-10,0.95,-45", "2,0.99,-10,0.95,-45,6.5"],                # a short row
    [None, "1,0.99,-10,0.95,-45,6.5"],                                       # one weight
])
def test_phase_curve_garbled_fails(tmp_path, lines):
    path = tmp_path / "phase_curve.csv"
    path.write_text("\n".join(plot_datasheet.measure.PHASE_CURVE_HEADER if line is None else line for line in lines) + "\n")
    with pytest.raises(PlotError):
        plot_datasheet.read_phase_curve(path)


def test_phase_curve_case_file_and_a_missing_one_fail():
    with pytest.raises(PlotError, match="not numbers"):
        plot_datasheet.read_phase_curve(os.path.join(CASES, "plot_phase_curve_garbled.csv"))
    with pytest.raises(PlotError, match="no such file"):
        plot_datasheet.read_phase_curve(os.path.join(CASES, "no_such_phase_curve.csv"))
