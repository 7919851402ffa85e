# ==================================================================================================
# dynamics.py  small-signal response, bandwidth and output noise
# ==================================================================================================
import math

import numpy as np

from .multiplier import INDEX, NODES, Multiplier, elements, stamp, stamp_ground, stamp_opamp
from .params import ModelError, need

BOLTZMANN = 1.380649e-23


def opamp_poles(a_dc, gbw, phase_deg):
    """(p1, p2) in Hz of a two-pole gain a_dc / ((1 + jf/p1)(1 + jf/p2)) that is 1 at gbw with
    the given phase there."""
    lag = math.radians(-phase_deg)
    if not math.pi / 2 < lag < math.pi or a_dc <= 1 or gbw <= 0:
        raise ModelError(f"no two-pole gain fits A0 = {a_dc:.4g}, GBW = {gbw:.4g} Hz, phase {phase_deg:.4g} deg")
    p1, p2 = gbw / a_dc, math.inf
    for _ in range(50):
        p2 = gbw / math.tan(lag - math.atan(gbw / p1))
        p1 = gbw / math.sqrt(a_dc ** 2 / (1 + (gbw / p2) ** 2) - 1)
    return p1, p2


class Dynamics:
    """The multiplier at one weight as a linear network: the DC model's resistances at VCM, the
    summing-node capacitance C_sum (core and op-amp input) and Cf on each side, the bench load,
    and the op-amp's two-pole gain as an ideal source."""

    def __init__(self, values, w=255):
        self.dc = Multiplier(values)
        (csum, cin, self.cf, self.cl, self.cl_side, a_db, gbw, phase, self.en_white, self.en_corner,
         temp) = need(values, ["csum_w255_pf", "opamp_cin_pf", "cf_pf", "cl_pf", "cl_side_pf",
                               "opamp_a_net_db", "opamp_gbw_hz", "opamp_phase_gbw_deg",
                               "en_white_nv", "en_corner_hz", "temp_c"])
        if w not in (255, -255):
            raise ModelError("C_sum is given at full weight only")
        self.csum = csum + cin
        self.a_dc = 10 ** (a_db / 20)
        self.p1, self.p2 = opamp_poles(self.a_dc, gbw, phase)
        self.kt = BOLTZMANN * (temp + 273.15)
        self.network = elements(w)

    def gain(self, f):
        return self.a_dc / ((1 + 1j * f / self.p1) * (1 + 1j * f / self.p2))

    def equations(self, f):
        """Y(jf) and the current vector of a 1 V differential input."""
        size = len(NODES)
        y = np.zeros((size, size), dtype=complex)
        i = np.zeros(size, dtype=complex)
        jw = 2j * math.pi * f
        for name, a, b in self.network:
            stamp(y, a, b, 1 / self.dc.resistance(name, 0.0))
        stamp_ground(y, "inp", 1 / self.dc.rs)
        stamp_ground(y, "inn", 1 / self.dc.rs)
        i[INDEX["inp"]], i[INDEX["inn"]] = 0.5 / self.dc.rs, -0.5 / self.dc.rs
        stamp_ground(y, "dump", 1 / self.dc.r_dump)
        for side in "pn":
            stamp_ground(y, f"sum{side}", jw * self.csum * 1e-12)
            stamp(y, f"sum{side}", f"out{side}", jw * self.cf * 1e-12)
            stamp_ground(y, f"out{side}", jw * self.cl_side * 1e-12)
        stamp(y, "outp", "outn", jw * self.cl * 1e-12)
        stamp_opamp(y, i, self.gain(f), 0.0, 0.0)
        return y, i

    def response(self, freqs):
        """(outp - outn) / vin at each frequency."""
        out = []
        for f in freqs:
            y, i = self.equations(f)
            v = np.linalg.solve(y, i)
            out.append(v[INDEX["outp"]] - v[INDEX["outn"]])
        return np.array(out)

    def bandwidth_hz(self):
        """-3 dB of the response against 1 kHz."""
        freqs = np.logspace(3, 9, 1201)
        db = 20 * np.log10(np.abs(self.response(freqs)))
        db -= db[0]
        below = np.nonzero(db < -3)[0]
        if not len(below):
            raise ModelError("the response does not fall 3 dB below 1 GHz")
        k = below[0]
        x = (-3 - db[k - 1]) / (db[k] - db[k - 1])
        return float(10 ** (np.log10(freqs[k - 1]) + x * np.log10(freqs[k] / freqs[k - 1])))

    def noise_density(self, freqs):
        """Output noise density in V/rtHz: each resistor's 4kT/R current and the op-amp's input
        voltage noise en(f)^2 = en_white^2 (1 + f_corner / f), through the network."""
        out = []
        select = np.zeros(len(NODES))
        select[INDEX["outp"]], select[INDEX["outn"]] = 1, -1
        sources = [(a, b, self.dc.resistance(name, 0.0)) for name, a, b in self.network]
        sources += [("inp", None, self.dc.rs), ("inn", None, self.dc.rs), ("dump", None, self.dc.r_dump)]
        for f in freqs:
            y, _ = self.equations(f)
            z = np.linalg.solve(y.T, select)
            # a current into an output or the common-mode row goes into the op-amp's source
            zk = z.copy()
            zk[[INDEX["outp"], INDEX["outn"], INDEX["cm"]]] = 0
            power = 0.0
            for a, b, r in sources:
                transfer = zk[INDEX[a]] - (zk[INDEX[b]] if b else 0)
                power += 4 * self.kt / r * abs(transfer) ** 2
            a_half = self.gain(f) / 2
            en = self.en_white * 1e-9 * math.sqrt(1 + self.en_corner / f)
            power += en ** 2 * abs(z[INDEX["outp"]] * a_half - z[INDEX["outn"]] * a_half) ** 2
            out.append(math.sqrt(power))
        return np.array(out)

    def noise_vrms(self, f_low=1e3, f_high=20e6, points=400):
        freqs = np.logspace(math.log10(f_low), math.log10(f_high), points)
        return float(math.sqrt(np.trapezoid(self.noise_density(freqs) ** 2, freqs)))
