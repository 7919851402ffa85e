# ==================================================================================================
# test_wire_res.py  Known-answer cases for scripts/wire_res.py
# ==================================================================================================
import glob
import os
import struct
import subprocess

import pytest

from gds_case import boundary, library, record, string

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "wire_res.py")
CASES = sorted(glob.glob(os.path.join(HERE, "cases", "wires_*.txt")))
LAYERS = {"Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "TEXT": (63, 0)}
VIA1 = 9.0                          # Ohm, one Via1 cut in the kit's typical values


# --------------------------------------------------------------------------------------------------
# Cases to GDS
# --------------------------------------------------------------------------------------------------
def nm(word):
    return round(float(word) * 1000)


def write_gds(lines, path):
    """A case as GDS, 1 nm database unit: its device cells, then TOP.

        box    CELL  LAYER  x1 y1 x2 y2      a rectangle in CELL (TOP or a device cell)
        text   LAYER DATATYPE  x y  NAME     a label in TOP
        place  CELL  x y                     the device cell in TOP

    A line that isn't one of these raises, so a garbled case never becomes a smaller layout.
    """
    cells = {"TOP": []}
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "box" and len(words) == 7 and words[2] in LAYERS:
            layer, datatype = LAYERS[words[2]]
            x1, y1, x2, y2 = (nm(word) for word in words[3:])
            body = boundary(layer, datatype, x1, y1, x2, y2)
            cells.setdefault(words[1], []).extend(body)
        elif words[0] == "text" and len(words) == 6 and words[1] in LAYERS:
            cells["TOP"] += [record(0x0C00), record(0x0D02, struct.pack(">h", LAYERS[words[1]][0])),
                             record(0x1602, struct.pack(">h", int(words[2]))),
                             record(0x1003, struct.pack(">2i", nm(words[3]), nm(words[4]))),
                             string(0x1906, words[5]), record(0x1100)]
        elif words[0] == "place" and len(words) == 4:
            cells["TOP"] += [record(0x0A00), string(0x1206, words[1]),
                             record(0x1003, struct.pack(">2i", nm(words[2]), nm(words[3]))), record(0x1100)]
        else:
            raise ValueError(f"not a case line: {line}")
    with open(path, "wb") as handle:
        handle.write(library(cells))
    return str(path)


# --------------------------------------------------------------------------------------------------
# Running the script
# --------------------------------------------------------------------------------------------------
def run_script(python_exe, gds, out):
    done = subprocess.run([python_exe, SCRIPT, str(gds), str(out)], capture_output=True, text=True,
                          timeout=120)
    wires = {}
    if os.path.exists(out):
        with open(out) as handle:
            text = handle.read()
        assert "Generated" in text.splitlines()[1]
        for line in text.splitlines():
            if line.startswith("#"):
                continue
            net, other, kind, ohm = line.split()
            wires[(net, other, kind)] = float(ohm)
    largest, table = {}, False
    for line in done.stdout.splitlines():
        if line.startswith("=="):
            table = line.startswith("== largest")
        elif table and not line.startswith("net "):
            net, _, _, other, kind = line.split()
            largest[net] = f"{other} {kind}"
    return done, wires, largest


def expectations(lines):
    wanted = {}
    for line in lines:
        if line.startswith("# expect "):
            name, _, value = line[len("# expect "):].partition(" = ")
            wanted[name.strip()] = value.strip()
    return wanted


def read_case(name):
    with open(os.path.join(HERE, "cases", name + ".txt")) as handle:
        return handle.read().splitlines()


def check(python_exe, lines, folder):
    wanted = expectations(lines)
    out = folder / "wires.txt"
    done, wires, largest = run_script(python_exe, write_gds(lines, folder / "case.gds"), out)
    assert done.returncode == int(wanted.pop("exit")), done.stdout + done.stderr
    if done.returncode:
        assert not out.exists()
        assert "wire_res:" in done.stderr
    for name, value in wanted.items():
        words = name.split()
        if words[0] == "largest":
            assert largest[words[1]] == value, done.stdout
        else:
            assert wires[tuple(words)] == pytest.approx(float(value), rel=0.02, abs=1e-4), name
    return wires


# --------------------------------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("path", CASES, ids=os.path.basename)
def test_case(python_exe, tmp_path, path):
    check(python_exe, read_case(os.path.basename(path)[:-4]), tmp_path)


def test_metal2_strip_reads_its_squares_beside_the_via(python_exe, tmp_path):
    wires = check(python_exe, read_case("wires_m2_strip"), tmp_path)
    assert wires[("sump", "ta", "mos")] - VIA1 == pytest.approx(100 * 0.088, rel=0.02)


def test_via_stack_adds_one_via(python_exe, tmp_path):
    (tmp_path / "m2").mkdir()
    (tmp_path / "m3").mkdir()
    single = check(python_exe, read_case("wires_m2_strip"), tmp_path / "m2")[("sump", "ta", "mos")]
    stack = check(python_exe, read_case("wires_m3_stack"), tmp_path / "m3")[("sump", "ta", "mos")]
    assert stack - single == pytest.approx(VIA1, rel=0.02)


def test_twice_as_long_reads_twice_and_parallel_half(python_exe, tmp_path):
    ohm = {}
    for case in ("wires_m1_strip", "wires_m1_long", "wires_m1_parallel"):
        (tmp_path / case).mkdir()
        ohm[case] = check(python_exe, read_case(case), tmp_path / case)[("fbp", "sump", "mos")]
    assert ohm["wires_m1_long"] / ohm["wires_m1_strip"] == pytest.approx(2.0, rel=0.02)
    assert ohm["wires_m1_parallel"] / ohm["wires_m1_strip"] == pytest.approx(0.5, rel=0.02)


def test_largest_is_found_with_the_shapes_in_reverse_order(python_exe, tmp_path):
    lines = read_case("wires_two")
    shapes = [line for line in lines if line.strip() and not line.startswith("#")]
    comments = [line for line in lines if line.startswith("#")]
    check(python_exe, comments + shapes[::-1], tmp_path)


# --------------------------------------------------------------------------------------------------
# Inputs that can't be measured
# --------------------------------------------------------------------------------------------------
def test_missing_gds_fails(python_exe, tmp_path):
    done, wires, _ = run_script(python_exe, tmp_path / "absent.gds", tmp_path / "wires.txt")
    assert done.returncode == 2
    assert not wires


def test_truncated_gds_fails(python_exe, tmp_path):
    gds = write_gds(read_case("wires_m1_strip"), tmp_path / "whole.gds")
    with open(gds, "rb") as handle:
        data = handle.read()
    broken = tmp_path / "truncated.gds"
    broken.write_bytes(data[: len(data) // 2])
    done, wires, _ = run_script(python_exe, broken, tmp_path / "wires.txt")
    assert done.returncode == 2
    assert not wires


def test_text_given_as_gds_fails(python_exe, tmp_path):
    done, wires, _ = run_script(python_exe, CASES[0], tmp_path / "wires.txt")
    assert done.returncode == 2
    assert not wires


def test_garbled_case_line_raises(tmp_path):
    with pytest.raises(ValueError):
        write_gds(["box TOP Metal1 0 0 1"], tmp_path / "case.gds")
