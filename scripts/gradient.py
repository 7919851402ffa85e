#!/usr/bin/env python3
# ==================================================================================================
# gradient.py  code-error change under a linear rppd gradient
# ==================================================================================================
import argparse
import json
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
import model  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.multiplier import LEVELS  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "mul_core.gds")
GRADIENT = 0.01                # per mm of the sheet resistance, along x and along y apart
BODY = (128, 0)                # PolyRes: the body of each rppd, inside its PCell
TEXT = (63, 0)                 # the body's element name, at its centre in the top cell
DUMMY = "dummy"
READ_SECONDS = 120
PREFIXES = ("arm_", "leg_", "term_", "fb_")


# --------------------------------------------------------------------------------------------------
# Drawn bodies (run under the Python with the klayout module)
# --------------------------------------------------------------------------------------------------
def drawn(path):
    """{"bodies": [[x1, y1, x2, y2]], "labels": [[name, x, y]]} in um: every rppd body of the top
    cell and below, and the TEXT labels of the top cell itself (the PCells carry texts of their own
    on the same layer)."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    bodies, labels = [], []
    body = layout.find_layer(*BODY)
    if body is not None:
        shapes = top.begin_shapes_rec(body)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            bodies.append([box.left * layout.dbu, box.bottom * layout.dbu,
                           box.right * layout.dbu, box.top * layout.dbu])
            shapes.next()
    text = layout.find_layer(*TEXT)
    if text is not None:
        for shape in top.shapes(text).each():
            if shape.is_text():
                point = shape.text_trans.disp
                labels.append([shape.text_string, point.x * layout.dbu, point.y * layout.dbu])
    return {"bodies": bodies, "labels": labels}


def read_drawn(path, python=None):
    """The drawn bodies and labels of a GDS, read by $PYTHON_EXE (or python)."""
    python = python or os.environ.get("PYTHON_EXE")
    if not python:
        raise MeasureError("$PYTHON_EXE is not set to the Python that has the klayout module")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such GDS")
    try:
        done = subprocess.run([python, os.path.abspath(__file__), "--drawn", path], capture_output=True,
                              text=True, timeout=READ_SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"reading {path} ran past {READ_SECONDS} s") from None
    except OSError as error:
        raise MeasureError(f"{python} can't be run: {error}") from None
    if done.returncode != 0:
        tail = (done.stderr.strip().split("\n") or ["?"])[-1]
        raise MeasureError(f"{path} can't be read: {tail}")
    try:
        found = json.loads(done.stdout)
        return found["bodies"], found["labels"]
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"the reader of {path} gave no bodies and labels") from None


# --------------------------------------------------------------------------------------------------
# Element positions
# --------------------------------------------------------------------------------------------------
def rppd_elements():
    return [name for name in model.element_names() if name.startswith(PREFIXES)]


def element_bodies(bodies, labels, names):
    """{element: [(x, y, length)]}, each body's centre and length in um. Every body holds exactly
    one label, every label sits in one body and names an element or a dummy, and every element
    has a body. A body's length is its longer side, as in a straight (b = 0) rppd."""
    if not bodies:
        raise MeasureError(f"the layout has no rppd body on {BODY[0]}/{BODY[1]}")
    held = [[] for _ in bodies]
    for name, x, y in labels:
        inside = [i for i, (x1, y1, x2, y2) in enumerate(bodies) if x1 <= x <= x2 and y1 <= y <= y2]
        if len(inside) != 1:
            raise MeasureError(f"label {name} at ({x:.3f}, {y:.3f}) um lies in {len(inside)} rppd bodies, not one")
        if name not in names and name != DUMMY:
            raise MeasureError(f"label {name} at ({x:.3f}, {y:.3f}) um names no rppd element of the model")
        held[inside[0]].append(name)
    found = {name: [] for name in names}
    for (x1, y1, x2, y2), names_here in zip(bodies, held):
        if len(names_here) != 1:
            raise MeasureError(f"the rppd body at ({(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f}) um carries "
                               f"{len(names_here)} labels, not one")
        if names_here[0] != DUMMY:
            found[names_here[0]].append(((x1 + x2) / 2, (y1 + y2) / 2, max(x2 - x1, y2 - y1)))
    bare = [name for name, parts in found.items() if not parts]
    if bare:
        raise MeasureError(f"no rppd body carries {', '.join(bare)}")
    return found


def factors(found, axis, gradient=GRADIENT):
    """{element: 1 + g d} with d the element's offset in mm along axis (0 x, 1 y) from the
    centroid of all element bodies, each element's offset the mean over its bodies weighted by
    length. The centroid as origin leaves out a uniform scale, which would move the ratios only
    through the gates that are not scaled."""
    total = sum(length for parts in found.values() for *_, length in parts)
    origin = sum(point[axis] * point[2] for parts in found.values() for point in parts) / total
    out = {}
    for name, parts in found.items():
        weight = sum(length for *_, length in parts)
        offset = sum((point[axis] - origin) * point[2] for point in parts) / weight
        out[name] = 1 + gradient * offset * 1e-3
    return out


# --------------------------------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------------------------------
def scaled(values, scale):
    """The parameter set with each named element's resistance at every level times its factor."""
    out = dict(values)
    for name, factor in scale.items():
        for suffix in LEVELS:
            out[f"r_{name}{suffix}"] = values[f"r_{name}{suffix}"] * factor
    return out


def curve_change_pct(values, scale, base=None):
    """Largest change of any point of the model's 511-weight curve at +-1 V, in % FS."""
    base = base if base is not None else model.Multiplier(values).curve()
    moved = {(w, v): y for w, v, y in model.Multiplier(scaled(values, scale)).curve()}
    return max(abs(moved[(w, v)] - y) for w, v, y in base) / model.FS * 100


def gradient_figures(values, found, gradient=GRADIENT):
    base = model.Multiplier(values).curve()
    x = curve_change_pct(values, factors(found, 0, gradient), base)
    y = curve_change_pct(values, factors(found, 1, gradient), base)
    return {"gradient_code_error_pct": max(x, y), "gradient_x_pct": x, "gradient_y_pct": y}


# --------------------------------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(
        prog="gradient.py",
        description="Scales every rppd element of the model by 1 + g x, and apart by 1 + g y, with "
                    "g = 1 %/mm and each element's position from its drawn bodies, and prints the "
                    "largest change of the model's code-error curve against the unscaled model. "
                    "Element values come from the model's block decks at the corner. Exits 1 when "
                    "a simulation, the GDS or a label fails.",
        epilog="Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD, $SIGNOFF_TEMP, "
               "$PDK_ROOT and $PYTHON_EXE.")
    parser.add_argument("gds", nargs="?", default=GDS, help="the drawn core (default build/gds/mul_core.gds)")
    parser.add_argument("--drawn", action="store_true",
                        help="print the bodies and labels of the GDS as JSON (run by $PYTHON_EXE)")
    args = parser.parse_args(argv[1:])
    if args.drawn:
        print(json.dumps(drawn(args.gds)))
        return 0

    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"):
            if not os.environ.get(name):
                raise MeasureError(f"${name} is not set")
        start = time.time()
        found = element_bodies(*read_drawn(args.gds), rppd_elements())
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        values = model_bench.block_values(folder, header, netlist)
        figures = gradient_figures(values, found)
        figures["gradient_s"] = time.time() - start
        measure.emit(figures)
    except (MeasureError, model.ModelError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
