#!/usr/bin/env python3
# ==================================================================================================
# wire_effect.py  code-error change from the core's wire resistance
# ==================================================================================================
import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from merge_fingers import logical_lines  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "codes.sp")
CELL = "mul_core"
KINDS = {"mos": ("sg13_hv_nmos", "sg13_hv_pmos"), "rppd": ("rppd",)}
SWEEP_SECONDS = 1200


# --------------------------------------------------------------------------------------------------
# Wire file and netlist
# --------------------------------------------------------------------------------------------------
def read_wires(path):
    """[(net, other_net, kind, ohm)] of a wire file; every line not a comment must be one."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such wire file")
    wires = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            try:
                net, other, kind, ohm = words
                ohm = float(ohm)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not 'net other_net kind ohm': {line.strip()}") from None
            if kind not in KINDS or not ohm >= 0:
                raise MeasureError(f"{path}:{number}: kind {kind} or resistance {ohm} is not allowed")
            # ngspice takes a 0 Ohm resistor as 1e-12 Ohm, and the sweep's operating point then fails
            if ohm == 0:
                raise MeasureError(f"{path}:{number}: a wire of 0 Ohm from {net} to {other} can't be simulated")
            wires.append((net.lower(), other.lower(), kind, ohm))
    if not wires:
        raise MeasureError(f"{path}: no wire")
    return wires


def terminals(words, kind):
    """Positions of a device's wire terminals among its words, or None if it is not of that kind:
    a MOS's drain and source, a resistor's two ends."""
    name = words[0].lower()
    if not name.startswith(("x", "m", "r")):
        return None
    params = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if params < 3 or words[params - 1].lower() not in KINDS[kind]:
        return None
    return (1, 3) if kind == "mos" else (1, 2)


def insert_wires(netlist, wires, cell=CELL):
    """The netlist with each wire put between its net and the terminals that the wire names. Every
    wire is matched against the nets as extracted, so one device can take a wire at either end."""
    lines = logical_lines(netlist)
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)), None)
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    words = {i: lines[i].split() for i in range(start + 1, end)}
    moves = {}
    added = []
    for net, other, kind, ohm in wires:
        node = f"w_{net}_{other}"
        hits = 0
        for i, device in words.items():
            where = terminals(device, kind) if device else None
            if where is None:
                continue
            nets = [device[k].lower() for k in where]
            if net not in nets or other not in nets:
                continue
            key = (i, where[nets.index(net)])
            if key in moves:
                raise MeasureError(f"wire {net} to {other}: {device[0]} has a wire on that terminal already")
            moves[key] = node
            hits += 1
        if not hits:
            raise MeasureError(f"wire {net} to {other}: no {kind} of {cell} joins these nets")
        added.append(f"Rw_{net}_{other} {net} {node} {ohm:.6g}")
    for (i, k), node in moves.items():
        words[i][k] = node
    for i, device in words.items():
        if device:
            lines[i] = " ".join(device)
    return "\n".join(lines[:end] + added + lines[end:])


# --------------------------------------------------------------------------------------------------
# Sweeps
# --------------------------------------------------------------------------------------------------
def sweep_deck(header, netlist, table):
    """The codes deck, standing alone: its includes made absolute, the corner's header and the
    given netlist ahead of it, the table it writes renamed."""
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    out = []
    with open(DECK) as handle:
        for line in handle.read().split("\n"):
            include = re.match(r"\.include\s+(\S+)", line, re.I)
            if include:
                line = f".include {os.path.join(ROOT, 'benches', include.group(1))}"
            elif re.match(r"\.param\s+vdd\s*=", line, re.I):
                continue                                # the corner's header sets the supplies
            out.append(line.replace("wrdata codes.dat", f"wrdata {table}"))
    return "\n".join([out[0], f".include {header}", f".include {stdcells}", f".include {netlist}"] + out[1:])


def run_sweep(folder, name, header, netlist):
    table = f"codes_{name}.dat"
    deck = os.path.join(folder, f"codes_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(sweep_deck(header, netlist, table))
    with open(os.path.join(folder, f"codes_{name}.log"), "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=SWEEP_SECONDS)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"the {name} sweep ran past {SWEEP_SECONDS} s") from None
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on the {name} sweep (codes_{name}.log)")
    figures, detail = measure.codes(measure.read_table(os.path.join(folder, table)), float(os.environ["SIGNOFF_VDD"]))
    if figures["bad_points"]:
        raise MeasureError(f"the {name} sweep has {figures['bad_points']} points with a driver off its rail")
    return figures, detail


def msb_steps(detail):
    """{vin: the 127/128 step in LSB of the end-point slope, less 1} of a measured code sweep."""
    steps = {}
    for vin in (-1, 1):
        y = {w: out for w, v, out, _ in detail if v == vin}
        if len(y) != 511:
            raise MeasureError(f"the sweep at vin = {vin} V has {len(y)} weights, not 511")
        slope = (y[255] - y[-255]) / 510
        steps[vin] = (y[128] - y[127]) / slope - 1
    return steps


def effect(bare, wired):
    """Figures of the change, in % FS: the largest change of any point's error (w, vin), and of
    the 127/128 step."""
    (fig_b, det_b), (fig_w, det_w) = bare, wired
    out_b = {(w, v): y for w, v, y, _ in det_b}
    out_w = {(w, v): y for w, v, y, _ in det_w}
    if set(out_b) != set(out_w):
        raise MeasureError("the two sweeps do not hold the same points")
    moved = max(abs(out_w[point] - out_b[point]) for point in out_b)
    step_b, step_w = msb_steps(det_b), msb_steps(det_w)
    change = max(abs(step_w[v] - step_b[v]) for v in (-1, 1))
    return {
        "code_error_bare_pct": fig_b["code_error_pct"],
        "code_error_wired_pct": fig_w["code_error_pct"],
        "wire_code_error_change_pct": moved / measure.FS * 100,
        "msb_step_bare_lsb": min(step_b.values()),
        "msb_step_wired_lsb": min(step_w.values()),
        "wire_msb_step_change_pct": change * measure.LSB / measure.FS * 100,
    }


def main(argv):
    parser = argparse.ArgumentParser(
        prog="wire_effect.py",
        description="The 511-weight code sweep on the core's netlist as signoff gives it and with "
                    "the wires of a wire file inserted, and the change of the code error and of "
                    "the 127/128 step between the two.",
        epilog="Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD and $PDK_ROOT.")
    parser.add_argument("wires", help="wire file (layout/mul_core_wires.txt)")
    args = parser.parse_args(argv[1:])

    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"):
            if not os.environ.get(name):
                raise MeasureError(f"${name} is not set")
        wires = read_wires(args.wires)
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        wired = os.path.join(folder, "cells_wired.spice")
        with open(wired, "w") as handle:
            handle.write(insert_wires(netlist, wires))
        header = os.environ["SIGNOFF_HEADER"]
        figures = effect(run_sweep(folder, "bare", header, os.environ["SIGNOFF_NETLIST"]),
                         run_sweep(folder, "wired", header, wired))
        figures["wire_largest_ohm"] = max(ohm for _, _, _, ohm in wires)
        measure.emit(figures)
    except MeasureError as error:
        print(f"wire_effect: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
