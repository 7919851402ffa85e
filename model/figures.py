# ==================================================================================================
# figures.py  code-error curve figures, model against transistors
# ==================================================================================================
import numpy as np

from .multiplier import FS
from .params import ModelError

WEIGHTS = list(range(-255, 256))


def transfer(curve, vin):
    """Outputs at one fixed input, by weight -255..255, from [(w, vin, output)]."""
    points = {w: y for w, v, y in curve if v == vin}
    if sorted(points) != WEIGHTS or sum(1 for _, v, _ in curve if v == vin) != 511:
        raise ModelError(f"the curve does not hold each weight -255..255 once at vin = {vin} V")
    return np.array([points[w] for w in WEIGHTS])


def code_error_pct(curve):
    """Largest |output - w/256 vin| over the curve, in % FS."""
    return max(abs(y - w / 256 * v) for w, v, y in curve) / FS * 100


def gain_error_pct(curve):
    """Gain of the half difference of the +1 V and -1 V transfers against 255/256 at w = 255."""
    half = (transfer(curve, 1) - transfer(curve, -1)) / 2
    return ((half[-1] - half[0]) / 2 / (255 / 256) - 1) * 100


def dnl_steps(y):
    """Each step of a 511-point transfer in LSB of its end-point slope, less 1."""
    y = np.asarray(y, dtype=float)
    slope = (y[-1] - y[0]) / 510
    if slope == 0:
        raise ModelError("the transfer has no end-point slope")
    return np.diff(y) / slope - 1


def msb_dnl_lsb(curve):
    """The steps at the MSB carry (127 to 128, and -128 to -127), worse of the +1 V and -1 V
    transfers, in LSB."""
    carry = [WEIGHTS.index(127), WEIGHTS.index(-128)]
    return float(min(dnl_steps(transfer(curve, vin))[carry].min() for vin in (-1, 1)))


def agreement_pct(model, transistors):
    """(largest |model - transistors| in % FS, its w, its vin) over the same points."""
    a = {(w, v): y for w, v, y in model}
    b = {(w, v): y for w, v, y in transistors}
    if len(a) != len(model) or len(b) != len(transistors) or set(a) != set(b) or not a:
        raise ModelError("the model and transistor curves do not hold the same points, once each")
    point = max(a, key=lambda key: abs(a[key] - b[key]))
    return abs(a[point] - b[point]) / FS * 100, point[0], point[1]
