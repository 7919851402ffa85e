# ==================================================================================================
# test_loader_flow.py  tests of the loader flow's figures and gate netlist
# ==================================================================================================
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import gates_spice  # noqa: E402
import reset_guess  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "loader_flow.py")
CASES = os.path.join(HERE, "cases")
STAGE = os.path.join("ihp-sg13g2", "mul_loader", "base")


# --------------------------------------------------------------------------------------------------
# slack and routing figures
# --------------------------------------------------------------------------------------------------
def work_tree(root, slack="slack", report="report", drc="route_clean_drc", route="route_clean"):
    """A flow's WORK_HOME with the four reports taken from cases; None leaves one out."""
    places = {
        slack: ("reports", "6_corner_slack.rpt", "rpt"),
        report: ("logs", "6_report.json", "json"),
        drc: ("reports", "5_route_drc.rpt", "rpt"),
        route: ("logs", "5_2_route.json", "json"),
    }
    for case, (folder, name, ext) in places.items():
        os.makedirs(os.path.join(root, folder, STAGE), exist_ok=True)
        if case is not None:
            shutil.copy(os.path.join(CASES, f"loader_flow_{case}.{ext}"), os.path.join(root, folder, STAGE, name))
    return str(root)


def run(work):
    result = subprocess.run([sys.executable, SCRIPT, "--work", work], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, text = line.split(" = ")
        values[name] = float(text)
    return result.returncode, values, result.stderr


def test_worst_of_both_corners(tmp_path):
    code, values, _ = run(work_tree(tmp_path))
    assert code == 0
    # setup: slow 12.5, fast 14.0; hold: slow 0.30, fast 0.08
    assert values == {"setup_slack_ns": 12.5, "setup_slack_slow_ns": 12.5, "setup_slack_fast_ns": 14.0,
                      "hold_slack_ns": 0.08, "hold_slack_slow_ns": 0.30, "hold_slack_fast_ns": 0.08,
                      "route_violations": 0}


def test_negative_setup_and_corners_in_the_other_order(tmp_path):
    work = work_tree(tmp_path, slack="slack_negative", report="report_negative")
    code, values, _ = run(work)
    assert code == 0
    # setup: slow -0.75, fast 2.1; hold: fast 0.15, slow 0.02, the worse
    assert values["setup_slack_ns"] == -0.75
    assert values["hold_slack_ns"] == 0.02


def test_slow_hold_and_fast_setup_count(tmp_path):
    work = work_tree(tmp_path, slack="slack_other_corners", report="report_other_corners")
    code, values, _ = run(work)
    assert code == 0
    # setup: slow 12.5, fast -0.300; hold: slow -0.040, fast 0.08
    assert values["setup_slack_ns"] == -0.3
    assert values["hold_slack_ns"] == -0.04


def test_route_violations_counted(tmp_path):
    code, values, _ = run(work_tree(tmp_path, drc="route_two_drc", route="route_two"))
    assert code == 0
    assert values["route_violations"] == 2


@pytest.mark.parametrize("missing", ["slack", "report", "drc", "route"])
def test_missing_report_fails(tmp_path, missing):
    code, values, error = run(work_tree(tmp_path, **{missing: None}))
    assert code != 0
    assert values == {}
    assert "No such file" in error


@pytest.mark.parametrize(
    "cases, says",
    [
        ({"slack": "slack_garbled"}, "not a number"),
        ({"slack": "slack_no_fast_hold"}, "lacks fast hold"),
        ({"report": "report_no_hold"}, "lacks finish__timing__hold__ws"),
        ({"report": "report_negative"}, "finish__timing__setup__ws = -0.75"),
        ({"drc": "route_two_drc"}, "lists 2 violations"),
        ({"route": "route_two"}, "lists 0 violations"),
    ],
)
def test_garbled_or_inconsistent_report_fails(tmp_path, cases, says):
    code, values, error = run(work_tree(tmp_path, **cases))
    assert code != 0
    assert values == {}
    assert says in error


# --------------------------------------------------------------------------------------------------
# gate netlist
# --------------------------------------------------------------------------------------------------
def converted(case):
    with open(os.path.join(CASES, case)) as handle:
        return gates_spice.convert(handle.read())


def test_gate_netlist_ports_names_and_cells():
    text, kept, dropped = converted("loader_flow_final.cdl")
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == (
        ".subckt mul_loader_gates clk rst_n sdi ld w8 w7 w6 w5 w4 w3 w2 w1 w0 vdd_logic vss"
    )
    assert lines[-1] == ".ends mul_loader_gates"
    cells = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}
    assert (kept, dropped) == (10, 2)
    assert cells["Xshift_0__DFFE_PN0N_"] == ["shift_0", "clknet_0_clk", "_06_", "net2", "vdd_logic", "vss",
                                             "sg13g2_dfrbpq_1"]
    assert cells["Xoutput12"] == ["w8", "net12", "vdd_logic", "vss", "sg13g2_buf_1"]
    assert cells["Xoutput4"] == ["w0", "shift_0", "vdd_logic", "vss", "sg13g2_buf_1"]
    assert cells["Xantenna_1"] == ["sdi", "vdd_logic", "vss", "sg13g2_antennanp"]
    assert not any("fill" in words[-1] or "decap" in words[-1] for words in cells.values())


@pytest.mark.parametrize(
    "case, says",
    [("loader_flow_final_no_ends.cdl", "no single .ENDS"), ("loader_flow_final_name_clash.cdl", "share the name")],
)
def test_gate_netlist_garbled_fails(case, says):
    with pytest.raises(gates_spice.NetlistError, match=says):
        converted(case)


def test_gate_netlist_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "..", "flow", "gates_spice.py"), str(tmp_path / "none.cdl"),
         str(tmp_path / "out.spice")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


# --------------------------------------------------------------------------------------------------
# reset-state guesses
# --------------------------------------------------------------------------------------------------
def reset_case():
    with open(os.path.join(CASES, "loader_flow_reset.ic")) as handle:
        return handle.read()


def test_reset_guesses_of_the_loader_nodes_only():
    lines = reset_guess.guesses(reset_case())
    # 1.19999 V and 0.06 V of 1.2 V; bench nets and device-internal nodes are left out
    assert lines == [
        ".nodeset v(xload.xinput2.net1)={vdd_logic*1.0000}",
        ".nodeset v(xload.net2)={vdd_logic*0.0000}",
        ".nodeset v(xload.x_22_.net3)={vdd_logic*0.0500}",
    ]


@pytest.mark.parametrize(
    "change, says",
    [
        (("= 0.06", "= 0.6 V"), "unreadable line"),
        (("= 0.06", "= 2.4"), "outside the logic supply"),
        (("v(xload.", "v(xother."), "no node of xload"),
    ],
)
def test_reset_guesses_garbled_fail(change, says):
    with pytest.raises(reset_guess.GuessError, match=says):
        reset_guess.guesses(reset_case().replace(*change))
