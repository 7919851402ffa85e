#!/usr/bin/env python3
# ==================================================================================================
# measure.py  Figures of the multiplier benches from their tables
# ==================================================================================================
import argparse
import os
import sys

import numpy as np

FS = 1.0          # V, differential output full scale
LSB = FS / 256    # V


class MeasureError(Exception):
    """The input can't give the figure: missing, garbled, or a signal that never settles."""


# --- reading --------------------------------------------------------------------------------

def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames: {column name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table (did the deck run?)")
    with open(path) as handle:
        lines = [line for line in handle.read().split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, too few for a table")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: a line that is not numbers ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows with other than {len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"the table has no column {name} (it has {', '.join(table)})")


# --- static transfer ------------------------------------------------------------------------

def weight_bits(w):
    """(s, [m7 .. m0]) of a signed weight."""
    m = abs(int(w))
    if m > 255:
        raise MeasureError(f"weight {w} is outside -255..255")
    return int(w < 0), [(m >> k) & 1 for k in range(7, -1, -1)]


def dnl_steps(y):
    """Each step of a 511-point transfer (w = -255..255) in LSB of its end-point slope, less 1."""
    y = np.asarray(y, dtype=float)
    if len(y) != 511:
        raise MeasureError(f"a transfer needs 511 points (w = -255..255), not {len(y)}")
    slope = (y[-1] - y[0]) / 510
    if slope == 0:
        raise MeasureError("the transfer has no end-point slope")
    # A falling transfer (vin = -1 V) has negative steps and a negative slope, so its ratios are
    # positive too.
    return np.diff(y) / slope - 1


def dnl(y):
    """(smallest DNL in LSB of the end-point slope, the weight at the lower end of that step)."""
    steps = dnl_steps(y)
    k = int(np.argmin(steps))
    return float(steps[k]), k - 255


NEGATIVE_ZERO = -0.5   # the code value of s = 1, m = 0 in the code sweep


def measured_points(table):
    """The rows of a code sweep that are measured points (vj = 1 or 2). Each weight's forced point
    (vj = 0), where bench-side conductances hold the drivers, is dropped unread."""
    vj = column(table, "v(vj)")
    step = np.rint(vj)
    if np.max(np.abs(vj - step)) > 1e-6 or not set(step.tolist()) <= {0.0, 1.0, 2.0}:
        raise MeasureError("the inner step vj of the sweep is not 0, 1 or 2 at every point")
    forced, kept = step == 0, step > 0
    if 2 * np.count_nonzero(forced) != np.count_nonzero(kept):
        raise MeasureError(f"the sweep has {np.count_nonzero(forced)} forced points for {np.count_nonzero(kept)} measured ones, not one for two")
    return {name: values[kept] for name, values in table.items()}


def codes(table, vdd):
    """Figures of the code sweep: every weight -255..255 at vin = -1 V and +1 V, in any order, and
    negative zero (code -0.5) at both inputs, whose driver levels are checked and which is left out
    of the transfer. Forced points are dropped first."""
    table = measured_points(table)
    code, vin = column(table, "v(code)"), column(table, "v(vind)")
    outp, outn = column(table, "v(outp)"), column(table, "v(outn)")
    negz = np.abs(code - NEGATIVE_ZERO) < 1e-6
    if np.count_nonzero(negz) != 2 or len(vin) != 1024:
        raise MeasureError(f"the sweep has {len(vin)} points, {np.count_nonzero(negz)} at negative zero, not 2 x 512 with 2")
    w, v = np.rint(code).astype(int), np.rint(vin).astype(int)
    if np.max(np.abs(code - w)[~negz]) > 1e-6 or np.max(np.abs(vin - v)) > 1e-6:
        raise MeasureError("a weight or an input of the sweep is not a whole number")
    points = set(zip(w[~negz].tolist(), v[~negz].tolist()))
    if len(points) != 1022 or points != {(a, b) for a in range(-255, 256) for b in (-1, 1)}:
        raise MeasureError("the sweep does not hold each weight -255..255 once at vin = -1 V and once at +1 V")
    # every driver output on its rail and in the state that the point asks for
    lines = {"sgn": lambda s, m: s, "sgnb": lambda s, m: 1 - s, "en3": lambda s, m: 1, "en3b": lambda s, m: 0}
    for k in range(8):
        lines[f"b{k}"] = lambda s, m, k=k: m[7 - k]
        lines[f"bb{k}"] = lambda s, m, k=k: 1 - m[7 - k]
    levels = {name: column(table, f"v(xtop.xsplit.{name})") for name in lines}
    bad = []
    for i, weight in enumerate(w):
        s, m = (1, [0] * 8) if negz[i] else weight_bits(weight)
        for name, want in lines.items():
            if abs(levels[name][i] - want(s, m) * vdd) > 0.1 * vdd:
                bad.append((int(weight), int(v[i]), "negative zero" if negz[i] else name))
                break
    out = {"bad_points": len(bad)}
    if bad:
        return out, bad
    keep = ~negz
    w, v, outp, outn = w[keep], v[keep], outp[keep], outn[keep]
    y = outp - outn
    ideal = w / 256 * v
    err = np.abs(y - ideal) / FS * 100
    i = int(np.argmax(err))
    order = np.lexsort((w, v))                 # vin = -1 V first, each by weight
    fall, rise = y[order[:511]], y[order[511:]]
    d_fall, at_fall = dnl(fall)
    d_rise, at_rise = dnl(rise)
    half = (rise - fall) / 2
    d_half, _ = dnl(half)
    out.update({
        "code_error_pct": float(err[i]),
        "code_error_at_w": int(w[i]),
        "code_error_at_vin": int(v[i]),
        "dnl_min_lsb": min(d_fall, d_rise),
        "dnl_min_at_w": at_fall if d_fall < d_rise else at_rise,
        "dnl_gain_min_lsb": d_half,
        "gain_err_pct": float(((half[-1] - half[0]) / 2 / (255 / 256) - 1) * 100),
    })
    return out, [(int(w[k]), int(v[k]), float(y[k]), float(ideal[k])) for k in order]


# --- dynamic ---------------------------------------------------------------------------------

def settle_time(t, y, t0, target, tol):
    """Seconds from t0 until y last leaves target +- tol; error if it ends outside."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    after = t >= t0
    if not np.any(after):
        raise MeasureError(f"no sample after the edge at {t0:g} s")
    ta, ya = t[after], y[after]
    out = np.abs(ya - target) > tol
    if out[-1]:
        raise MeasureError(f"the signal ends {ya[-1] - target:+.4g} from its target {target:.4g}, outside +-{tol:g}: it never settles")
    if not np.any(out):
        return 0.0
    last = np.nonzero(out)[0][-1]
    # the crossing back into the band, by straight-line interpolation
    y1, y2, t1, t2 = ya[last] - target, ya[last + 1] - target, ta[last], ta[last + 1]
    edge = tol if y1 > 0 else -tol
    cross = t1 + (t2 - t1) * (y1 - edge) / (y1 - y2) if y1 != y2 else t2
    return float(cross - t0)


def window_mean(t, y, t1, t2):
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    inside = (t >= t1) & (t <= t2)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples between {t1:g} and {t2:g} s")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def glitch(t, y, t0, start, final):
    """How far y goes outside the band between its start and final values after t0 (V)."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    ya = y[t >= t0]
    lo, hi = min(start, final), max(start, final)
    return float(max(0.0, lo - ya.min(), ya.max() - hi))


def thd(t, y, f0, periods, harmonics=range(2, 6)):
    """THD in dBc of y over the last `periods` whole periods of f0 (a DFT on a uniform grid)."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    span = periods / f0
    if t[-1] - t[0] < span * 0.999:
        raise MeasureError(f"the record is {t[-1] - t[0]:g} s, shorter than {periods} periods")
    n = 64 * periods * (max(harmonics) + 1)
    grid = t[-1] - span + np.arange(n) * span / n
    u = np.interp(grid, t, y)
    spectrum = np.abs(np.fft.rfft(u - u.mean())) / n * 2
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(spectrum[h * periods] ** 2 for h in harmonics)
    return float(10 * np.log10(power / fundamental ** 2)), float(fundamental)


# --- response over weights ------------------------------------------------------------------

PHASE_LOW = 1e6           # Hz, where |H| must be near 1 (a weight that was not set fails there)
PHASE_AT = (5e6, 20e6)    # Hz
DELAY_AT = 5e6            # Hz, group delay by the points 1 MHz either side
FEEDTHROUGH_BAND = 20e6   # Hz
PHASE_CURVE_HEADER = "w,gain_5mhz,phase_5mhz_deg,gain_20mhz,phase_20mhz_deg,delay_5mhz_ns"


def read_weights(path):
    """The weights of a phase run, in the order that the deck ran them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such list (did the deck run?)")
    with open(path) as handle:
        words = handle.read().replace('"', " ").split()
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"{path}: a weight that is not a number ({error})") from None
    weights = [int(round(value)) for value in values]
    if any(abs(value - weight) > 1e-6 or abs(weight) > 255 for value, weight in zip(values, weights)):
        raise MeasureError(f"{path}: a weight that is not a whole number in -255..255")
    if len(set(weights)) != len(weights):
        raise MeasureError(f"{path}: a weight listed twice")
    if 0 not in weights or len(weights) < 3:
        raise MeasureError(f"{path}: the list needs w = 0 and at least two other weights")
    return weights


def frequency_index(frequency, target):
    k = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[k] - target) > 1e-6 * target:
        raise MeasureError(f"the sweep has no point at {target / 1e6:g} MHz")
    return k


def weight_responses(table, weights):
    """{w: (frequency, H)} with H = (outp - outn) / ((w/256)(inp - inn)), or the plain ratio
    (outp - outn)/(inp - inn) at w = 0. Each listed weight must hold one whole sweep."""
    w = column(table, "w")
    frequency = column(table, "frequency")
    out = column(table, "out_re") + 1j * column(table, "out_im")
    vin = column(table, "in_re") + 1j * column(table, "in_im")
    found = sorted(set(np.rint(w).astype(int).tolist()))
    if np.max(np.abs(w - np.rint(w))) > 1e-6:
        raise MeasureError("a weight in the table is not a whole number")
    if found != sorted(weights):
        missing = sorted(set(weights) - set(found))
        extra = sorted(set(found) - set(weights))
        raise MeasureError(f"the table's weights differ from the run's list (missing {missing[:8]}, not listed {extra[:8]})")
    grid = None
    responses = {}
    for weight in weights:
        rows = np.rint(w) == weight
        part = np.nonzero(rows)[0]
        if np.any(np.diff(part) != 1):
            raise MeasureError(f"w = {weight}: its rows are not one block")
        f = frequency[rows]
        if grid is None:
            grid = f
            if len(grid) < 3 or np.any(np.diff(grid) <= 0):
                raise MeasureError(f"w = {weight}: the frequencies do not rise")
        elif len(f) != len(grid) or np.max(np.abs(f - grid)) > 1e-6 * grid[-1]:
            raise MeasureError(f"w = {weight}: another frequency grid than w = {weights[0]} (a sweep run twice or cut short)")
        if np.any(np.abs(vin[rows]) == 0):
            raise MeasureError(f"w = {weight}: no input signal")
        ratio = out[rows] / vin[rows]
        responses[weight] = (f, ratio if weight == 0 else ratio / (weight / 256))
    return responses


def extreme(values):
    """(largest, its weight, smallest, its weight) of {w: value}; the first weight wins a tie."""
    high = max(values, key=lambda key: values[key])
    low = min(values, key=lambda key: values[key])
    return values[high], high, values[low], low


def phase(table, weights):
    """Figures of the response over the weights w != 0: the spreads of phase at 5 and 20 MHz, of
    gain at 20 MHz ((max |H| - min |H|)/max |H|) and of group delay at 5 MHz, with the weights at
    each extreme; and the feedthrough |outp - outn| / |inp - inn| at w = 0. Returns (figures,
    per-weight rows for the curve)."""
    responses = weight_responses(table, weights)
    frequency = responses[0][0]
    low = frequency_index(frequency, PHASE_LOW)
    at = [frequency_index(frequency, f) for f in PHASE_AT]
    delay = frequency_index(frequency, DELAY_AT)
    if delay == 0 or delay + 1 >= len(frequency):
        raise MeasureError(f"the sweep has no points either side of {DELAY_AT / 1e6:g} MHz")

    gain, angle, lag = {}, {}, {}
    for weight, (_, h) in responses.items():
        if weight == 0:
            continue
        if not 0.8 < abs(h[low]) < 1.2 or abs(np.angle(h[low], deg=True)) > 30:
            raise MeasureError(f"w = {weight}: H at {PHASE_LOW / 1e6:g} MHz is {abs(h[low]):.3f} at "
                               f"{np.angle(h[low], deg=True):+.1f} deg, not near 1 (was the weight set?)")
        degrees = np.degrees(np.unwrap(np.angle(h)))
        gain[weight] = np.abs(h)
        angle[weight] = degrees
        radians = np.radians(degrees)
        lag[weight] = -(radians[delay + 1] - radians[delay - 1]) / (2 * np.pi * (frequency[delay + 1] - frequency[delay - 1]))

    figures = {"phase_weights": len(gain)}
    for f, k in zip(PHASE_AT, at):
        name = f"{f / 1e6:.0f}mhz"
        high, high_w, least, least_w = extreme({weight: degrees[k] for weight, degrees in angle.items()})
        figures[f"phase_spread_{name}_deg"] = high - least
        figures[f"phase_{name}_max_deg"] = high
        figures[f"phase_{name}_max_at_w"] = high_w
        figures[f"phase_{name}_min_deg"] = least
        figures[f"phase_{name}_min_at_w"] = least_w
    k = at[1]
    high, high_w, least, least_w = extreme({weight: values[k] for weight, values in gain.items()})
    figures["gain_spread_20mhz_pct"] = (high - least) / high * 100
    figures["gain_20mhz_max"] = high
    figures["gain_20mhz_max_at_w"] = high_w
    figures["gain_20mhz_min"] = least
    figures["gain_20mhz_min_at_w"] = least_w
    high, high_w, least, least_w = extreme(lag)
    figures["delay_spread_5mhz_ns"] = (high - least) * 1e9
    figures["delay_5mhz_max_ns"] = high * 1e9
    figures["delay_5mhz_max_at_w"] = high_w
    figures["delay_5mhz_min_ns"] = least * 1e9
    figures["delay_5mhz_min_at_w"] = least_w

    # sign selector: the same magnitude of either sign
    pairs = {weight: angle[weight][at[0]] - angle[-weight][at[0]] for weight in angle if weight > 0 and -weight in angle}
    if pairs:
        worst = max(pairs, key=lambda weight: abs(pairs[weight]))
        figures["phase_sign_5mhz_deg"] = abs(pairs[worst])
        figures["phase_sign_5mhz_at_w"] = worst
    if 1 in pairs:
        figures["phase_sign_w1_5mhz_deg"] = pairs[1]

    # feedthrough at w = 0, worst over the band and at 20 MHz
    through = np.abs(responses[0][1])
    band = frequency <= FEEDTHROUGH_BAND * (1 + 1e-9)
    if np.any(through[band] <= 0):
        raise MeasureError("w = 0: an output of exactly zero, so no feedthrough to take")
    k = int(np.argmax(np.where(band, through, -1)))
    figures["feedthrough_w0_db"] = float(20 * np.log10(through[k]))
    figures["feedthrough_w0_at_mhz"] = float(frequency[k] / 1e6)
    figures["feedthrough_w0_20mhz_db"] = float(20 * np.log10(through[at[1]]))

    rows = [(weight, float(gain[weight][at[0]]), float(angle[weight][at[0]]), float(gain[weight][at[1]]),
             float(angle[weight][at[1]]), float(lag[weight] * 1e9)) for weight in sorted(gain)]
    return {name: float(value) if not isinstance(value, int) else value for name, value in figures.items()}, rows


# --- benches ---------------------------------------------------------------------------------

def _env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"${name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"${name} = {value!r} is not a number") from None


def run_codes(folder):
    table = read_table(os.path.join(folder, "codes.dat"))
    figures, detail = codes(table, _env_float("SIGNOFF_VDD"))
    if figures["bad_points"]:
        for code, vin, name in detail[:10]:
            print(f"bad point: w = {code}, vin = {vin} V: driver output {name} off its rail or state", file=sys.stderr)
        emit(figures)
        raise MeasureError(f"{figures['bad_points']} points with a driver off its rail or in the wrong state")
    with open(os.path.join(folder, "codes_curve.csv"), "w") as handle:
        handle.write("w,vin_V,out_V,ideal_V,error_pct_fs\n")
        for code, vin, y, ideal in detail:
            handle.write(f"{code},{vin},{y:.7f},{ideal:.7f},{(y - ideal) / FS * 100:.5f}\n")
    return figures


def run_thd(folder):
    table = read_table(os.path.join(folder, "thd.dat"))
    t = next(iter(table.values()))
    y = column(table, "v(outp)") - column(table, "v(outn)")
    value, amplitude = thd(t, y, 5e6, 4)
    return {"thd_dbc": value, "thd_fund_vpk": amplitude}


def run_step(folder):
    table = read_table(os.path.join(folder, "step.dat"))
    t = next(iter(table.values()))
    y = column(table, "v(outp)") - column(table, "v(outn)")
    t0 = 100e-9                                   # the edge of the weight lines at the bench side
    start = window_mean(t, y, 60e-9, 99e-9)
    final = window_mean(t, y, t[-1] - 100e-9, t[-1])
    return {"settle_ns": settle_time(t, y, t0, final, 0.005 * FS) * 1e9,
            "glitch_mv": glitch(t, y, t0, start, final) * 1e3,
            "step_final_v": final}


def side_settle(t, outp, outn, vcm, product, t0, tol):
    """Settling of the output to the product: the difference to its final value, and each side
    to VCM +- half the ideal product, so that outputs stuck together away from VCM never count
    as settled. Returns seconds."""
    diff = outp - outn
    final = window_mean(t, diff, t[-1] - 50e-9, t[-1])
    return max(settle_time(t, diff, t0, final, tol),
               settle_time(t, outp, t0, vcm + product / 2, tol),
               settle_time(t, outn, t0, vcm - product / 2, tol))


def cm_excursion(t, outp, outn, vcm, t0):
    """Largest |(outp + outn)/2 - vcm| from t0 on, against the vcm sample of the same instant (V)."""
    t = np.asarray(t, dtype=float)
    after = t >= t0
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"fewer than 2 samples after the edge at {t0:g} s")
    common = (np.asarray(outp, dtype=float) + np.asarray(outn, dtype=float)) / 2 - np.asarray(vcm, dtype=float)
    return float(np.max(np.abs(common[after])))


def run_wake(folder):
    figures = {}
    worst = None
    worst_cm = None
    for w in (255, 0):
        table = read_table(os.path.join(folder, f"wake_{w}.dat"))
        t = next(iter(table.values()))
        outp, outn, vcm = column(table, "v(outp)"), column(table, "v(outn)"), column(table, "v(vcm)")
        t0 = 1e-6                                 # the enable edge at the bench side
        vcm_final = window_mean(t, vcm, t[-1] - 50e-9, t[-1])
        seconds = side_settle(t, outp, outn, vcm_final, w / 256 * 1.0, t0, 0.01 * FS)
        figures[f"wake_ns_w{w}"] = seconds * 1e9
        worst = seconds if worst is None else max(worst, seconds)
        excursion = cm_excursion(t, outp, outn, vcm, t0)
        figures[f"vcm_excursion_v_w{w}"] = excursion
        worst_cm = excursion if worst_cm is None else max(worst_cm, excursion)
    figures["wake_ns"] = worst * 1e9
    figures["vcm_excursion_v"] = worst_cm
    return figures


def run_startup(folder):
    figures = {}
    worst = None
    for name, w in (("vdd_first_w0", 0), ("logic_first_w0", 0), ("vdd_first_w255", 255), ("logic_first_w255", 255)):
        table = read_table(os.path.join(folder, f"startup_{name}.dat"))
        t = next(iter(table.values()))
        outp, outn, vcm = column(table, "v(outp)"), column(table, "v(outn)"), column(table, "v(vcm)")
        vcm_final = window_mean(t, vcm, t[-1] - 50e-9, t[-1])
        seconds = side_settle(t, outp, outn, vcm_final, w / 256 * 1.0, 0.0, 0.01 * FS)
        figures[f"startup_us_{name}"] = seconds * 1e6
        worst = seconds if worst is None else max(worst, seconds)
    figures["startup_us"] = worst * 1e6
    return figures


def run_phase(folder):
    weights = read_weights(os.path.join(folder, "phase_weights.txt"))
    table = read_table(os.path.join(folder, "phase.dat"))
    figures, rows = phase(table, weights)
    with open(os.path.join(folder, "phase_curve.csv"), "w") as handle:
        handle.write(PHASE_CURVE_HEADER + "\n")
        for weight, gain_5, phase_5, gain_20, phase_20, delay in rows:
            handle.write(f"{weight},{gain_5:.6f},{phase_5:.4f},{gain_20:.6f},{phase_20:.4f},{delay:.5f}\n")
    return figures


RECORD_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RECORD_FIGURES = ("phase_spread_5mhz_deg", "phase_spread_20mhz_deg", "gain_spread_20mhz_pct", "delay_spread_5mhz_ns",
                  "phase_sign_5mhz_deg", "feedthrough_w0_db")


def phase_record(run, corners=RECORD_CORNERS):
    """The CI subset's figures against the full sweep's at each corner, from a run of make
    phase-records (points CORNER_all_weights_0.0 and CORNER_all_weights_1.0). Returns
    {corner: (subset figures, full figures, the subset's count of weights w != 0)}."""
    spec = os.path.join(run, "spec", "phase")
    record = {}
    for corner in corners:
        found = []
        for point in ("0.0", "1.0"):
            folder = os.path.join(spec, f"{corner}_all_weights_{point}")
            if not os.path.isdir(folder):
                raise MeasureError(f"{folder}: no such folder (was make phase-records run at {corner}?)")
            weights = read_weights(os.path.join(folder, "phase_weights.txt"))
            figures, _ = phase(read_table(os.path.join(folder, "phase.dat")), weights)
            found.append((weights, figures))
        (subset, subset_figures), (full, full_figures) = found
        if sorted(full) != list(range(-255, 256)):
            raise MeasureError(f"{corner}: the full sweep does not hold every weight -255..255")
        record[corner] = (subset_figures, full_figures, len(subset) - 1)
    return record


def print_record(record):
    print(f"{'corner':8} {'figure':24} {'subset':>10} {'full':>10}")
    for corner, (subset, full, count) in record.items():
        for name in RECORD_FIGURES:
            values = [f"{figures[name]:10.4g}" if name in figures else f"{'-':>10}" for figures in (subset, full)]
            print(f"{corner:8} {name:24} {values[0]} {values[1]}")
        for name in ("phase_5mhz_min", "phase_5mhz_max", "phase_20mhz_min", "phase_20mhz_max",
                     "gain_20mhz_min", "gain_20mhz_max"):
            print(f"{corner:8} {name + '_at_w':24} {subset[name + '_at_w']:10d} {full[name + '_at_w']:10d}")
        print(f"{corner:8} {'subset_weights':24} {count:10d} {510:10d}")


def worst_points(path, count=5):
    """The points of a code-error curve (as run_codes writes it) with the largest |error|."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such curve")
    with open(path) as handle:
        lines = handle.read().strip().split("\n")
    if not lines or lines[0] != "w,vin_V,out_V,ideal_V,error_pct_fs":
        raise MeasureError(f"{path}: not a code-error curve")
    try:
        rows = [(int(w), float(vin), float(err)) for w, vin, _, _, err in (line.split(",") for line in lines[1:])]
    except ValueError as error:
        raise MeasureError(f"{path}: a garbled line ({error})") from None
    if len(rows) != 1022:
        raise MeasureError(f"{path}: {len(rows)} points, not 1022")
    return sorted(rows, key=lambda row: -abs(row[2]))[:count]


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


BENCHES = {"codes": run_codes, "thd": run_thd, "step": run_step, "wake": run_wake, "startup": run_startup,
           "phase": run_phase}


def main(argv):
    parser = argparse.ArgumentParser(
        prog="measure.py",
        description="Figures of a bench from the table that its deck writes, printed as "
                    "'name = value'. A table that can't give a figure is an error (exit 1).")
    parser.add_argument("bench", choices=[*BENCHES, "worst", "phase-record"],
                        help="the bench, worst for the five worst points of a code-error curve, or "
                             "phase-record for the CI subset against the full sweep of make phase-records")
    parser.add_argument("path", nargs="?",
                        help="the bench's run folder (default $SIGNOFF_DIR), or the curve for worst")
    args = parser.parse_args(argv[1:])

    if args.bench == "worst":
        if args.path is None:
            parser.error("worst needs a code-error curve")
        try:
            for w, vin, err in worst_points(args.path):
                print(f"w = {w:+4d}, vin = {vin:+.0f} V: error {err:+.4f} % FS")
        except MeasureError as error:
            print(f"measure worst: {error}", file=sys.stderr)
            return 1
        return 0

    if args.bench == "phase-record":
        try:
            print_record(phase_record(args.path or "build/phase_records"))
        except MeasureError as error:
            print(f"measure phase-record: {error}", file=sys.stderr)
            return 1
        return 0

    folder = args.path if args.path is not None else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no folder given and $SIGNOFF_DIR is not set")
        emit(BENCHES[args.bench](folder))
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
