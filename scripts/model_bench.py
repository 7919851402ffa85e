#!/usr/bin/env python3
# ==================================================================================================
# model_bench.py  model from block decks, against the transistor sweep
# ==================================================================================================
import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
import model.multiplier  # noqa: E402
from model.multiplier import BITS, LEVELS  # noqa: E402
from wire_effect import run_sweep  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
BENCH_IO = os.path.join(ROOT, "benches", "inc", "bench_io.inc")
DECK_SECONDS = 300
DV = 5e-3                      # V, the raised node's step in the core deck

# forced nodes of the core deck, in the order of its index k (checked against the deck)
FORCED = [name for name in model.multiplier.NODES if name != "cm"]
BASE = {"A": 0, "B": len(FORCED) + 1}   # base case of each gate state; node k is raised at base + 1 + k
# Largest relative gap between an element read from either end. A gate far from its best level
# (VCM + 0.5 V at ss_hot) reads 0.2% apart, since each end moves it by dv; the mean is taken.
RECIPROCITY = 0.01
AC_BIAS = 1e-6                 # V, largest offset from VCM of the core deck's AC analyses

# element: (gate state, raised node, reading node); A is sgn = 1 with every leg on its summing
# node, B is sgn = 0 with every leg on dump
READINGS = {}
for _name, _a, _b in model.elements(255) + model.elements(-255) + model.elements(0):
    READINGS[_name] = ("B" if _name in ("sel_c", "sel_d") or _name.endswith("_dump") else "A", _a, _b)

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# --------------------------------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------------------------------
def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*", word.lower())
    if not match:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def block_deck(deck, header, netlist, overrides=None):
    """A block deck standing alone: the corner's header and the cells of $SIGNOFF_NETLIST in
    place of the deck's own cell includes, and .param values replaced where overrides name them."""
    with open(deck) as handle:
        lines = handle.read().split("\n")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    left = dict(overrides or {})
    for line in lines[1:]:
        if re.match(r"\.include\s+\S*cells/", line, re.I):
            continue
        if line.lower().startswith(".param"):
            words = []
            for word in line.split()[1:]:
                name = word.split("=")[0].lower()
                words.append(f"{name}={left.pop(name):.9g}" if name in left else word)
            line = ".param " + " ".join(words)
        out.append(line)
    if left:
        raise MeasureError(f"{os.path.basename(deck)} has no .param {', '.join(left)}")
    return "\n".join(out)


def forced_order(deck):
    """The core deck's forced nodes by their index k, which must be the model's nodes in order."""
    with open(deck) as handle:
        found = re.findall(r"^Bf_(\w+)\s.*abs\(v\(k\) - (\d+)\)", handle.read(), re.M)
    order = [node for node, k in sorted(found, key=lambda pair: int(pair[1]))]
    if order != FORCED or [int(k) for _, k in sorted(found, key=lambda pair: int(pair[1]))] != list(range(len(FORCED))):
        raise MeasureError(f"{os.path.basename(deck)} does not force the model's nodes in the model's order")
    return order


def run_deck(folder, name, text):
    """Runs one deck in folder; its log, which must show no error."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=DECK_SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the {name} deck ran past {DECK_SECONDS} s") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    failed = [line for line in log.split("\n")
              if re.match(r"\s*(error|.*simulation interrupted|.*timestep too small)", line, re.I)]
    if done.returncode != 0 or failed:
        raise MeasureError(f"the {name} deck failed ({name}.log): {failed[0] if failed else done.returncode}")
    return log


def printed(log, names):
    """{name: value} of the 'name = value' lines of a deck's log; each name exactly once."""
    found = {}
    for line in log.split("\n"):
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$", line)
        if match and match.group(1) in names:
            name, word = match.groups()
            if name in found:
                raise MeasureError(f"{name} is printed twice")
            try:
                found[name] = float(word)
            except ValueError:
                raise MeasureError(f"{name} = {word!r} is not a number") from None
            if not math.isfinite(found[name]):
                raise MeasureError(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    return found


def core_capacitances(log):
    """The core deck's summing-node capacitances and Cf. Its AC analyses must run with the forced
    nodes at VCM, where the leg gates' capacitance is taken in use."""
    figures = printed(log, ["ac_bias_v", "csum_w255_pf", "csum_w0_pf", "cf_pf"])
    bias = figures.pop("ac_bias_v")
    if abs(bias) > AC_BIAS:
        raise MeasureError(f"the core deck's AC analyses ran {bias:+.6g} V from VCM, not at VCM")
    return figures


# --------------------------------------------------------------------------------------------------
# Block values
# --------------------------------------------------------------------------------------------------
def core_elements(table, dv=DV):
    """Resistance of every element at each level (r_NAME_lo .. r_NAME_hi) from the core deck's
    table: the current that the raised node sends into the reading node's source."""
    case = np.rint(measure.column(table, "v(case)")).astype(int)
    level = measure.column(table, "v(lev)")
    current = {node: measure.column(table, f"i(vf_{node})") for node in FORCED}
    values = {}
    if len(level) != len(LEVELS) * (2 * len(FORCED) + 2):
        raise MeasureError(f"the table has {len(level)} rows, not {len(LEVELS)} levels of {2 * len(FORCED) + 2} cases")
    for suffix, lev in LEVELS.items():
        rows = {}
        for i in np.nonzero(np.abs(level - lev) < 1e-6)[0]:
            if case[i] in rows:
                raise MeasureError(f"case {case[i]} is in the table twice at level {lev:+g} V")
            rows[case[i]] = i
        if sorted(rows) != list(range(2 * len(FORCED) + 2)):
            raise MeasureError(f"the table does not hold cases 0..{2 * len(FORCED) + 1} at level {lev:+g} V")

        def conductance(state, raised, reading):
            base = BASE[state]
            row = rows[base + 1 + FORCED.index(raised)]
            return (current[reading][row] - current[reading][rows[base]]) / dv

        for name, (state, raised, reading) in READINGS.items():
            g = conductance(state, raised, reading)
            back = conductance(state, reading, raised)
            if not g > 0 or abs(back - g) > RECIPROCITY * g:
                raise MeasureError(f"element {name} at level {lev:+g} V reads {g:.6g} S one way and {back:.6g} S the other")
            values[f"r_{name}{suffix}"] = 2 / (g + back)
    return values


def fit_noise(freq, density):
    """(white density in nV/rtHz, 1/f corner in Hz) of en^2 = white^2 (1 + corner / f), by least
    squares on en^2 relative to itself."""
    freq, power = np.asarray(freq, dtype=float), np.asarray(density, dtype=float) ** 2
    if len(freq) < 4 or np.any(freq <= 0) or np.any(power <= 0):
        raise MeasureError("the noise table needs at least 4 points of positive frequency and density")
    basis = np.column_stack([np.ones_like(freq), 1 / freq]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError("the noise table does not fit white plus 1/f noise")
    return math.sqrt(white) * 1e9, flicker / white


def opamp_values(figures, rload):
    """The summer's DC gain, output resistance and input offset from the op-amp deck. With the
    loop closed at DC, outp - outn = A/(1 + A) vos."""
    a_open, a_loaded = figures["a_open"], figures["a_loaded"]
    if not a_open > a_loaded > 0:
        raise MeasureError(f"the op-amp's gain {a_open:.6g} unloaded and {a_loaded:.6g} loaded is not a load's effect")
    return {"opamp_a0": a_open,
            "opamp_ro_ohm": rload * (a_open / a_loaded - 1),
            "opamp_vos_mv": figures["vod_mv"] * (1 + a_open) / a_open,
            "opamp_a_net_db": figures["a_net_db"],
            "opamp_gbw_hz": figures["gbw_hz"],
            "opamp_phase_gbw_deg": figures["phase_gbw_deg"],
            "opamp_cin_pf": figures["cin_pf"]}


def bench_values(path=BENCH_IO):
    """Source resistance, dump wire and load of the benches, from their common include."""
    wanted = {"rsp": "rs_ohm", "rdump": "r_dump_ohm", "cl": "cl_pf", "clp": "cl_side_pf"}
    scale = {"rs_ohm": 1, "r_dump_ohm": 1, "cl_pf": 1e12, "cl_side_pf": 1e12}
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such bench include")
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 4 and words[0].lower() in wanted:
                values[wanted[words[0].lower()]] = spice_number(words[3]) * scale[wanted[words[0].lower()]]
    missing = [name for name in wanted.values() if name not in values]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return values


# --------------------------------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------------------------------
def block_values(folder, header, netlist):
    """Every model parameter at this corner, from the core and op-amp decks."""
    values = {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp_c": float(os.environ["SIGNOFF_TEMP"])}
    values.update(bench_values())

    core = os.path.join(DECKS, "core.sp")
    forced_order(core)
    log = run_deck(folder, "model_core", block_deck(core, header, netlist))
    values.update(core_elements(measure.read_table(os.path.join(folder, "core_dc.dat"))))
    values.update(core_capacitances(log))

    # the op-amp's load: each feedback leg and Cf into a replica of its summing node at w = 255
    ladder = model.Ladder(values)
    rload = 10e3
    load = {"rload": rload, "rf": values["r_fb_p"], "cf": values["cf_pf"] * 1e-12,
            "rsum": ladder.resistance_to_vcm(255, "sump"), "csum": values["csum_w255_pf"] * 1e-12}
    log = run_deck(folder, "model_ota", block_deck(os.path.join(DECKS, "ota.sp"), header, netlist, load))
    figures = printed(log, ["vod_mv", "out_cm_mv", "a_open", "a_loaded", "a_net_db", "gbw_hz",
                            "phase_gbw_deg", "cin_pf"])
    values.update(opamp_values(figures, rload))
    noise = measure.read_table(os.path.join(folder, "ota_noise.dat"))
    white, corner = fit_noise(measure.column(noise, "frequency"), measure.column(noise, "inoise_spectrum"))
    values.update({"en_white_nv": white, "en_corner_hz": corner})
    return values


def model_figures(values):
    """The model's own figures and its main parameters."""
    dc = model.Multiplier(values)
    curve = dc.curve()
    ac = model.Dynamics(values)
    legs = [values[f"r_leg_{side}{k}"] + values[f"r_tg_{side}{k}_sum"] for side in "pn" for k in BITS]
    figures = {
        "code_error_pct": model.code_error_pct(curve),
        "gain_err_pct": model.gain_error_pct(curve),
        "msb_dnl_lsb": model.msb_dnl_lsb(curve),
        "noise_uvrms": ac.noise_vrms() * 1e6,
        "bw_mhz": ac.bandwidth_hz() / 1e6,
        "r_leg_ohm": float(np.mean(legs)),
        "ron_leg_ohm": float(np.mean([values[f"r_tg_{side}{k}_sum"] for side in "pn" for k in BITS])),
        "r_leg_spread_pct": (max(legs) - min(legs)) / np.mean(legs) * 100,
        "r_sel_ohm": values["r_sel_c"],
        "opamp_gain_db": 20 * math.log10(values["opamp_a0"]),
        "opamp_ro_kohm": values["opamp_ro_ohm"] / 1e3,
        "offset_mv": values["opamp_vos_mv"],
        "gbw_mhz": values["opamp_gbw_hz"] / 1e6,
        "csum_pf": values["csum_w255_pf"] + values["opamp_cin_pf"],
        "en_nv": values["en_white_nv"],
    }
    return figures, curve


def write_curve(path, curve, transistors=None):
    sweep = {(w, v): y for w, v, y in transistors} if transistors else {}
    with open(path, "w") as handle:
        handle.write("w,vin_V,model_V,transistor_V\n" if sweep else "w,vin_V,model_V\n")
        for w, v, y in curve:
            tail = f",{sweep[(w, v)]:.7f}" if sweep else ""
            handle.write(f"{w},{v},{y:.7f}{tail}\n")


def main(argv):
    parser = argparse.ArgumentParser(
        prog="model_bench.py",
        description="Runs the model's block decks (core elements, op-amp) at the corner, builds the "
                    "model, and compares its code-error curve with the transistors' own 511-weight "
                    "sweep. Prints agreement_pct and the model's figures; exits 1 when any "
                    "simulation or parse fails.",
        epilog="Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD, $SIGNOFF_TEMP and $PDK_ROOT.")
    parser.add_argument("--blocks-only", action="store_true",
                        help="the model from the block decks alone, without the transistor sweep")
    args = parser.parse_args(argv[1:])

    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"):
            if not os.environ.get(name):
                raise MeasureError(f"${name} is not set")
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        start = time.time()
        values = block_values(folder, header, netlist)
        model.write(os.path.join(folder, "model_params.txt"), values,
                    f"model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}, from the block decks")
        figures, curve = model_figures(values)
        figures["model_s"] = time.time() - start
        transistors = None
        if not args.blocks_only:
            start = time.time()
            swept, detail = run_sweep(folder, "model", header, netlist)
            transistors = [(w, v, y) for w, v, y, _ in detail]
            gap, at_w, at_vin = model.agreement_pct(curve, transistors)
            figures = {"agreement_pct": gap, "agreement_at_w": at_w, "agreement_at_vin": at_vin,
                       "sweep_code_error_pct": swept["code_error_pct"], **figures,
                       "sweep_s": time.time() - start}
        write_curve(os.path.join(folder, "model_curve.csv"), curve, transistors)
        measure.emit(figures)
    except (MeasureError, model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
