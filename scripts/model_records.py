#!/usr/bin/env python3
# ==================================================================================================
# model_records.py  model linearity over mismatch and at crossings
# ==================================================================================================
import argparse
import csv
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import model  # noqa: E402
from model.figures import WEIGHTS  # noqa: E402

SAMPLES = 30
CROSSINGS = ["ss_cold_hv", "ff_hot_lv", "ss_bcs_hot", "ff_wcs_cold"]


# --------------------------------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------------------------------
def sample_folders(folder, count=SAMPLES, bench="model_blocks", corner="tt"):
    """The run folders of samples 1..count of a signoff sim --samples run; each must be there."""
    runs = os.path.join(folder, "spec", bench)
    paths = [os.path.join(runs, f"{corner}_sample_{n}") for n in range(1, count + 1)]
    missing = [os.path.basename(path) for path in paths if not os.path.isdir(path)]
    if missing:
        raise model.ModelError(f"{runs}: no run of {', '.join(missing)}")
    return paths


def read_curve(path):
    """[(w, vin, model, transistors)] of a model_curve.csv with a transistor column."""
    if not os.path.isfile(path):
        raise model.ModelError(f"{path}: no such curve")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["w", "vin_V", "model_V", "transistor_V"]:
        raise model.ModelError(f"{path}: not a curve of the model against the transistors")
    curve = []
    for number, row in enumerate(rows[1:], 2):
        try:
            w, vin, ours, theirs = int(row[0]), int(row[1]), float(row[2]), float(row[3])
        except (ValueError, IndexError):
            raise model.ModelError(f"{path}:{number}: a garbled row: {','.join(row)}") from None
        curve.append((w, vin, ours, theirs))
    if len(curve) != 1022 or {(w, v) for w, v, _, _ in curve} != {(w, v) for w in WEIGHTS for v in (-1, 1)}:
        raise model.ModelError(f"{path}: the curve does not hold each weight -255..255 once at +-1 V")
    return curve


# --------------------------------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------------------------------
def linearity(values):
    """Static figures of the model from one parameter set, and its curve."""
    curve = model.Multiplier(values).curve()
    worst = max(curve, key=lambda point: abs(point[2] - point[0] / 256 * point[1]))
    dnl = min(model.dnl_steps(model.transfer(curve, vin)).min() for vin in (-1, 1))
    return {
        "code_error_pct": model.code_error_pct(curve),
        "code_error_at_w": worst[0],
        "code_error_at_vin": worst[1],
        "gain_err_pct": model.gain_error_pct(curve),
        "dnl_min_lsb": float(dnl),
        "msb_dnl_lsb": model.msb_dnl_lsb(curve),
        "offset_mv": values["opamp_vos_mv"],
    }, curve


def statistics(rows, names):
    """{name: (mean, sigma, smallest, largest)} over the rows; sigma with n - 1."""
    if len(rows) < 2:
        raise model.ModelError("statistics need two samples at least")
    out = {}
    for name in names:
        x = np.array([row[name] for row in rows], dtype=float)
        out[name] = (float(x.mean()), float(x.std(ddof=1)), float(x.min()), float(x.max()))
    return out


def sample_records(folders):
    rows = [linearity(model.read(os.path.join(path, "model_params.txt")))[0] for path in folders]
    names = ["code_error_pct", "gain_err_pct", "dnl_min_lsb", "msb_dnl_lsb", "offset_mv"]
    return statistics(rows, names), rows


def crossing_records(folder, corners=CROSSINGS, bench="model"):
    """{corner: figures} at each crossing: the model's own from its parameters, and its gap to the
    transistor sweep that the same run made. The curves by corner are returned as well."""
    out, curves = {}, {}
    for corner in corners:
        run = os.path.join(folder, "spec", bench, corner)
        figures, curve = linearity(model.read(os.path.join(run, "model_params.txt")))
        swept = read_curve(os.path.join(run, "model_curve.csv"))
        sweep = [(w, v, theirs) for w, v, _, theirs in swept]
        figures["agreement_pct"] = model.agreement_pct(curve, sweep)[0]
        figures["sweep_code_error_pct"] = model.code_error_pct(sweep)
        out[corner], curves[corner] = figures, curve
    return out, curves


def write_crossing_curves(path, curves):
    """Code error in % FS at each weight and input, a column for each crossing."""
    corners = list(curves)
    table = {corner: {(w, v): (y - w / 256 * v) / model.FS * 100 for w, v, y in curve}
             for corner, curve in curves.items()}
    with open(path, "w") as handle:
        handle.write("w,vin_V," + ",".join(f"{corner}_pct" for corner in corners) + "\n")
        for v in (-1, 1):
            for w in WEIGHTS:
                handle.write(f"{w},{v}," + ",".join(f"{table[c][(w, v)]:.5f}" for c in corners) + "\n")


# --------------------------------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------------------------------
def report(samples, crossings):
    lines = [f"model over {SAMPLES} mismatch samples at tt (block decks of each sample)",
             f"{'figure':<18} {'mean':>9} {'sigma':>9} {'smallest':>9} {'largest':>9}"]
    for name, (mean, sigma, low, high) in samples.items():
        lines.append(f"{name:<18} {mean:9.4f} {sigma:9.4f} {low:9.4f} {high:9.4f}")
    lines += ["", "model at the crossings (block decks and transistor sweep of each crossing)",
              f"{'crossing':<12} {'code err':>9} {'at w':>5} {'vin':>4} {'gain err':>9} {'dnl min':>8}"
              f" {'msb dnl':>8} {'sweep':>7} {'gap':>7}"]
    for corner, f in crossings.items():
        lines.append(f"{corner:<12} {f['code_error_pct']:9.4f} {f['code_error_at_w']:5d} {f['code_error_at_vin']:4d}"
                     f" {f['gain_err_pct']:9.4f} {f['dnl_min_lsb']:8.4f} {f['msb_dnl_lsb']:8.4f}"
                     f" {f['sweep_code_error_pct']:7.4f} {f['agreement_pct']:7.4f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(
        prog="model_records.py",
        description="Model records outside CI: code error, gain error and DNL of all 511 weights over "
                    "the mismatch samples (mean and sigma), and the code-error curve at each crossing "
                    "with its gap to the transistor sweep. Exits 1 when a run or a file is missing "
                    "or garbled.")
    parser.add_argument("folder", help="folder of the runs: samples/ and crossings/ from signoff sim")
    args = parser.parse_args(argv[1:])

    try:
        samples, _ = sample_records(sample_folders(os.path.join(args.folder, "samples")))
        crossings, curves = crossing_records(os.path.join(args.folder, "crossings"))
        write_crossing_curves(os.path.join(args.folder, "crossings_curve.csv"), curves)
        text = report(samples, crossings)
        with open(os.path.join(args.folder, "records.txt"), "w") as handle:
            handle.write(text + "\n")
        print(text)
    except model.ModelError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
