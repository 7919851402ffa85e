# ==================================================================================================
# test_loader_sim.py  tests of the weight loader benches
# ==================================================================================================
import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loader_sim  # noqa: E402
from loader_sim import LoaderSimError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "loader_sim.py")
RTL = os.path.join(os.path.dirname(__file__), "..", "rtl", "mul_loader.sv")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def planted(tmp_path, name):
    """A copy of the loader with the deliberate test bug tests/cases/loader_NAME.patch applied."""
    folder = tmp_path / "planted"
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(RTL, folder / "rtl" / "mul_loader.sv")
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i",
                    os.path.join(CASES, f"loader_{name}.patch")], check=True)
    return str(folder / "rtl" / "mul_loader.sv")


def run(tmp_path, *args, env=None):
    """(exit code, {figure: count}, stderr) of the script run as signoff runs it."""
    result = subprocess.run([sys.executable, SCRIPT, "--out", str(tmp_path), *args],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return result.returncode, figures, result.stderr


# --- bench output ---------------------------------------------------------------------------------

def test_read_figures_known_counts():
    figures = loader_sim.read_figures(case("loader_sim_counts.log"), "counts", 7000)
    assert figures == {"failures": 12, "unknown_outputs": 3, "checks": 7400}


def test_read_figures_refuses_a_garbled_count():
    with pytest.raises(LoaderSimError, match="failures is not a count"):
        loader_sim.read_figures(case("loader_sim_garbled.log"), "garbled", 7000)


def test_read_figures_refuses_a_missing_line():
    with pytest.raises(LoaderSimError, match="no unknown_outputs"):
        loader_sim.read_figures(case("loader_sim_no_unknown.log"), "no_unknown", 7000)


def test_read_figures_refuses_a_bench_stopped_by_its_watchdog():
    with pytest.raises(LoaderSimError, match="stopped early"):
        loader_sim.read_figures(case("loader_sim_watchdog.log"), "watchdog", 7000)


def test_read_figures_refuses_an_empty_log():
    with pytest.raises(LoaderSimError):
        loader_sim.read_figures("", "empty", 0)


def test_read_figures_refuses_a_line_printed_twice():
    text = case("loader_sim_counts.log") + "failures = 0\n"
    with pytest.raises(LoaderSimError, match="twice"):
        loader_sim.read_figures(text, "twice", 7000)


def test_read_figures_refuses_too_few_checks():
    with pytest.raises(LoaderSimError, match="fewer than"):
        loader_sim.read_figures(case("loader_sim_counts.log"), "counts", 7401)
    assert loader_sim.read_figures(case("loader_sim_counts.log"), "counts", 7400)["checks"] == 7400


def test_total_sums_each_figure_in_either_order():
    first = {"failures": 12, "unknown_outputs": 0, "checks": 7400}
    second = {"failures": 0, "unknown_outputs": 5, "checks": 150}
    want = {"failures": 12, "unknown_outputs": 5, "checks": 7550}
    assert loader_sim.total([first, second]) == want
    assert loader_sim.total([second, first]) == want


# --- runs of the benches --------------------------------------------------------------------------

def test_rtl_passes(tmp_path):
    code, figures, stderr = run(tmp_path)
    assert code == 0, stderr
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] >= sum(least for _, _, least in loader_sim.BENCHES)


def test_gate_netlist_passes(tmp_path):
    code, figures, stderr = run(tmp_path / "synth", "--gates")
    assert code == 0, stderr
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    netlist = tmp_path / "synth" / "mul_loader_gates.v"
    assert "sg13g2_dfrbpq_1" in netlist.read_text()

    code, figures, stderr = run(tmp_path / "netlist", "--netlist", str(netlist))
    assert code == 0, stderr
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0


def test_gates_without_the_kit_fail(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    code, figures, stderr = run(tmp_path, "--gates", env=env)
    assert code != 0 and not figures
    assert "PDK_ROOT is not set" in stderr


def test_holding_register_without_reset_gives_unknown_outputs(tmp_path):
    code, figures, stderr = run(tmp_path, "--design", planted(tmp_path, "no_hold_reset"))
    assert code == 0, stderr
    assert figures["unknown_outputs"] > 0 and figures["failures"] > 0


def test_load_on_the_falling_edge_fails(tmp_path):
    code, figures, stderr = run(tmp_path, "--design", planted(tmp_path, "falling_edge"))
    assert code == 0, stderr
    assert figures["failures"] > 0 and figures["unknown_outputs"] == 0
    assert "away from a rising edge" in (tmp_path / "tb_mul_loader.log").read_text()


def test_holding_register_that_ignores_ld_fails(tmp_path):
    code, figures, stderr = run(tmp_path, "--design", planted(tmp_path, "transparent"))
    assert code == 0, stderr
    assert figures["failures"] > 0
    assert "at an edge with ld low" in (tmp_path / "tb_mul_loader.log").read_text()


def test_compile_error_fails(tmp_path):
    code, figures, stderr = run(tmp_path, "--design", planted(tmp_path, "broken"))
    assert code != 0 and not figures
    assert "iverilog exited" in stderr


def test_missing_design_fails(tmp_path):
    code, figures, stderr = run(tmp_path, "--design", os.path.join(CASES, "loader_none.sv"))
    assert code != 0 and not figures
    assert "no such source" in stderr


def test_missing_simulator_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    code, figures, stderr = run(tmp_path, env=env)
    assert code != 0 and not figures
    assert "iverilog is not on the PATH" in stderr
