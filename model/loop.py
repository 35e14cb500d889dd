"""Closed loop of the macro from its blocks, held and running, on one half circuit.

    A(s)  = A0 / ((1 + s/w1) (1 + s/w2)),   w1 = GBW / A0       ota, open loop, with its loads
    yin   = 1 / (Rline + 1 / (1/Rin - s Cit))                    shunt to summing node, transfer
    y1    = 1/Rf + s Cf                                          feedback string, summing node to tap
    y2    = 1/Ro + s Co                                          outer string and gain switch, tap to ota output
    yf    = y1 y2 / (y1 + y2 + s Ct)                             ota output to summing node, transfer
    ya    = y1 (y2 + s Ct) / (y1 + y2 + s Ct)                    summing node into the string, ota output held
    Y(s)  = yin + ya + s Cs + Gsw                                at a summing node
    beta  = yf / Y                                               feedback factor
    T(s)  = A beta                                               loop gain
    G(s)  = (yin/yf) T / (1 + T)                                 closed loop, shunt to ota output
    F(s)  = 1 / (1 + s (R1 C1 + (R1 + R2) CL) + s^2 R1 C1 R2 CL) ripple filter into the pin load
    out   = G F

The resistor arrays are distributed RC lines, so their transfer capacitance differs from what
each end carries to ground: Cf is the inner string's and cf's transfer capacitance, Co the outer
string's, co's and the open switch's, Cit the input array's, which subtracts from its
conductance, Ct holds both strings' ends, the switch and the wire at the tap, and Cs holds the
ota's input, the wire and both arrays' ends at the summing node, each from a block run. At
20 V/V the gain switch is on and is folded into Rf, with no tap (Ro = 0, and yf = ya = y1). At
50 V/V Ct puts a pole in yf near the loop's crossover, and a single transfer capacitance read
at 1 MHz comes out negative, so the tap is kept as a node.

Held, Gsw = 0. Running, the input chopper's switched gate charge acts as a conductance Gsw
from each summing node to the midpoint, which raises the noise gain 1/beta(0) to NGrun and
leaves the signal gain yin/yf alone. NGrun is measured by a running block run (the trim DAC's
effect running against held, times the held noise gain), not computed from 1/(4 f Cgg), which
gives about half the real excess (DR24), so

    Gsw = NGrun / (Rf + Ro) - 1/Zin - 1/(Rf + Ro),   Zin = Rline + Rin

A chopped offset Vos of the first stage is a square wave of +-Vos in series with the ota's
input; it reaches the pins through N(s) F(s), N = A / (1 + T), at the clock's odd harmonics:

    v(t) = Vos sum over odd k of (4 / (pi k)) |N F|(j k w) sin(k w t + angle(N F)(j k w))

Noise, held, referred to the shunt (both halves, densities squared), an estimate from the
ota's .noise block run and the resistors' thermal noise:

    vn^2 = 2 4kT Zin + 2 4kT gf / |yin|^2 + eota^2 |Y / yin|^2
           + 2 4kT R1 / |G|^2 + 2 4kT R2 |F2|^2 / |G F|^2,   F2 = 1 / (1 + s R2 CL + s CL Z1)
    gf   = (|y2 + s Ct|^2 / Rf + |y1|^2 / Ro) / |y1 + y2 + s Ct|^2

where gf is the strings' noise current at the summing node with the ota output held, over 4kT
(1/(Rf + Ro) at low frequency), and Z1 = R1 / (1 + s R1 C1) is the filter's middle node seen
back toward the ota.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from model.offset import ModelError

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Ota:
    a0: float       # differential DC gain, V/V
    gbw: float      # Hz
    f2: float       # second pole, Hz

    def gain(self, f):
        s = 1j * np.asarray(f, dtype=float)
        return self.a0 / ((1 + s * self.a0 / self.gbw) * (1 + s / self.f2))


@dataclass(frozen=True)
class Network:
    r_line: float   # ohm, each shunt line
    r_in: float     # ohm, input array
    c_it: float     # F, input array's transfer capacitance
    r_f: float      # ohm, feedback string, summing node to tap
    c_f: float      # F, that string's and cf's transfer capacitance
    c_s: float      # F, summing node to ground: ota input, wire and the arrays' ends
    r_1: float      # ohm, filter first section
    c_1: float      # F, filter middle node
    r_2: float      # ohm, filter second section
    c_l: float      # F, pin load and wire
    temp: float     # C
    r_o: float = 0.0    # ohm, outer string with the gain switch across it, tap to ota output; 0: no tap
    c_o: float = 0.0    # F, its transfer capacitance
    c_t: float = 0.0    # F, tap to ground

    @property
    def z_in(self):
        return self.r_line + self.r_in

    @property
    def r_feedback(self):
        return self.r_f + self.r_o

    def y_in(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / (self.r_line + 1 / (1 / self.r_in - s * self.c_it))

    def y_1(self, f):
        return 1 / self.r_f + 2j * np.pi * np.asarray(f, dtype=float) * self.c_f

    def sections(self, f):
        """y1, y2 and the tap's admittance s Ct."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.y_1(f), 1 / self.r_o + s * self.c_o, s * self.c_t

    def y_f(self, f):
        """Transfer admittance of the feedback network, ota output to summing node."""
        if not self.r_o:
            return self.y_1(f)
        y1, y2, y_t = self.sections(f)
        return y1 * y2 / (y1 + y2 + y_t)

    def y_a(self, f):
        """The feedback network seen from the summing node with the ota output held, less its end."""
        if not self.r_o:
            return self.y_1(f)
        y1, y2, y_t = self.sections(f)
        return y1 * (y2 + y_t) / (y1 + y2 + y_t)

    def noise_conductance(self, f):
        """The strings' thermal noise current at the summing node, ota output held, over 4kT."""
        if not self.r_o:
            return 1 / self.r_f
        y1, y2, y_t = self.sections(f)
        total = abs(y1 + y2 + y_t) ** 2
        return float((abs(y2 + y_t) ** 2 / self.r_f + abs(y1) ** 2 / self.r_o) / total)

    def noise_gain_held(self):
        return 1 + self.r_feedback / self.z_in

    def filter(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        r1, c1, r2, cl = self.r_1, self.c_1, self.r_2, self.c_l
        return 1 / (1 + s * (r1 * c1 + (r1 + r2) * cl) + s ** 2 * r1 * c1 * r2 * cl)


@dataclass(frozen=True)
class Macro:
    ota: Ota
    network: Network
    noise_gain_running: float = 0.0     # 0: held

    def conductance(self):
        """Gsw from the running noise gain; zero held."""
        if not self.noise_gain_running:
            return 0.0
        net = self.network
        g_sw = self.noise_gain_running / net.r_feedback - 1 / net.z_in - 1 / net.r_feedback
        if g_sw < 0:
            raise ModelError(f"running noise gain {self.noise_gain_running:.3g} is below the held "
                             f"{net.noise_gain_held():.3g}")
        return g_sw

    def running(self, noise_gain):
        return replace(self, noise_gain_running=noise_gain)

    def node(self, f):
        net = self.network
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return net.y_in(f) + net.y_a(f) + s * net.c_s + self.conductance()

    def beta(self, f):
        return self.network.y_f(f) / self.node(f)

    def loop_gain(self, f):
        return self.ota.gain(f) * self.beta(f)

    def closed(self, f):
        """Shunt to ota output, before the filter."""
        t = self.loop_gain(f)
        return self.network.y_in(f) / self.network.y_f(f) * t / (1 + t)

    def response(self, f):
        """Shunt to pins, after the filter."""
        return self.closed(f) * self.network.filter(f)

    def gain_error_pct(self, nominal):
        return 100 * abs(abs(self.response(1e-3)) / nominal - 1)

    def bandwidth(self, low=1e3, high=1e9, points=4001):
        """-3 dB frequency of the response after the filter, against its DC gain."""
        f = np.logspace(math.log10(low), math.log10(high), points)
        level = np.abs(self.response(f)) / abs(self.response(1e-3))
        below = np.nonzero(level < 1 / math.sqrt(2))[0]
        if len(below) == 0 or below[0] == 0:
            raise ModelError(f"the response has no -3 dB point between {low:g} and {high:g} Hz")
        k = below[0]
        a, b = 20 * np.log10(level[k - 1]), 20 * np.log10(level[k])
        target = -20 * math.log10(math.sqrt(2))
        fraction = (a - target) / (a - b)
        return float(10 ** (math.log10(f[k - 1]) + fraction * math.log10(f[k] / f[k - 1])))

    def ripple_transfer(self, f):
        """Chopped offset in series with the ota input to the pins."""
        return self.ota.gain(f) / (1 + self.loop_gain(f)) * self.network.filter(f)

    def ripple_pp(self, offset, clock, harmonics=401, points=4000):
        return ripple_pp(self.ripple_transfer, offset, clock, harmonics, points)

    def noise(self, f, ota_density):
        """Input-referred density at f, V/rtHz, from the ota's differential input-referred density."""
        net = self.network
        four_kt = 4 * BOLTZMANN * (net.temp + 273.15)
        s = 2j * np.pi * f
        z1 = net.r_1 / (1 + s * net.r_1 * net.c_1)
        f2 = 1 / (1 + s * net.r_2 * net.c_l + s * net.c_l * z1)
        g = abs(self.closed(f))
        out = abs(self.response(f))
        squared = (2 * four_kt * net.z_in + 2 * four_kt * net.noise_conductance(f) / abs(net.y_in(f)) ** 2
                   + ota_density ** 2 * abs(self.node(f) / net.y_in(f)) ** 2
                   + 2 * four_kt * net.r_1 / g ** 2 + 2 * four_kt * net.r_2 * abs(f2) ** 2 / out ** 2)
        return math.sqrt(squared)


def ripple_pp(transfer, offset, clock, harmonics=401, points=4000):
    """Peak to peak at the output of a square wave of +-offset at the clock through transfer."""
    if harmonics < 1 or points < 8:
        raise ModelError("at least one harmonic and eight points are needed")
    t = np.arange(points) / (points * clock)
    wave = np.zeros(points)
    for k in range(1, 2 * harmonics, 2):
        h = complex(transfer(k * clock))
        wave += 4 * offset / (math.pi * k) * abs(h) * np.sin(2 * math.pi * k * clock * t + np.angle(h))
    return float(np.max(wave) - np.min(wave))


def fit_ota(frequency, gain, beta):
    """A0, GBW and f2 that match the ota's measured gain at low frequency and, in magnitude and
    phase, at the loop's crossover, where |A beta| = 1, which sets the closed loop's peaking."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the ota's gain needs at least ten rising frequencies")
    magnitude = np.abs(gain)
    if np.real(gain[0]) <= 0 or abs(np.angle(gain[0], deg=True)) > 5:
        raise ModelError(f"the ota's gain at {frequency[0]:g} Hz is not positive and real")
    if abs(magnitude[1] / magnitude[0] - 1) > 0.01:
        raise ModelError(f"the ota's gain is not flat at {frequency[0]:g} Hz, so it gives no DC gain")
    a0 = float(magnitude[0])
    loop = magnitude * np.abs(beta(frequency))
    below = np.nonzero(loop < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the loop gain has no crossover in the ota's run")
    k = below[0]
    fraction = math.log(loop[k - 1]) / math.log(loop[k - 1] / loop[k])
    fc = float(10 ** (math.log10(frequency[k - 1]) + fraction * math.log10(frequency[k] / frequency[k - 1])))
    phase = np.unwrap(np.angle(gain))
    phase_c = float(np.interp(math.log10(fc), np.log10(frequency), phase))
    magnitude_c = float(10 ** np.interp(math.log10(fc), np.log10(frequency), np.log10(magnitude)))
    f1 = magnitude_c * fc / a0
    for _ in range(50):
        excess = -phase_c - math.atan(fc / f1)
        if not 0 < excess < math.pi / 2:
            raise ModelError(f"the ota's phase at the crossover {fc / 1e6:.3g} MHz is "
                             f"{math.degrees(phase_c):.1f} degrees, which two poles cannot give")
        f2 = fc / math.tan(excess)
        f1 = fc / math.sqrt((a0 / magnitude_c) ** 2 / (1 + (fc / f2) ** 2) - 1)
    return Ota(a0=a0, gbw=a0 * f1, f2=f2), fc
