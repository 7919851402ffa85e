# ==================================================================================================
# test_gradient.py  tests of the gradient bench
# ==================================================================================================
import os
import struct
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(__file__))
import gds_case  # noqa: E402
import gradient  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.multiplier import BITS, LEVELS  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
R = 2000.0
RON = 40.0
G = gradient.GRADIENT * 1e-3     # per um
NAMES = gradient.rppd_elements()


# --------------------------------------------------------------------------------------------------
# Parameter set and layouts
# --------------------------------------------------------------------------------------------------
def ideal():
    """Every leg, the termination and the feedback 2R - Ron of rppd with a gate of Ron, the arms R,
    nearly no source or dump resistance and a near-ideal op-amp."""
    r = {f"sel_{gate}": 1e-3 for gate in "abcd"}
    for side in "pn":
        for k in BITS:
            r[f"arm_{side}{k}"] = R - 1e-3 if k == 7 else R
            r[f"leg_{side}{k}"] = 2 * R - RON
            r[f"tg_{side}{k}_sum"] = r[f"tg_{side}{k}_dump"] = RON
        r[f"term_{side}"] = r[f"fb_{side}"] = 2 * R - RON
        r[f"tg_term_{side}"] = r[f"tg_fb_{side}"] = RON
    values = {f"r_{name}{suffix}": ohm for name, ohm in r.items() for suffix in LEVELS}
    values.update({"rs_ohm": 1e-6, "r_dump_ohm": 1e-6, "opamp_a0": 1e9, "opamp_ro_ohm": 1.0,
                   "opamp_vos_mv": 0.0})
    return values


def row(moved=None):
    """Bodies (x1, y1, x2, y2) and labels in um of a common-centroid row: two 30 um bodies of each
    element, mirrored about x = 0 on a 5 um pitch, and a dummy at each end. moved = {name: (dx, dy)}
    shifts that element's bodies."""
    bodies, labels = [], []
    names = NAMES + [gradient.DUMMY]
    for i, name in enumerate(names):
        dx, dy = (moved or {}).get(name, (0.0, 0.0))
        for x in (5.0 * i + 3.0, -5.0 * i - 7.0):
            bodies.append((x + dx, dy, x + dx + 4.0, dy + 30.0))
            labels.append((name, x + dx + 2.0, dy + 15.0))
    return bodies, labels


def text(layer, x, y, name):
    return [gds_case.record(0x0C00), gds_case.record(0x0D02, struct.pack(">h", layer)),
            gds_case.record(0x1602, struct.pack(">h", 0)), gds_case.record(0x1003, struct.pack(">2i", x, y)),
            gds_case.string(0x1906, name), gds_case.record(0x1100)]


def write_gds(path, bodies, labels):
    """The bodies on PolyRes and the labels on TEXT of one top cell, 1 nm units. A label in the
    body cell stands for a PCell's own text, which the bench must not read."""
    nm = lambda value: round(value * 1000)  # noqa: E731
    top = []
    for x1, y1, x2, y2 in bodies:
        top += gds_case.boundary(*gradient.BODY, nm(x1), nm(y1), nm(x2), nm(y2))
    for name, x, y in labels:
        top += text(gradient.TEXT[0], nm(x), nm(y), name)
    path.write_bytes(gds_case.library({"TOP": top}))
    return str(path)


# --------------------------------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------------------------------
def test_a_layout_with_every_element_at_one_place_changes_nothing():
    found = gradient.element_bodies(*row(), NAMES)
    same = {name: [(10.0, 20.0, length) for _, _, length in parts] for name, parts in found.items()}
    assert gradient.factors(same, 0) == {name: 1.0 for name in NAMES}
    figures = gradient.gradient_figures(ideal(), same)
    assert figures == {"gradient_code_error_pct": 0.0, "gradient_x_pct": 0.0, "gradient_y_pct": 0.0}


def test_factors_are_the_length_weighted_offset_from_the_centroid():
    found = {"fb_p": [(0.0, 0.0, 10.0), (100.0, 0.0, 30.0)], "fb_n": [(-75.0, 0.0, 40.0)]}
    scale = gradient.factors(found, 0)
    assert scale["fb_p"] == pytest.approx(1 + G * 75.0, abs=1e-12)
    assert scale["fb_n"] == pytest.approx(1 - G * 75.0, abs=1e-12)
    assert gradient.factors(found, 1) == {"fb_p": 1.0, "fb_n": 1.0}


def test_a_common_centroid_row_changes_nothing():
    figures = gradient.gradient_figures(ideal(), gradient.element_bodies(*row(), NAMES))
    assert figures["gradient_code_error_pct"] == pytest.approx(0.0, abs=1e-9)


def hand_change_pct(shift):
    """Both outputs are held opposite by the CMFB, so a feedback leg of factor 1 + d on one side
    moves the differential gain by d/2 to first order, times the rppd's share of that leg."""
    return 255 / 256 * G * shift / 2 * (2 * R - RON) / (2 * R) * 100


@pytest.mark.parametrize("name, axis", [("fb_p", 0), ("fb_n", 0), ("fb_p", 1), ("fb_n", 1)])
def test_one_feedback_leg_moved_gives_the_hand_computed_change_on_its_axis(name, axis):
    shift = 1000.0
    found = gradient.element_bodies(*row({name: (shift, 0.0) if axis == 0 else (0.0, shift)}), NAMES)
    scale = gradient.factors(found, axis)
    assert scale[name] - scale["leg_p7"] == pytest.approx(G * shift, rel=1e-9)
    figures = gradient.gradient_figures(ideal(), found)
    moved, still = ("gradient_x_pct", "gradient_y_pct")[::1 if axis == 0 else -1]
    assert figures[moved] == pytest.approx(hand_change_pct(shift), rel=0.01)
    assert figures[still] == pytest.approx(0.0, abs=1e-9)
    assert figures["gradient_code_error_pct"] == figures[moved]


@pytest.mark.parametrize("x_shift, y_shift", [(1000.0, 500.0), (500.0, 1000.0)])
def test_the_worse_axis_is_taken_in_either_order(x_shift, y_shift):
    found = gradient.element_bodies(*row({"fb_p": (x_shift, 0.0), "fb_n": (0.0, y_shift)}), NAMES)
    figures = gradient.gradient_figures(ideal(), found)
    assert figures["gradient_x_pct"] == pytest.approx(hand_change_pct(x_shift), rel=0.01)
    assert figures["gradient_y_pct"] == pytest.approx(hand_change_pct(y_shift), rel=0.01)
    assert figures["gradient_code_error_pct"] == max(figures["gradient_x_pct"], figures["gradient_y_pct"])


def test_the_whole_layout_moved_gives_the_same_figure():
    bodies, labels = row({"fb_p": (1000.0, 0.0), "fb_n": (0.0, 700.0)})
    figures = gradient.gradient_figures(ideal(), gradient.element_bodies(bodies, labels, NAMES))
    bodies = [(x1 + 1000, y1 - 700, x2 + 1000, y2 - 700) for x1, y1, x2, y2 in bodies]
    labels = [(name, x + 1000, y - 700) for name, x, y in labels]
    moved = gradient.gradient_figures(ideal(), gradient.element_bodies(bodies, labels, NAMES))
    assert moved["gradient_code_error_pct"] == pytest.approx(figures["gradient_code_error_pct"], rel=1e-9)


def test_scaled_multiplies_every_level_of_the_named_elements_only():
    values = ideal()
    out = gradient.scaled(values, {"fb_p": 1.5})
    assert all(out[f"r_fb_p{suffix}"] == 1.5 * values[f"r_fb_p{suffix}"] for suffix in LEVELS)
    assert all(out[name] == values[name] for name in values if not name.startswith("r_fb_p"))


# --------------------------------------------------------------------------------------------------
# Labels and bodies that can't give a position
# --------------------------------------------------------------------------------------------------
def test_a_body_without_a_label_fails():
    bodies, labels = row()
    with pytest.raises(MeasureError, match="0 labels"):
        gradient.element_bodies(bodies, labels[1:], NAMES)


def test_an_element_without_a_body_fails():
    bodies, labels = row()
    keep = [i for i, (name, _, _) in enumerate(labels) if name != "term_n"]
    with pytest.raises(MeasureError, match="term_n"):
        gradient.element_bodies([bodies[i] for i in keep], [labels[i] for i in keep], NAMES)


@pytest.mark.parametrize("label", [("leg_p8", 2.0, 15.0), ("fb_p", -50.0, 15.0), ("fb_p", 2.0, 15.0)])
def test_an_unknown_a_stray_or_a_second_label_fails(label):
    bodies, labels = row()
    with pytest.raises(MeasureError):
        gradient.element_bodies(bodies, labels + [label], NAMES)


def test_a_layout_without_bodies_fails():
    with pytest.raises(MeasureError, match="no rppd body"):
        gradient.element_bodies([], [], NAMES)


# --------------------------------------------------------------------------------------------------
# GDS
# --------------------------------------------------------------------------------------------------
def test_a_gds_gives_its_bodies_labels_and_hand_computed_change(tmp_path, python_exe):
    bodies, labels = row({"fb_p": (1000.0, 0.0)})
    path = write_gds(tmp_path / "row.gds", bodies, labels)
    read_bodies, read_labels = gradient.read_drawn(path, python_exe)
    assert read_bodies == [pytest.approx(list(body), abs=1e-9) for body in bodies]
    assert [name for name, _, _ in read_labels] == [name for name, _, _ in labels]
    found = gradient.element_bodies(read_bodies, read_labels, NAMES)
    figures = gradient.gradient_figures(ideal(), found)
    assert figures["gradient_code_error_pct"] == pytest.approx(hand_change_pct(1000.0), rel=0.01)


def test_the_labels_of_a_pcell_are_not_read(tmp_path, python_exe):
    bodies, labels = row()
    top = []
    for x1, y1, x2, y2 in bodies:
        top += gds_case.boundary(*gradient.BODY, round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
    for name, x, y in labels:
        top += text(gradient.TEXT[0], round(x * 1000), round(y * 1000), name)
    top += [gds_case.record(0x0A00), gds_case.string(0x1206, "RPPD"),
            gds_case.record(0x1003, struct.pack(">2i", 0, 0)), gds_case.record(0x1100)]
    pcell = text(gradient.TEXT[0], 2000, 15000, "rppd r=2002.872")
    path = tmp_path / "pcell.gds"
    path.write_bytes(gds_case.library({"RPPD": pcell, "TOP": top}))
    _, read_labels = gradient.read_drawn(str(path), python_exe)
    assert "rppd r=2002.872" not in [name for name, _, _ in read_labels]
    assert len(read_labels) == len(labels)


def test_a_garbled_or_missing_gds_fails(tmp_path, python_exe):
    with pytest.raises(MeasureError, match="can't be read"):
        gradient.read_drawn(os.path.join(CASES, "gradient_garbled_gds.txt"), python_exe)
    with pytest.raises(MeasureError, match="no such GDS"):
        gradient.read_drawn(str(tmp_path / "none.gds"), python_exe)


@pytest.mark.parametrize("reader", ["echo 'ModuleNotFoundError: klayout' >&2; exit 1", "echo '{\"bodies\": []'",
                                    "echo '[1, 2]'"])
def test_a_reader_that_fails_or_prints_no_table_fails(tmp_path, reader):
    path = write_gds(tmp_path / "row.gds", *row())
    python = tmp_path / "python"
    python.write_text(f"#!/bin/sh\n{reader}\n")
    python.chmod(0o755)
    with pytest.raises(MeasureError):
        gradient.read_drawn(path, str(python))
    with pytest.raises(MeasureError):
        gradient.read_drawn(path, str(tmp_path / "no_python"))
