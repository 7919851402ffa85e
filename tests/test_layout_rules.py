# ==================================================================================================
# test_layout_rules.py  Known-answer cases for scripts/layout_rules.py
# ==================================================================================================
import glob
import os
import subprocess

import pytest

from gds_case import boundary, library

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "layout_rules.py")
CASES = sorted(glob.glob(os.path.join(HERE, "cases", "rules_*.txt")))

# --------------------------------------------------------------------------------------------------
# Cases to GDS
# --------------------------------------------------------------------------------------------------
def write_gds(lines, folder, name):
    """Rectangles "layer datatype x1 y1 x2 y2" in um as the one cell TOP, 1 nm database unit.

    A line that isn't exactly that raises, so a garbled case never becomes a smaller layout.
    """
    body = []
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 6:
            raise ValueError(f"{name}: not 'layer datatype x1 y1 x2 y2': {line}")
        layer, datatype = int(words[0]), int(words[1])
        body += boundary(layer, datatype, *(round(float(word) * 1000) for word in words[2:]))
    path = os.path.join(folder, name + ".gds")
    with open(path, "wb") as handle:
        handle.write(library({"TOP": body}))
    return path


def run_rules(python_exe, *args):
    done = subprocess.run([python_exe, SCRIPT, *args], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return done.returncode, figures, done


def expectations(lines):
    wanted = {}
    for line in lines:
        if line.startswith("# expect "):
            name, _, value = line[len("# expect "):].partition(" = ")
            wanted[name.strip()] = value.strip()
    return wanted


def check(python_exe, lines, folder, name):
    wanted = expectations(lines)
    code, figures, done = run_rules(python_exe, write_gds(lines, folder, name))
    assert code == int(wanted.pop("exit")), done.stdout + done.stderr
    if code == 2:
        # a layout that can't be measured prints no figures, so it never reads as a pass
        assert figures == {}, done.stdout
        assert "layout_rules:" in done.stderr
        return
    assert "violations" in figures, done.stdout + done.stderr

    # every figure not named in the case must say that its rule found nothing
    for figure, value in figures.items():
        if figure.endswith(("_um", "_pct")):
            expected = wanted.get(figure, "none")
            if expected in ("none", "inf") or expected.startswith("above"):
                assert value == expected, figure
            else:
                assert float(value) == pytest.approx(float(expected), abs=0.005), figure
        elif figure != "violations":
            assert int(value) == int(wanted.get(figure, 0)), figure
    counted = sum(int(value) for figure, value in figures.items() if figure.endswith("_violations"))
    assert int(figures["violations"]) == counted
    assert set(wanted) <= set(figures)


def read_case(path):
    with open(path) as handle:
        return handle.read().splitlines()


def moved(lines, source, target):
    """The case with Metal2 shapes on another layer and the m2_ figures renamed to match."""
    number, prefix = target
    result = []
    for line in lines:
        if line.startswith("# expect "):
            line = line.replace(" m2_", f" {prefix}_")
        elif line.split()[:1] == [str(source)]:
            line = f"{number} " + line.split(None, 1)[1]
        result.append(line)
    return result


# --------------------------------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("path", CASES, ids=os.path.basename)
def test_case(python_exe, tmp_path, path):
    check(python_exe, read_case(path), tmp_path, "case")


@pytest.mark.parametrize("case", ["rules_lub_two", "rules_m1_two", "rules_cover_two", "rules_beside_fail"])
def test_worst_is_found_with_the_shapes_in_reverse_order(python_exe, tmp_path, case):
    lines = read_case(os.path.join(HERE, "cases", case + ".txt"))
    shapes = [line for line in lines if line.strip() and not line.startswith("#")]
    comments = [line for line in lines if line.startswith("#")]
    check(python_exe, comments + shapes[::-1], tmp_path, case)


@pytest.mark.parametrize("target", [(30, "m3"), (50, "m4"), (67, "m5")])
@pytest.mark.parametrize("case", ["rules_m2_pass", "rules_m2_fail", "rules_10um_fail"])
def test_metal2_cases_hold_on_metal3_to_metal5(python_exe, tmp_path, case, target):
    lines = read_case(os.path.join(HERE, "cases", case + ".txt"))
    check(python_exe, moved(lines, 10, target), tmp_path, case)


@pytest.mark.parametrize("case", ["rules_10um_pass", "rules_10um_fail"])
def test_10um_cases_hold_on_metal1(python_exe, tmp_path, case):
    # The neighbours sit at 0.5 um or more, so Metal1's own wide-line rule (0.22 um) passes too.
    lines = read_case(os.path.join(HERE, "cases", case + ".txt"))
    check(python_exe, moved(lines, 10, (8, "m1")), tmp_path, case)


# --------------------------------------------------------------------------------------------------
# Inputs that can't be measured
# --------------------------------------------------------------------------------------------------

def test_missing_gds_fails(python_exe, tmp_path):
    code, figures, _ = run_rules(python_exe, str(tmp_path / "absent.gds"))
    assert code == 2
    assert figures == {}


def test_truncated_gds_fails(python_exe, tmp_path):
    gds = write_gds(read_case(CASES[0]), tmp_path, "whole")
    with open(gds, "rb") as handle:
        data = handle.read()
    broken = tmp_path / "truncated.gds"
    broken.write_bytes(data[: len(data) // 2])
    code, figures, _ = run_rules(python_exe, str(broken))
    assert code == 2
    assert figures == {}


def test_text_given_as_gds_fails(python_exe):
    code, figures, _ = run_rules(python_exe, CASES[0])
    assert code == 2
    assert figures == {}


def test_missing_cell_fails_and_named_cell_is_read(python_exe, tmp_path):
    gds = write_gds(read_case(CASES[0]), tmp_path, "cell")
    code, figures, _ = run_rules(python_exe, gds, "--cell", "ABSENT")
    assert code == 2
    assert figures == {}
    code, figures, _ = run_rules(python_exe, gds, "--cell", "TOP")
    assert "violations" in figures
