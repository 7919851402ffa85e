# ==================================================================================================
# multiplier.py  DC output of the multiplier by nodal analysis
# ==================================================================================================
import math

import numpy as np

from .params import ModelError, need

FS = 1.0                      # V, differential output full scale
LSB = FS / 256
BITS = range(7, -1, -1)
SIDES = "pn"
# element values are given at these voltages from VCM, named r_NAME plus the suffix
LEVELS = {"_lo": -0.5, "_dn": -0.025, "": 0.0, "_up": 0.025, "_hi": 0.5}

NODES = (["inp", "inn", "xp", "xn"] + [f"{x}{side}{k}" for x in "nl" for side in "pn" for k in BITS]
         + ["lpt", "lnt", "fbp", "fbn", "sump", "sumn", "outp", "outn", "dump", "cm"])
INDEX = {name: i for i, name in enumerate(NODES)}


def element_names():
    """Every element of the core that the model takes a resistance for: the four sign gates,
    and on each side the series arms, each leg's rppd and its two gates (to the summing node and
    to dump), the termination's and the feedback's rppd and gate."""
    names = [f"sel_{gate}" for gate in "abcd"]
    for side in SIDES:
        names += [f"arm_{side}{k}" for k in BITS] + [f"leg_{side}{k}" for k in BITS]
        names += [f"tg_{side}{k}_sum" for k in BITS] + [f"tg_{side}{k}_dump" for k in BITS]
        names += [f"term_{side}", f"tg_term_{side}", f"fb_{side}", f"tg_fb_{side}"]
    return names


def bits(w):
    """(s, m) of a signed weight."""
    w = int(w)
    if abs(w) > 255:
        raise ModelError(f"weight {w} is outside -255..255")
    return int(w < 0), abs(w)


def elements(w):
    """(element, node, node) of the network at weight w."""
    s, m = bits(w)
    # s = 1 straight (inp to xp), s = 0 crossed (inn to xp), so that s = 0 is a positive product
    if s:
        out = [("sel_a", "inp", "xp"), ("sel_b", "inn", "xn")]
    else:
        out = [("sel_c", "inn", "xp"), ("sel_d", "inp", "xn")]
    for side in SIDES:
        total = f"sum{side}"
        for k in BITS:
            upper = f"x{side}" if k == 7 else f"n{side}{k + 1}"
            out.append((f"arm_{side}{k}", upper, f"n{side}{k}"))
            out.append((f"leg_{side}{k}", f"n{side}{k}", f"l{side}{k}"))
            if (m >> k) & 1:
                out.append((f"tg_{side}{k}_sum", f"l{side}{k}", total))
            else:
                out.append((f"tg_{side}{k}_dump", f"l{side}{k}", "dump"))
        out.append((f"term_{side}", f"n{side}0", f"l{side}t"))
        out.append((f"tg_term_{side}", f"l{side}t", "dump"))
        out.append((f"fb_{side}", f"out{side}", f"fb{side}"))
        out.append((f"tg_fb_{side}", f"fb{side}", total))
    return out


def stamp(matrix, a, b, admittance):
    i, j = INDEX[a], INDEX[b]
    matrix[i, i] += admittance
    matrix[j, j] += admittance
    matrix[i, j] -= admittance
    matrix[j, i] -= admittance


def stamp_ground(matrix, a, admittance):
    matrix[INDEX[a], INDEX[a]] += admittance


def stamp_opamp(matrix, rhs, gain, ro, vos):
    """The summer: outp - outn = gain (sumn - sump + vos) behind ro (differential), and its
    output common mode held at VCM by the CMFB. With ro = 0 the outputs are ideal sources and
    their rows become the source equations."""
    cm = INDEX["cm"]
    for out, sign in (("outp", 1), ("outn", -1)):
        row = INDEX[out]
        if ro > 0:
            g = 2 / ro
            matrix[row, row] += g
            matrix[row, cm] -= g
            matrix[row, INDEX["sumn"]] -= sign * g * gain / 2
            matrix[row, INDEX["sump"]] += sign * g * gain / 2
            rhs[row] += sign * g * gain / 2 * vos
        else:
            matrix[row, :] = 0
            matrix[row, row] = 1
            matrix[row, cm] = -1
            matrix[row, INDEX["sumn"]] = -sign * gain / 2
            matrix[row, INDEX["sump"]] = sign * gain / 2
            rhs[row] = sign * gain / 2 * vos
    matrix[cm, INDEX["outp"]] = 1
    matrix[cm, INDEX["outn"]] = 1


class Ladder:
    """The resistive network of the core, its sources and dump wire, from a parameter set (the
    bench script says where each value comes from)."""

    def __init__(self, values):
        self.values = values
        self.rs, self.r_dump = need(values, ["rs_ohm", "r_dump_ohm"])
        if self.rs <= 0 or self.r_dump <= 0:
            raise ModelError("rs_ohm and r_dump_ohm must be above zero")
        self.levels = np.array(list(LEVELS.values()))
        self.table = {}
        for name in element_names():
            r = np.array(need(values, [f"r_{name}{suffix}" for suffix in LEVELS]))
            if np.min(r) <= 0:
                raise ModelError(f"element {name} has a resistance at or below zero")
            self.table[name] = r

    def resistance(self, name, v):
        """R of an element that sits v volts from VCM, straight between its measured values."""
        return float(np.interp(v, self.levels, self.table[name]))

    def resistance_to_vcm(self, w, node):
        """Resistance from one node to VCM at weight w, sources at VCM and the outputs left open:
        the summing node's DC load on the feedback leg. A node with no path to VCM (the summing
        node at weight 0) gives infinity."""
        size = len(NODES)
        y = np.zeros((size, size))
        for name, a, b in elements(w):
            if not {a, b} & {"outp", "outn"}:
                stamp(y, a, b, 1 / self.resistance(name, 0.0))
        for name, r in (("inp", self.rs), ("inn", self.rs), ("dump", self.r_dump)):
            stamp_ground(y, name, 1 / r)
        keep = [i for i, name in enumerate(NODES) if name not in ("outp", "outn", "cm")]
        unit = np.zeros(size)
        unit[INDEX[node]] = 1
        try:
            v = np.linalg.solve(y[np.ix_(keep, keep)], unit[keep])
        except np.linalg.LinAlgError:
            return math.inf
        return float(v[keep.index(INDEX[node])])


class Multiplier(Ladder):
    """The ladder with the summer: finite gain, output resistance and input offset."""

    def __init__(self, values):
        super().__init__(values)
        self.gain, self.ro, vos_mv = need(values, ["opamp_a0", "opamp_ro_ohm", "opamp_vos_mv"])
        self.vos = vos_mv * 1e-3
        if self.gain <= 0 or self.ro <= 0:
            raise ModelError("opamp_a0 and opamp_ro_ohm must be above zero")

    def matrix(self, network, voltages, vin, gain, ro, vos):
        """Nodal equations Y v = i of one weight, with each element at the bias that the node
        voltages give."""
        size = len(NODES)
        y = np.zeros((size, size))
        i = np.zeros(size)
        # each element at the mean voltage of its two ends: a gate's on-resistance follows
        # where its channel sits, and so does an rppd body, much more weakly
        for name, a, b in network:
            v = (voltages[INDEX[a]] + voltages[INDEX[b]]) / 2
            stamp(y, a, b, 1 / self.resistance(name, v))
        # sources through rs, dump through its wire to the VCM source
        stamp_ground(y, "inp", 1 / self.rs)
        stamp_ground(y, "inn", 1 / self.rs)
        i[INDEX["inp"]] += vin / 2 / self.rs
        i[INDEX["inn"]] -= vin / 2 / self.rs
        stamp_ground(y, "dump", 1 / self.r_dump)
        stamp_opamp(y, i, gain, ro, vos)
        return y, i

    def voltages(self, w, vin, passes=6, tolerance=1e-10):
        """Node voltages from VCM at weight w and differential input vin. The gates' resistances
        depend on the node voltages, so the solution is repeated until it stands still."""
        network = elements(w)
        v = np.zeros(len(NODES))
        for _ in range(passes):
            y, i = self.matrix(network, v, vin, self.gain, self.ro, self.vos)
            new = np.linalg.solve(y, i)
            if np.max(np.abs(new - v)) < tolerance:
                return new
            v = new
        raise ModelError(f"the solution at w = {w}, vin = {vin} V does not settle")

    def output(self, w, vin):
        v = self.voltages(w, vin)
        return v[INDEX["outp"]] - v[INDEX["outn"]]

    def curve(self):
        """[(w, vin, output)] for every weight at -1 V, then at +1 V."""
        return [(w, vin, self.output(w, vin)) for vin in (-1, 1) for w in range(-255, 256)]
