# ==================================================================================================
# test_wire_effect.py  tests of the wire-resistance bench
# ==================================================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import wire_effect  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

CORE = """* a core of one leg
.subckt mul_core inp sump dump b7 bb7 vdd vss
xr1 np7 jp7 vss rppd w=4u l=30.59u b=0
xr2 jp7 lp7 vss rppd w=4u l=29.99u b=0
xn1 sump b7 lp7 vss sg13_hv_nmos w=88u l=0.45u ng=20
xp1 lp7 bb7 sump vdd sg13_hv_pmos
+ w=22u l=0.45u ng=4
xn2 lp7 bb7 dump vss sg13_hv_nmos w=88u l=0.45u ng=20
c1 sump vss 10f
.ends mul_core
"""


# --- wire file -----------------------------------------------------------------------------------

def test_read_wires():
    wires = wire_effect.read_wires(os.path.join(CASES, "wire_effect_two.txt"))
    assert wires == [("sump", "lp7", "mos", 0.25), ("np7", "jp7", "rppd", 0.5)]


def test_read_wires_refuses_a_garbled_line():
    with pytest.raises(measure.MeasureError):
        wire_effect.read_wires(os.path.join(CASES, "wire_effect_garbled.txt"))


def test_read_wires_refuses_a_missing_or_empty_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        wire_effect.read_wires(str(tmp_path / "none.txt"))
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(measure.MeasureError):
        wire_effect.read_wires(str(tmp_path / "empty.txt"))


def test_read_wires_refuses_a_zero_wire(tmp_path):
    (tmp_path / "w.txt").write_text("sump lp7 mos 0.4\nsump lp6 mos 0.0000\n")
    with pytest.raises(measure.MeasureError, match="0 Ohm from sump to lp6"):
        wire_effect.read_wires(str(tmp_path / "w.txt"))


def test_read_wires_refuses_an_unknown_kind(tmp_path):
    (tmp_path / "w.txt").write_text("sump lp7 cap 0.2\n")
    with pytest.raises(measure.MeasureError):
        wire_effect.read_wires(str(tmp_path / "w.txt"))


# --- insertion -----------------------------------------------------------------------------------

def devices(text):
    return {line.split()[0]: line.split() for line in wire_effect.logical_lines(text) if line and line[0] in "xXrRcC"}


def test_insert_moves_both_halves_of_a_tg_and_nothing_else():
    out = devices(wire_effect.insert_wires(CORE, [("sump", "lp7", "mos", 0.25)]))
    assert out["xn1"][1:5] == ["w_sump_lp7", "b7", "lp7", "vss"]
    assert out["xp1"][1:5] == ["lp7", "bb7", "w_sump_lp7", "vdd"]
    assert out["xn2"][1:5] == ["lp7", "bb7", "dump", "vss"]          # dump side untouched
    assert out["c1"][1:3] == ["sump", "vss"]
    assert out["Rw_sump_lp7"][1:] == ["sump", "w_sump_lp7", "0.25"]


def test_insert_picks_the_resistor_by_both_nets():
    out = devices(wire_effect.insert_wires(CORE, [("jp7", "lp7", "rppd", 0.5)]))
    assert out["xr1"][1:3] == ["np7", "jp7"]
    assert out["xr2"][1:3] == ["w_jp7_lp7", "lp7"]


def test_insert_refuses_a_wire_that_joins_no_device():
    with pytest.raises(measure.MeasureError):
        wire_effect.insert_wires(CORE, [("dump", "lp6", "mos", 0.1)])
    with pytest.raises(measure.MeasureError):
        wire_effect.insert_wires(CORE.replace("mul_core", "other"), [("sump", "lp7", "mos", 0.1)])


# --- figures -------------------------------------------------------------------------------------

def sweep(short=0.0, at=1, gain=1.0):
    """A measured sweep: (figures, detail) as measure.codes gives them, its 127/128 step at vin = at
    shortened by `short` LSB."""
    detail = []
    for vin in (-1, 1):
        y = np.arange(-255, 256) / 256 * vin * gain
        if vin == at:
            y[255 + 128:] -= short * vin / 256
        detail += [(int(w), vin, float(v), w / 256 * vin) for w, v in zip(range(-255, 256), y)]
    err = max(abs(y - ideal) for _, _, y, ideal in detail) * 100
    return {"code_error_pct": err}, detail


def test_msb_step_of_a_known_short_step():
    steps = wire_effect.msb_steps(sweep(short=0.3)[1])
    assert steps[1] == pytest.approx(-0.3, abs=0.002)
    assert steps[-1] == pytest.approx(0.0, abs=1e-9)


def test_effect_in_either_order_and_either_input():
    for at in (-1, 1):
        forward = wire_effect.effect(sweep(), sweep(short=0.3, at=at))
        backward = wire_effect.effect(sweep(short=0.3, at=at), sweep())
        for figures in (forward, backward):
            assert figures["wire_msb_step_change_pct"] == pytest.approx(0.3 / 256 * 100, rel=0.02)
            assert figures["wire_code_error_change_pct"] == pytest.approx(0.3 / 256 * 100, rel=0.01)


def test_effect_of_a_gain_change_counts_every_point():
    figures = wire_effect.effect(sweep(), sweep(gain=1.0025))
    assert figures["wire_code_error_change_pct"] == pytest.approx(0.25 * 255 / 256, rel=1e-3)
    assert figures["wire_msb_step_change_pct"] == pytest.approx(0.0, abs=1e-6)


def test_effect_refuses_sweeps_of_other_points():
    bare, detail = sweep()
    with pytest.raises(measure.MeasureError):
        wire_effect.effect((bare, detail), (bare, detail[:-1]))


def test_insert_takes_wires_at_both_ends_of_one_device():
    wires = [("dump", "lp7", "mos", 0.3), ("lp7", "dump", "mos", 0.2)]
    out = devices(wire_effect.insert_wires(CORE, wires))
    assert out["xn2"][1:5] == ["w_lp7_dump", "bb7", "w_dump_lp7", "vss"]
    assert out["Rw_dump_lp7"][1:] == ["dump", "w_dump_lp7", "0.3"]
    assert out["Rw_lp7_dump"][1:] == ["lp7", "w_lp7_dump", "0.2"]


def test_insert_refuses_two_wires_on_one_terminal():
    with pytest.raises(measure.MeasureError):
        wire_effect.insert_wires(CORE, [("sump", "lp7", "mos", 0.3), ("sump", "lp7", "mos", 0.2)])
