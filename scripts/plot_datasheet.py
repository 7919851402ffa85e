#!/usr/bin/env python3
# ==================================================================================================
# plot_datasheet.py  Datasheet curves from a signoff run folder
# ==================================================================================================
import argparse
import glob
import os
import re
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

FS = measure.FS
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE = (6.4, 3.6)     # in
DPI = 100

CODE_ERROR_MAX = 0.5  # % FS
DNL_MIN = -0.5        # LSB
BANDWIDTH_MIN = 20e6  # Hz
SETTLE_BAND = 0.5     # % FS
SETTLE_MAX = 100      # ns
WAKE_MAX = 300        # ns
WAKE_CM_MAX = 0.7     # V, the project's own row wake_cm_excursion

WAKE_EDGE = 1e-6      # s, enable edge at the bench side
STEP_EDGE = 100e-9    # s, weight lines at the bench side
CURVE_HEADER = "w,vin_V,out_V,ideal_V,error_pct_fs"


class PlotError(Exception):
    """A file that a plot needs is missing or garbled."""


# --- run folder ------------------------------------------------------------------------------

def spec_folder(run):
    """The folder that holds BENCH/POINT: the run folder's spec/, or the run folder itself."""
    if os.path.isdir(os.path.join(run, "spec")):
        return os.path.join(run, "spec")
    if os.path.isdir(run) and os.path.isfile(os.path.join(run, "values.csv")):
        return run
    raise PlotError(f"{run}: not a signoff run folder (no spec/ in it, and no values.csv)")


def point_folder(spec, bench, point):
    folder = os.path.join(spec, bench, point)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such folder (was bench {bench} run at {point}?)")
    return folder


def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    return path


def samples(spec, bench, corner="tt"):
    """Mismatch sample folders of a bench at a corner, by sample number."""
    found = []
    for folder in glob.glob(os.path.join(spec, bench, f"{corner}_sample_*")):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", os.path.basename(folder))
        if match and os.path.isdir(folder):
            found.append((int(match[1]), folder))
    return sorted(found)


def conditions(folder, corner):
    """'ss_hot (ss, 2.97 V, 85 C)' from the first line of a run's deck."""
    path = need(os.path.join(folder, "run.sp"))
    with open(path) as handle:
        first = handle.readline().strip()
    match = re.fullmatch(r"\*\s*run at (\w+), ([-\d.]+ V), ([-\d.]+ C)(,.*)?", first)
    if not match:
        raise PlotError(f"{path}: first line {first!r} is not '* run at PROCESS, VDD V, TEMP C'")
    process, supply, temperature = match[1], match[2], match[3]
    return f"{corner} ({supply}, {temperature})" if process == corner else f"{corner} ({process}, {supply}, {temperature})"


def netlist_kind(folders):
    """Which cells were simulated from their extracted layout, from each run's cells.spice."""
    kinds = set()
    for folder in folders:
        path = need(os.path.join(folder, "cells.spice"))
        with open(path) as handle:
            text = handle.read()
        if not text.startswith("* The cells of bench"):
            raise PlotError(f"{path}: not a bench's cell list")
        extracted = sorted(set(re.findall(r"(?m)^\*\s*(\S+), extracted", text)))
        kinds.add(f"extracted {', '.join(extracted)}, other blocks schematic" if extracted else "schematic")
    return "; ".join(sorted(kinds))


# --- readers ---------------------------------------------------------------------------------

def read_table(path):
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def column(table, name, path):
    try:
        return measure.column(table, name)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def read_curve(path):
    """A code-error curve as measure.py codes writes it: {vin: (weights, outputs V, errors % FS)},
    each by weight -255..255."""
    with open(need(path)) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != CURVE_HEADER:
        raise PlotError(f"{path}: not a code-error curve (header {lines[0] if lines else 'missing'!r})")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: a line that is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape != (1022, 5):
        raise PlotError(f"{path}: {len(lines) - 1} points, or rows other than 5 columns, not 1022 x 5")
    if not np.all(np.isfinite(rows)):
        raise PlotError(f"{path}: a value that is not finite")
    curve = {}
    for vin in (-1, 1):
        part = rows[rows[:, 1] == vin]
        part = part[np.argsort(part[:, 0])]
        if not np.array_equal(part[:, 0], np.arange(-255, 256)):
            raise PlotError(f"{path}: the points at vin = {vin:+d} V are not each weight -255..255 once")
        curve[vin] = (part[:, 0].astype(int), part[:, 2], part[:, 4])
    return curve


def dnl_steps(y):
    """Each step of a 511-point transfer in LSB of its end-point slope, less 1 (measure.dnl_steps)."""
    try:
        return measure.dnl_steps(y)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def worse_steps(curve):
    """DNL of each step, the worse of the +1 V and -1 V inputs."""
    return np.minimum(dnl_steps(curve[1][1]), dnl_steps(curve[-1][1]))


def worst_dnl(curve):
    return float(worse_steps(curve).min())


def read_ac(path):
    """(frequency Hz, gain dB re 1 kHz) of ac.dat."""
    table = read_table(need(path))
    frequency, gain = column(table, "frequency", path), column(table, "gn", path)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PlotError(f"{path}: the frequencies do not rise from above 0")
    return frequency, gain


def bandwidth(frequency, gain):
    """First -3 dB crossing, interpolated in log frequency."""
    below = np.nonzero(gain <= -3)[0]
    if len(below) == 0 or below[0] == 0:
        raise PlotError("the response never falls through -3 dB from above")
    k = below[0]
    share = (gain[k - 1] + 3) / (gain[k - 1] - gain[k])
    return float(10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1])))


def read_phase_curve(path):
    """{name: array} of a phase_curve.csv as measure.py phase writes it, by weight."""
    with open(need(path)) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != measure.PHASE_CURVE_HEADER:
        raise PlotError(f"{path}: not a phase curve (header {lines[0] if lines else 'missing'!r})")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: a line that is not numbers ({error})") from None
    names = measure.PHASE_CURVE_HEADER.split(",")
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise PlotError(f"{path}: fewer than 2 weights, or rows other than {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise PlotError(f"{path}: a value that is not finite")
    weights = rows[:, 0]
    if np.any(weights != np.rint(weights)) or np.any(weights == 0) or np.any(np.abs(weights) > 255) \
            or len(set(weights.tolist())) != len(weights):
        raise PlotError(f"{path}: the weights are not distinct whole numbers in -255..255 without 0")
    rows = rows[np.argsort(weights)]
    return {name: rows[:, i] for i, name in enumerate(names)}


def read_transient(path, names):
    """(time s, {name: values}) of a wrdata table."""
    table = read_table(need(path))
    time = next(iter(table.values()))
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: time runs backwards")
    return time, {name: column(table, f"v({name})", path) for name in names}


def wake_ns(folder):
    """The wake figure of a corner, worst of its weights, as the wake bench's post script takes it."""
    try:
        return measure.run_wake(folder)["wake_ns"]
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None


def slowest(figures):
    """The key of the largest value."""
    if not figures:
        raise PlotError("no figures to pick the worst from")
    return max(figures, key=lambda key: figures[key])


# --- figures ---------------------------------------------------------------------------------

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 0.9})


def save(figure, path, title, run_label, kind, legend_from=None, markerscale=1):
    """Title on top, the source in small type along the bottom edge, and the corners' legend
    above it when LEGEND_FROM is given."""
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, f"run: {run_label}. Netlist: {kind}.", fontsize=6.5, color="dimgrey",
                ha="left", va="bottom")
    bottom = 0.04
    if legend_from is not None:
        handles, labels = legend_from.get_legend_handles_labels()
        figure.legend(handles, labels, loc="lower center", ncol=2, frameon=False, bbox_to_anchor=(0.5, 0.035),
                      markerscale=markerscale)
        bottom = 0.14
    figure.tight_layout(rect=(0, bottom, 1, 1))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True},
                   metadata={"Software": "scripts/plot_datasheet.py", "Source": f"run: {run_label}. Netlist: {kind}."})
    plt.close(figure)
    print(f"plot_datasheet: {path} ({os.path.getsize(path) // 1024} kB)")


def colour(corner):
    return COLOURS.get(corner)


def reach(values, least):
    """An axis bound that shows every value: LEAST, or past the farthest value by a tenth."""
    farthest = float(np.max(np.abs(np.concatenate([np.ravel(part) for part in values]))))
    return max(least, 1.1 * farthest)


def weight_axis(axes):
    axes.set_xlim(-256, 256)
    axes.set_xticks([-255, -128, 0, 128, 255])


def plot_code_error(spec, corners, out, run_label):
    folders = {corner: point_folder(spec, "codes", corner) for corner in corners}
    curves = {corner: read_curve(os.path.join(folder, "codes_curve.csv")) for corner, folder in folders.items()}
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, vin in zip(axes, (1, -1)):
        for corner in corners:
            weights, _, error = curves[corner][vin]
            ax.plot(weights, error, color=colour(corner), label=conditions(folders[corner], corner))
        for bound in (-CODE_ERROR_MAX, CODE_ERROR_MAX):
            ax.axhline(bound, color="grey", lw=0.8, ls="--")
        ax.set_title(f"vin = {vin:+d} V")
        ax.set_xlabel("weight")
        weight_axis(ax)
        ax.grid(alpha=0.3)
    bound = reach([curves[corner][vin][2] for corner in corners for vin in (1, -1)], 0.6)
    axes[0].set_ylabel("code error (% FS)")
    axes[0].set_ylim(-bound, bound)
    save(figure, os.path.join(out, "code_error.png"), f"Code error against weight ({CODE_ERROR_MAX} % FS dashed)",
         run_label, netlist_kind(folders.values()), legend_from=axes[0])


def plot_dnl(spec, corners, out, run_label):
    """Nominal DNL at every corner, and the worst of each mismatch sample at the first corner."""
    folders = {corner: point_folder(spec, "codes", corner) for corner in corners}
    nominal = {corner: worse_steps(read_curve(os.path.join(folder, "codes_curve.csv")))
               for corner, folder in folders.items()}
    drawn = samples(spec, "codes", corners[0])
    if not drawn:
        raise PlotError(f"{os.path.join(spec, 'codes')}: no mismatch samples at {corners[0]} "
                        f"({corners[0]}_sample_N), which the DNL row is judged on")
    worst = [(number, worst_dnl(read_curve(os.path.join(path, "codes_curve.csv")))) for number, path in drawn]
    numbers, values = zip(*worst)

    every = np.concatenate([*nominal.values(), values])
    lowest = -reach([np.minimum(every, 0)], 0.6)
    highest = reach([np.maximum(every, 0)], 0.3)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [2, 1]})

    for order, corner in enumerate(corners):
        left.plot(np.arange(-255, 255), nominal[corner], lw=0.7, color=colour(corner),
                  label=conditions(folders[corner], corner), zorder=3 if order == 0 else 2)
    left.axhline(DNL_MIN, color="grey", lw=0.8, ls="--")

    # the lowest nominal step named, since at this scale it sits on the limit line
    low_corner = min(corners, key=lambda corner: nominal[corner].min())
    low = nominal[low_corner].min()
    places = np.nonzero(nominal[low_corner] <= low + 1e-3)[0]
    where = " and ".join(f"{k - 255}/{k - 254}" for k in places[:2]) + (" and more" if len(places) > 2 else "")
    left.annotate(f"{low_corner}: {low:.3f} LSB at {where}", xy=(places[0] - 255, low), xytext=(12, -2),
                  textcoords="offset points", fontsize=7, va="top")
    left.set_xlabel("weight (lower end of the step)")
    left.set_ylabel("DNL, worse of vin = ±1 V (LSB)")
    weight_axis(left)
    left.set_ylim(lowest, highest)
    left.set_title("nominal, every corner")
    left.grid(alpha=0.3)

    right.plot(numbers, values, "o", ms=3, color=colour(corners[0]))
    right.axhline(DNL_MIN, color="grey", lw=0.8, ls="--")
    right.set_xlabel("mismatch sample")
    right.set_ylabel("worst step (LSB)")
    right.set_ylim(lowest, highest)
    worst_number, worst_value = min(worst, key=lambda pair: pair[1])
    right.set_title(f"{len(worst)} samples at {corners[0]}\nworst {worst_value:.3f} LSB (sample {worst_number})")
    right.grid(alpha=0.3)

    save(figure, os.path.join(out, "dnl.png"), f"DNL against weight ({DNL_MIN} LSB dashed)", run_label,
         netlist_kind([*folders.values(), *(path for _, path in drawn)]), legend_from=left)


def plot_ac(spec, corners, out, run_label):
    folders = {corner: point_folder(spec, "ac", corner) for corner in corners}
    figure, ax = plt.subplots(figsize=SIZE)
    for corner, folder in folders.items():
        frequency, gain = read_ac(os.path.join(folder, "ac.dat"))
        f3 = bandwidth(frequency, gain)
        ax.semilogx(frequency, gain, color=colour(corner), label=f"{conditions(folder, corner)}: {f3 / 1e6:.1f} MHz")
    ax.axhline(-3, color="grey", lw=0.8, ls=":")
    ax.axvline(BANDWIDTH_MIN, color="grey", lw=0.8, ls="--")
    ax.set_xlim(1e5, 1e9)
    ax.set_ylim(-20, 3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain re 1 kHz (dB)")
    ax.legend(loc="lower left", title="-3 dB bandwidth")
    ax.grid(alpha=0.3, which="both")
    save(figure, os.path.join(out, "frequency_response.png"),
         "Differential response at weight +255, 2 pF load (-3 dB dotted, 20 MHz dashed)", run_label,
         netlist_kind(folders.values()))


def plot_wake(spec, corners, out, run_label):
    folders = {corner: point_folder(spec, "wake", corner) for corner in corners}
    figures = {corner: wake_ns(folder) for corner, folder in folders.items()}
    worst = slowest(figures)
    shown = [corners[0]] + ([worst] if worst != corners[0] else [])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for corner in shown:
        for weight, style in ((255, "-"), (0, "--")):
            time, wave = read_transient(os.path.join(folders[corner], f"wake_{weight}.dat"), ("outp", "outn", "vcm"))
            ns = (time - WAKE_EDGE) * 1e9
            label = f"{conditions(folders[corner], corner)}, w = {weight}"
            top.plot(ns, wave["outp"] - wave["outn"], ls=style, color=colour(corner), label=label)
            bottom.plot(ns, (wave["outp"] + wave["outn"]) / 2 - wave["vcm"], ls=style, color=colour(corner))
    for ax in (top, bottom):
        ax.axvline(WAKE_MAX, color="grey", lw=0.8, ls=":")
        ax.grid(alpha=0.3)
    for bound in (-WAKE_CM_MAX, WAKE_CM_MAX):
        bottom.axhline(bound, color="grey", lw=0.8, ls="--")
    top.set_ylabel("outp - outn (V)")
    bottom.set_ylabel("output common mode\nless VCM (V)")
    bottom.set_xlabel("time from the enable edge (ns)")
    bottom.set_xlim(-50, 350)
    bottom.set_ylim(-0.9, 0.9)
    top.legend(loc="center right")
    times = ", ".join(f"{corner} {figures[corner]:.0f} ns" for corner in shown)
    top.set_title(f"wake time {times} ({WAKE_MAX} ns dotted)")
    bottom.set_title(f"common-mode excursion ({WAKE_CM_MAX} V dashed)")
    save(figure, os.path.join(out, "wake.png"), "Wake from sleep at vin = +1 V", run_label,
         netlist_kind(folders[corner] for corner in shown))


def plot_update(spec, corners, out, run_label):
    folders = {corner: point_folder(spec, "step", corner) for corner in corners}
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner, folder in folders.items():
        time, wave = read_transient(os.path.join(folder, "step.dat"), ("outp", "outn"))
        y = wave["outp"] - wave["outn"]
        try:
            final = measure.window_mean(time, y, time[-1] - 100e-9, time[-1])
        except measure.MeasureError as error:
            raise PlotError(f"{folder}/step.dat: {error}") from None
        ns = (time - STEP_EDGE) * 1e9
        left.plot(ns, y, color=colour(corner), label=conditions(folder, corner))
        right.plot(ns, (y - final) / FS * 100, color=colour(corner))

    left.set_xlim(-20, 150)
    left.set_xlabel("time from the weight edge (ns)")
    left.set_ylabel("outp - outn (V)")
    left.set_title("full step")
    left.legend(loc="lower right")
    left.grid(alpha=0.3)

    for bound in (-SETTLE_BAND, SETTLE_BAND):
        right.axhline(bound, color="grey", lw=0.8, ls=":")
    right.axvline(SETTLE_MAX, color="grey", lw=0.8, ls="--")
    right.set_xlim(0, 150)
    right.set_ylim(-2, 2)
    right.set_xlabel("time from the weight edge (ns)")
    right.set_ylabel("output less final (% FS)")
    right.set_title(f"settling ({SETTLE_BAND} % FS dotted, {SETTLE_MAX} ns dashed)")
    right.grid(alpha=0.3)

    save(figure, os.path.join(out, "weight_update.png"), "Weight update 0 to +128 at vin = +1 V", run_label,
         netlist_kind(folders.values()))


def plot_serial(spec, corners, out, run_label):
    if not os.path.isdir(os.path.join(spec, "serial")):
        print("plot_datasheet: the run has no serial bench, so serial_load.png is not made")
        return
    folder = point_folder(spec, "serial", corners[0])
    time, wave = read_transient(os.path.join(folder, "serial.dat"), ("outp", "outn", "s", "m7", "m0"))
    figure, ax = plt.subplots(figsize=SIZE)
    ax.plot(time * 1e6, wave["outp"] - wave["outn"], color="black", label="outp - outn")

    # logic lines drawn as traces below the output, each scaled to its own high level
    for offset, name in enumerate(("s", "m7", "m0")):
        line = wave[name]
        high = max(float(np.max(line)), 1e-3)
        ax.plot(time * 1e6, -1.3 - 0.35 * offset + 0.25 * line / high, lw=0.7, label=f"{name} (logic, scaled)")

    ax.set_xlabel("time (us)")
    ax.set_ylabel("outp - outn (V)")
    ax.set_ylim(-2.2, 1.1)
    ax.grid(alpha=0.3)
    save(figure, os.path.join(out, "serial_load.png"),
         f"Serial loads of +178 and -77 at 1 MHz, vin stepped ±1 V, {conditions(folder, corners[0])}", run_label,
         netlist_kind([folder]), legend_from=ax)


FULL_SWEEP = "all_weights_1.0"   # the point name of the phase bench at all 511 weights


def phase_folders(spec, corners):
    """The phase bench's folder at each corner: the full sweep where the run holds it, else the
    CI subset."""
    folders = {}
    for corner in corners:
        full = os.path.join(spec, "phase", f"{corner}_{FULL_SWEEP}")
        folders[corner] = full if os.path.isdir(full) else point_folder(spec, "phase", corner)
    return folders


def plot_phase(spec, corners, out, run_label):
    folders = phase_folders(spec, corners)
    curves = {corner: read_phase_curve(os.path.join(folder, "phase_curve.csv")) for corner, folder in folders.items()}
    counts = sorted({len(curve["w"]) for curve in curves.values()})
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.8), sharex=True)
    panels = ((5, "gain_5mhz", "phase_5mhz_deg"), (20, "gain_20mhz", "phase_20mhz_deg"))
    for corner in corners:
        curve = curves[corner]
        spreads = [curve[angle].max() - curve[angle].min() for _, _, angle in panels]
        # unsmoothed dots keep the PNG small at 510 weights a corner
        style = {"ls": "none", "marker": "o", "ms": 1.2 if len(curve["w"]) > 100 else 3, "mew": 0,
                 "color": colour(corner), "antialiased": False}
        label = f"{conditions(folders[corner], corner)}: spread {spreads[0]:.1f} and {spreads[1]:.1f} deg"
        for column_index, (_, gain, angle) in enumerate(panels):
            axes[0][column_index].plot(curve["w"], curve[gain], label=label, **style)
            axes[1][column_index].plot(curve["w"], curve[angle], **style)
    for column_index, (megahertz, _, _) in enumerate(panels):
        top, bottom = axes[0][column_index], axes[1][column_index]
        top.set_title(f"{megahertz} MHz")
        top.set_ylabel("|H|")
        bottom.set_ylabel("phase of H (deg)")
        bottom.set_xlabel("weight")
        for ax in (top, bottom):
            weight_axis(ax)
            ax.grid(alpha=0.3)
    weights = " or ".join(str(count) for count in counts)
    save(figure, os.path.join(out, "phase_response.png"),
         f"H = (outp - outn) / ((w/256)(inp - inn)) at {weights} weights w ≠ 0, phase spread at 5 and 20 MHz",
         run_label, netlist_kind(folders.values()), legend_from=axes[0][0], markerscale=4)
    sources = ", ".join(f"{corner} {'full sweep' if folder.endswith(FULL_SWEEP) else 'CI subset'}"
                        for corner, folder in folders.items())
    print(f"plot_datasheet: phase_response.png from {sources}")


PLOTS = {
    "codes": plot_code_error,
    "dnl": plot_dnl,
    "ac": plot_ac,
    "wake": plot_wake,
    "update": plot_update,
    "serial": plot_serial,
    "phase": plot_phase,
}


def has_full_sweep(run, corners):
    if not run or not os.path.isdir(os.path.join(run, "spec", "phase")):
        return False
    return all(os.path.isdir(os.path.join(run, "spec", "phase", f"{corner}_{FULL_SWEEP}")) for corner in corners)


def main(argv):
    parser = argparse.ArgumentParser(
        prog="plot_datasheet.py",
        description="The datasheet's plots from the tables that the benches wrote in a signoff run "
                    "folder (OUT/spec/BENCH/POINT, as signoff run and signoff sim --out both lay it "
                    "out). A missing or garbled table is an error (exit 1).")
    parser.add_argument("run", nargs="?", default="build/signoff/multiplier",
                        help="the run folder or its spec folder (default build/signoff/multiplier)")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files (default doc/img)")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners, the typical one first (default tt,ss_hot,ss_cold,ff_cold)")
    parser.add_argument("--label", help="the run's name in the titles (default the run folder)")
    parser.add_argument("--only", help="some of the plots: " + ",".join(PLOTS))
    parser.add_argument("--phase-record", default="build/phase_records",
                        help="the run of make phase-records, whose full sweep the phase plot takes "
                             "where it holds every corner (default build/phase_records); "
                             "otherwise the plot takes the run's CI subset")
    args = parser.parse_args(argv[1:])

    corners = [corner for corner in args.corners.split(",") if corner]
    chosen = args.only.split(",") if args.only else list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not corners:
        parser.error(f"unknown plots {', '.join(unknown)}" if unknown else "no corners")
    label = args.label or os.path.normpath(args.run)
    try:
        spec = spec_folder(args.run)
        for name in chosen:
            if name == "phase" and has_full_sweep(args.phase_record, corners):
                PLOTS[name](spec_folder(args.phase_record), corners, args.out,
                            f"make phase-records ({os.path.normpath(args.phase_record)})")
                continue
            PLOTS[name](spec, corners, args.out, label)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
