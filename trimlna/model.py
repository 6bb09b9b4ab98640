"""Power-series model of TheTrimLNA: cancellation against code, IIP3 and NF."""

import math
from dataclasses import dataclass

import numpy as np

T0 = 290.0
GAMMA = 1.0
REST_SHARE = 0.10


@dataclass(frozen=True)
class Series:
    """Small-signal current of a transconductor at its bias, i = gm v + gm1 v^2/2 + gm2 v^3/6."""

    gm: float
    gm1: float = 0.0
    gm2: float = 0.0

    def __post_init__(self):
        for name in ("gm", "gm1", "gm2"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} = {value!r} is not a finite number")
        if self.gm < 0:
            raise ValueError(f"gm = {self.gm} is negative")


OFF = Series(0.0)


def fit_series(voltages, currents, center, degree=4):
    """gm, gm' and gm'' at center from a swept current, by a polynomial fit about center."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.ndim != 1 or voltages.shape != currents.shape:
        raise ValueError("voltages and currents must be one-dimensional and of one length")
    if len(voltages) < degree + 2:
        raise ValueError(f"{len(voltages)} points cannot fit a degree {degree} polynomial with a residue")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise ValueError("the sweep holds a value that is not finite")
    if not voltages.min() < center < voltages.max():
        raise ValueError(f"the bias {center} V lies outside the sweep")
    coefficients = np.polynomial.polynomial.polyfit(voltages - center, currents, degree)
    return Series(gm=float(coefficients[1]), gm1=float(2 * coefficients[2]), gm2=float(6 * coefficients[3]))


def degenerated(device, resistance):
    """A device with a source resistor as one transconductor, gate against the resistor's far end."""
    loop = 1 + device.gm * resistance
    return Series(
        gm=device.gm / loop,
        gm1=device.gm1 / loop ** 3,
        gm2=(device.gm2 * loop - 3 * device.gm1 ** 2 * resistance) / loop ** 5,
    )


@dataclass(frozen=True)
class Core:
    """The core seen from the source EMF.

    m1 is the cascoded input stage (drain current against gate voltage), follower is
    M3 with its source resistor (current into fb against gate to fb), positive is M4
    (current out of fb against its gate). Cfb is taken as a short, so fb is the input
    node. The feedback gates see tap3 and tap4 of the output, the share that Cg3 and
    Cg4 pass against the gates' own capacitance. rl is the load resistance, or the
    magnitude of the load at the tone frequency for a quasi-static figure there."""

    source: float
    rl: float
    rb: float
    m1: Series
    follower: Series
    positive: Series = OFF
    follower_gmb: float = 0.0
    positive_gds: float = 0.0
    tap3: float = 1.0
    tap4: float = 1.0

    def __post_init__(self):
        for name in ("source", "rl", "rb", "tap3", "tap4"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} = {value!r} must be a positive number")

    @property
    def gain(self):
        return self.m1.gm * self.rl


def input_conductance(core):
    gain = core.gain
    return (1 / core.rb + core.follower.gm * (1 + core.tap3 * gain) + core.follower_gmb
            + core.positive_gds - core.positive.gm * core.tap4 * gain)


def second_order(core):
    """Second-order current into fb per volt squared at the input, by device."""
    swing3 = 1 + core.tap3 * core.gain
    swing4 = core.tap4 * core.gain
    e2 = -core.rl * core.m1.gm1 / 2
    return {
        "M3": -core.follower.gm1 * swing3 ** 2 / 2,
        "M4": core.positive.gm1 * swing4 ** 2 / 2,
        "M1": (core.tap4 * core.positive.gm - core.tap3 * core.follower.gm) * e2,
    }


def cancellation(core):
    """Share of the follower's second-order current that M4 cancels."""
    swing3 = 1 + core.tap3 * core.gain
    swing4 = core.tap4 * core.gain
    return core.positive.gm1 * swing4 ** 2 / (core.follower.gm1 * swing3 ** 2)


def cubic_terms(core):
    """Third-order over first-order coefficient of the output against the source EMF, in 1/V^2."""
    rs, rl = core.source, core.rl
    m1, follower, positive = core.m1, core.follower, core.positive
    tap3, tap4 = core.tap3, core.tap4
    swing3 = 1 + tap3 * core.gain
    swing4 = tap4 * core.gain
    e2 = -rl * m1.gm1 / 2
    e3 = -rl * m1.gm2 / 6
    net = tap4 * positive.gm - tap3 * follower.gm
    mixed = (follower.gm1 * swing3 * tap3 - positive.gm1 * swing4 * tap4) * e2
    c3_m1 = net * e3
    c3_m3 = follower.gm2 * swing3 ** 3 / 6
    c3_m4 = -positive.gm2 * swing4 ** 3 / 6

    a1 = 1 + rs * input_conductance(core)
    a2 = rs * sum(second_order(core).values())
    return {
        "second order, squared": 2 * a2 ** 2 / a1 ** 4,
        "second order with M1 gm'": -(m1.gm1 / m1.gm) * a2 / a1 ** 3,
        "M1 gm' mixed in M3, M4": -rs * mixed / a1 ** 3,
        "M1 gm''": m1.gm2 / (6 * m1.gm) / a1 ** 2 - rs * c3_m1 / a1 ** 3,
        "M3 gm''": -rs * c3_m3 / a1 ** 3,
        "M4 gm''": -rs * c3_m4 / a1 ** 3,
    }


def cubic_sum(core):
    return sum(cubic_terms(core).values())


def iip3_dbm(core):
    """Available power per tone at which the third-order tones equal the fundamentals."""
    total = cubic_sum(core)
    if total == 0:
        raise ValueError("the cubic sum is zero, so the IIP3 is unbounded")
    amplitude_squared = 4 / 3 / abs(total)
    return 10 * math.log10(amplitude_squared / (8 * core.source) / 1e-3)


def improvement_db(core, disabled):
    """IIP3 over the same core with I_D4 removed, whose follower then carries the sink current alone."""
    return iip3_dbm(core) - iip3_dbm(disabled)


def best_code(cores):
    """Code of the highest IIP3 among {code: Core}."""
    if not cores:
        raise ValueError("no codes to choose from")
    return max(cores, key=lambda code: iip3_dbm(cores[code]))


# Noise

def noise_shares(core, follower_noise, sink_noise, gamma=GAMMA, rest=REST_SHARE):
    """Excess noise over the source's, by contributor.

    follower_noise and sink_noise are the drain-noise conductances of M3 with its
    source resistor and of the degenerated sink. M1 and RL are referred to the input
    through the feedback factor (1 + G rs)^2, where G is what the feedback path
    presents at the input besides M1."""
    rs = core.source
    gm1 = core.m1.gm
    direct = core.follower.gm + core.follower_gmb + 1 / core.rb
    factor = (1 + direct * rs) ** 2
    return {
        "M1": gamma * factor / (gm1 * rs),
        "RL": factor / (core.gain * gm1 * rs),
        "M3 and its source resistor": follower_noise * rs,
        "M4": gamma * core.positive.gm * rs,
        "sink": sink_noise * rs,
        "Rb": rs / core.rb,
        "rest (allocated)": rest,
    }


def degenerated_noise(device, resistance, gamma=GAMMA):
    """Drain-noise conductance of a device and its source resistor, over (1 + gm R)^2."""
    loop = 1 + device.gm * resistance
    return (gamma * device.gm + device.gm ** 2 * resistance) / loop ** 2


def noise_figure_db(shares, kelvin=T0):
    return 10 * math.log10(1 + sum(shares.values()) * kelvin / T0)
