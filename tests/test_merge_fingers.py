# ==================================================================================================
# test_merge_fingers.py  tests of the finger merge of an extracted netlist
# ==================================================================================================
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")
CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_fingers_tg.spice")


def merged_devices():
    text, before, after = merge_fingers.merge(open(CASE).read())
    lines = [line.split() for line in text.split("\n") if line[:1] in ("X", "C")]
    return {words[0]: words for words in lines}, before, after


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device():
    devices, before, after = merged_devices()
    assert (before, after) == (5, 3)
    first = params(devices["X0"])
    assert float(first["w"]) == pytest.approx(13.2e-6)
    assert first["ng"] == "3"
    # drain on net a: 1p + 1p (X1 turned round: its as) + 1p; source 2p + 3p + 1p
    assert float(first["ad"]) == pytest.approx(3e-12)
    assert float(first["as"]) == pytest.approx(6e-12)
    assert float(first["pd"]) == pytest.approx(12e-6)
    assert float(first["ps"]) == pytest.approx(18e-6)


def test_other_gates_lengths_and_devices_stay_apart():
    devices, _, _ = merged_devices()
    assert params(devices["X3"])["ng"] == "1" and devices["X3"][2] == "gb"
    assert params(devices["X4"])["l"] == "1u"
    assert devices["X5"][1:4] == ["a", "b", "vss"]
    assert devices["Cw0"][1:] == ["a", "vss", "2e-15"]
    assert "X1" not in devices and "X2" not in devices


def test_command_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, SCRIPT, CASE, str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "5 MOS fingers into 3 devices" in done.stdout
    assert sum(1 for line in out.read_text().split("\n") if line.startswith("X")) == 4


def test_command_fails_on_a_missing_or_garbled_netlist(tmp_path):
    assert subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "o")],
                          capture_output=True).returncode == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt core a b g vss\nX0 a g b vss sg13_hv_nmos w=4.4u l=0.45u ad\n.ends\n")
    assert subprocess.run([sys.executable, SCRIPT, str(garbled), str(tmp_path / "o")], capture_output=True).returncode == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core a b\nR1 a b 1k\n.ends\n")
    assert subprocess.run([sys.executable, SCRIPT, str(empty), str(tmp_path / "o")], capture_output=True).returncode == 1
