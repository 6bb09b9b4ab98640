"""RF figures of the LNA from ngspice transient and S-parameter results."""

import operator
import os
from pathlib import Path

import numpy as np
import skrf

F1 = 1.425e9
F2 = 1.575e9
OUTPUT = "v(rf_out)"
TONE_PERIOD = 1 / 75e6
PERIODS = 3
Z0 = 50.0

IM3_MARGIN_DB = 10.0

# Levels below this fraction of the record's peak are lost in the 12 digits the decks print
RESOLUTION = 1e-12

SUPPLY_LEVEL = 0.9
RAMP_START = 0.1
SETTLE_TOLERANCE = 0.02
FINAL_SPAN = 0.05

# Half the typical supply current (9.2 mA at tt and 1.2 V). The least corner, ss_cold at
# 1.08 V, draws about 7.5 mA, and a bias that never started draws leakage only.
STARTED_CURRENT = 4.6e-3

# The level loop's dominant pole sits at 40 to 70 kHz, so the record's first point at 1 kHz
# stands for DC. Steps of less than 45 degrees keep the phase unwrapping unambiguous.
LOOP_FMIN = 1e3
LOOP_FMAX = 1e9
LOOP_DC_PHASE = 10.0
LOOP_PHASE_STEP = 45.0

# Tolerances sized for ngspice text output with 9 to 12 significant digits
GRID_TOLERANCE = 1e-3
SAMPLE_TOLERANCE = 1e-3
BIN_TOLERANCE = 1e-6
BAND_TOLERANCE = 1e-6


def run_folder(cli_dir=None):
    """The bench's run folder: $SIGNOFF_DIR, else the one given on the command line."""
    folder = os.environ.get("SIGNOFF_DIR") or cli_dir
    if not folder:
        raise ValueError("no run folder: set SIGNOFF_DIR or pass --dir")
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"run folder {folder} does not exist")
    return folder


def available_power_dbm(vs_amplitude, rs=Z0):
    """Available power of a sine source of open-circuit peak amplitude vs_amplitude."""
    vs_amplitude = _positive("vs_amplitude", vs_amplitude)
    rs = _positive("rs", rs)
    return float(10 * np.log10(vs_amplitude**2 / (8 * rs) / 1e-3))


def source_amplitude(pin_dbm, rs=Z0):
    """Open-circuit peak amplitude that makes pin_dbm available from rs."""
    pin_dbm = _finite("pin_dbm", pin_dbm)
    rs = _positive("rs", rs)
    return float(np.sqrt(8 * rs * 1e-3 * 10 ** (pin_dbm / 10)))


def tone_amplitudes(t, v, freqs, period=TONE_PERIOD, periods=PERIODS, stop=None):
    """Peak amplitude of v at each of freqs, from the last whole periods of the record."""
    spectrum, window, _ = _window_spectrum(t, v, period, periods, stop)
    bins = [_bin(f, window, spectrum.size) for f in _finite_array("freqs", freqs)]
    return spectrum[bins]


def tone_levels_db(t, v, f1=F1, f2=F2, period=TONE_PERIOD, periods=PERIODS, stop=None):
    """Mean fundamental and worse IM3 level in dB (peak volts) of a two-tone record.

    stop, when given, is the deck's stop time, at which the record must end.
    """
    f1 = _positive("f1", f1)
    f2 = _positive("f2", f2)
    if not f1 < f2 < 2 * f1:
        raise ValueError(f"tones must satisfy f1 < f2 < 2 f1, got {f1:g} and {f2:g} Hz")

    spectrum, window, peak = _window_spectrum(t, v, period, periods, stop)
    freqs = (f1, f2, 2 * f1 - f2, 2 * f2 - f1)
    bins = [_bin(f, window, spectrum.size) for f in freqs]

    # Spectral floor
    others = np.ones(spectrum.size, dtype=bool)
    others[0] = False
    others[bins] = False
    floor = np.median(spectrum[others])
    if not floor > 0:
        raise ValueError(f"spectral floor is {floor:g} V, not above zero, so the record is flat")
    threshold = floor * 10 ** (IM3_MARGIN_DB / 20)
    resolution = RESOLUTION * peak
    names = ("fundamental", "fundamental", "IM3", "IM3")
    for name, f, k in zip(names, freqs, bins):
        if not spectrum[k] >= threshold:
            raise ValueError(
                f"{name} at {f / 1e9:g} GHz is {_db(spectrum[k]) - _db(floor):.1f} dB "
                f"above the spectral floor, less than {IM3_MARGIN_DB:g} dB"
            )
        if not spectrum[k] > resolution:
            raise ValueError(
                f"{name} at {f / 1e9:g} GHz is {spectrum[k]:g} V, within the rounding of a "
                f"record that peaks at {peak:g} V, so the record is flat"
            )

    levels = _db(spectrum[bins])
    for name, f, level in zip(names, freqs, levels):
        if not np.isfinite(level):
            raise ValueError(f"{name} level at {f / 1e9:g} GHz is {level} dB")
    return float(np.mean(levels[:2])), float(np.max(levels[2:]))


def iip3_dbm(t, v, pin_dbm, f1=F1, f2=F2, period=TONE_PERIOD, periods=PERIODS, stop=None):
    """Two-tone IIP3 in dBm, referred to the available power per tone pin_dbm."""
    pin_dbm = _finite("pin_dbm", pin_dbm)
    fundamental, im3 = tone_levels_db(t, v, f1, f2, period, periods, stop)
    return _finite("IIP3", pin_dbm + (fundamental - im3) / 2)


def im3_slope(high, low, pin_high_dbm, pin_low_dbm, **tones):
    """dB of IM3 per dB of tone power between two records, each given as (t, v)."""
    pin_high_dbm = _finite("pin_high_dbm", pin_high_dbm)
    pin_low_dbm = _finite("pin_low_dbm", pin_low_dbm)
    if not pin_high_dbm > pin_low_dbm:
        raise ValueError(f"the high level {pin_high_dbm:g} dBm is not above the low level {pin_low_dbm:g} dBm")
    _, im3_high = tone_levels_db(*high, **tones)
    _, im3_low = tone_levels_db(*low, **tones)
    return _finite("IM3 slope", (im3_high - im3_low) / (pin_high_dbm - pin_low_dbm))


def s11_max_db(network, fmin=0.4e9, fmax=3e9):
    """Greatest |S11| in dB over fmin to fmax inclusive."""
    s = _band_s(network, fmin, fmax, nports=1)
    magnitude = np.max(np.abs(s[:, 0, 0]))
    if magnitude == 0:
        raise ValueError("S11 is exactly zero over the band, so its level in dB is undefined")
    return float(_db(magnitude))


def k_min(network, fmin=10e6, fmax=20e9):
    """Least Rollett stability factor K over fmin to fmax inclusive."""
    return float(np.min(rollett_k(_band_s(network, fmin, fmax, nports=2))))


def rollett_k(s):
    """Rollett stability factor K at each frequency of two-port S-parameters, shape (n, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError("S12 S21 is zero, so K is undefined")
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)


def read_text(path):
    """A file's text, with a missing or unreadable file as a ValueError."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None


def read_wrdata(path, vector=None, scale="time"):
    """Scale and one vector from a file written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    header = lines[0]
    if header[0] != scale or len(header) < 2 or len(set(header)) != len(header):
        raise ValueError(
            f"{path}: header must be {scale!r} and distinct vector names "
            f"(wr_singlescale and wr_vecnames set), got {' '.join(header)!r}"
        )
    if vector is None:
        if len(header) != 2:
            raise ValueError(f"{path}: several vectors {header[1:]}, name the one to use")
        vector = header[1]
    if vector not in header[1:]:
        raise ValueError(f"{path}: header names no vector {vector!r}, only {header[1:]}")

    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return data[:, 0], data[:, header.index(vector)]


def read_touchstone(path):
    """Two-port network from a Touchstone file with its option line, referred to 50 ohm."""
    path = Path(path)
    text = read_text(path)

    # Check the layout first, because scikit-rf silently reshapes short rows
    options = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            options.append(line.lower().split())
            continue
        if line.startswith("["):
            raise ValueError(f"{path}:{number}: Touchstone 2 keywords are not supported")
        row = line.split()
        if len(row) != 9:
            raise ValueError(f"{path}:{number}: {len(row)} values, expected 9 for a two-port")
    if len(options) != 1 or "s" not in options[0]:
        raise ValueError(f"{path}: expected one option line for S-parameters, got {options}")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports} ports, expected 2")
    if not np.allclose(network.z0, Z0):
        raise ValueError(f"{path}: reference impedance is not {Z0:g} ohm")
    return network


def _record(**arrays):
    """Finite arrays of one record, equal in length, at least two samples, time rising strictly."""
    values = {name: _finite_array(name, value) for name, value in arrays.items()}
    sizes = [value.size for value in values.values()]
    if len(set(sizes)) != 1:
        names = list(values)
        listed = f"{', '.join(names[:-1])} and {names[-1]}"
        counts = f"{', '.join(map(str, sizes[:-1]))} and {sizes[-1]}"
        raise ValueError(f"{listed} differ in length ({counts})")
    if sizes[0] < 2:
        raise ValueError("need at least two samples")
    if not np.all(np.diff(values["t"]) > 0):
        raise ValueError("time does not increase strictly")
    return values.values()


def _span(final_span):
    final_span = _positive("final_span", final_span)
    if not final_span < 1:
        raise ValueError(f"final_span must be below 1, got {final_span}")
    return final_span


def _ramp_start(t, supply, vdd):
    """Time at which a supply that starts dead first reaches 90 % of vdd."""
    if not supply[0] < RAMP_START * vdd:
        raise ValueError(
            f"supply starts at {supply[0]:g} V, not below {RAMP_START:.0%} of {vdd:g} V, "
            "so the record holds no ramp"
        )
    level = SUPPLY_LEVEL * vdd
    above = np.flatnonzero(supply >= level)
    if above.size == 0:
        raise ValueError(
            f"supply peaks at {supply.max():g} V, never reaching {level:g} V "
            f"({SUPPLY_LEVEL:.0%} of {vdd:g} V)"
        )
    k = above[0]
    return t[0] if k == 0 else _crossing(t, supply, k - 1, level)


def _tail(t, values, final_span):
    """Time-weighted mean of values over the last final_span of the record, and the values there."""
    tail = np.flatnonzero(t >= t[-1] - final_span * (t[-1] - t[0]))
    if tail.size < 2:
        raise ValueError(f"fewer than two samples in the last {final_span:.0%} of the record")
    tail_t, tail_v = t[tail], values[tail]
    return float(np.sum((tail_v[1:] + tail_v[:-1]) / 2 * np.diff(tail_t)) / (tail_t[-1] - tail_t[0])), tail_v


def _settled_after(t, values, upper, lower, start):
    """Seconds from start until values stay within lower to upper for good."""
    outside = np.flatnonzero((values > upper) | (values < lower))
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    edge = upper if values[k] > upper else lower
    return float(max(_crossing(t, values, k, edge) - start, 0.0))


def settle_time(t, supply, current, vdd, tolerance=SETTLE_TOLERANCE, final_span=FINAL_SPAN,
                started=STARTED_CURRENT):
    """Seconds from the supply first reaching 90 % of vdd until |current| stays settled.

    The record must begin below 10 % of vdd with |current| under started, and end
    with |current| at started or more, so that it holds the bias starting.
    """
    t, supply, current = _record(t=t, supply=supply, current=current)
    vdd = _positive("vdd", vdd)
    tolerance = _positive("tolerance", tolerance)
    started = _positive("started", started)
    if not tolerance < 1:
        raise ValueError(f"tolerance must be below 1, got {tolerance}")
    final_span = _span(final_span)

    start = _ramp_start(t, supply, vdd)
    if not abs(current[0]) < started:
        raise ValueError(
            f"current is {abs(current[0]) * 1e3:g} mA before the supply rises, not below "
            f"{started * 1e3:g} mA, so the record is not a start-up"
        )

    # Final value
    magnitude = np.abs(current)
    final, tail = _tail(t, magnitude, final_span)
    if not final >= started:
        raise ValueError(
            f"final current is {final * 1e3:g} mA, below the {started * 1e3:g} mA "
            "of a started bias"
        )
    drift = np.ptp(tail) / final
    if drift > tolerance / 4:
        raise ValueError(
            f"current still moves by {drift:.2%} over the last {final_span:.0%} of the record, "
            f"more than {tolerance / 4:.2%}, so the record is too short to know its final value"
        )
    return _settled_after(t, magnitude, final * (1 + tolerance), final * (1 - tolerance), start)


def read_supply(path, source="vdd"):
    """Time, voltage and branch current of a voltage source from a wrdata file."""
    path = Path(path)
    t, voltage = read_wrdata(path, f"v({source})")
    if t.size == 0:
        raise ValueError(f"{path}: header but no data")

    # ngspice names the branch current after the form it was saved in
    header = next(line.split() for line in path.read_text().splitlines() if line.strip())
    names = [name for name in (f"i({source})", f"{source}#branch") if name in header]
    if len(names) != 1:
        raise ValueError(
            f"{path}: expected one of i({source}) or {source}#branch among {header[1:]}"
        )
    _, current = read_wrdata(path, names[0])
    return t, voltage, current


def read_loop_gain(path, real="loop_real", imag="loop_imag"):
    """Frequency and complex loop gain from a wrdata file of its real and imaginary parts."""
    f, real_part = read_wrdata(path, real, scale="frequency")
    _, imag_part = read_wrdata(path, imag, scale="frequency")
    if f.size == 0:
        raise ValueError(f"{Path(path)}: header but no data")
    return f, real_part + 1j * imag_part


def loop_margins(f, loop, fmin=LOOP_FMIN, fmax=LOOP_FMAX):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees of a loop gain T(f).

    The record must cover fmin to fmax and start where T is positive real and above 1.
    The phase is unwrapped from there, and the margin is 180 degrees plus the phase
    of T where |T| first falls through 1.
    """
    f = _finite_array("frequency", f)
    try:
        loop = np.asarray(loop, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("loop gain must be numeric") from None
    if loop.ndim != 1:
        raise ValueError(f"loop gain must be one-dimensional, got shape {loop.shape}")
    if not np.all(np.isfinite(loop)):
        raise ValueError("loop gain contains NaN or infinite values")
    if f.size != loop.size:
        raise ValueError(f"frequency and loop gain differ in length ({f.size} and {loop.size})")
    if f.size < 2:
        raise ValueError("need at least two frequency points")
    if not f[0] > 0:
        raise ValueError(f"frequency starts at {f[0]:g} Hz, not above zero")
    if not np.all(np.diff(f) > 0):
        raise ValueError("frequency does not increase strictly")
    fmin = _positive("fmin", fmin)
    fmax = _positive("fmax", fmax)
    if fmin >= fmax:
        raise ValueError(f"fmin {fmin:g} Hz is not below fmax {fmax:g} Hz")

    # Band
    if f[0] > fmin * (1 + BAND_TOLERANCE) or f[-1] < fmax * (1 - BAND_TOLERANCE):
        raise ValueError(
            f"record covers {f[0]:g} to {f[-1]:g} Hz, not {fmin:g} to {fmax:g} Hz, "
            "so it was cut short"
        )

    # DC point
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not magnitude[0] > 1:
        raise ValueError(
            f"loop gain at {f[0]:g} Hz has a magnitude of {magnitude[0]:.3g}, not above 1, "
            "so the loop does not hold its level"
        )
    if not loop[0].real > 0:
        raise ValueError(
            f"loop gain at {f[0]:g} Hz has a phase of {phase[0]:.1f} degrees, "
            "so the feedback is positive"
        )
    if abs(phase[0]) > LOOP_DC_PHASE:
        raise ValueError(
            f"loop gain at {f[0]:g} Hz has a phase of {phase[0]:.1f} degrees, more than "
            f"{LOOP_DC_PHASE:g} from zero, so the record does not start at DC"
        )

    # Unity crossing
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError(
            f"loop gain stays above 0 dB up to {f[-1]:g} Hz (least {_db(magnitude.min()):.1f} dB), "
            "so the record holds no unity crossing"
        )
    k = below[0]
    steps = np.abs(np.diff(phase[:k + 1]))
    if steps.max() > LOOP_PHASE_STEP:
        where = f[np.argmax(steps)]
        raise ValueError(
            f"phase moves {steps.max():.1f} degrees in one step near {where:g} Hz, more than "
            f"{LOOP_PHASE_STEP:g}, so the record is too coarse to unwrap"
        )
    level = _db(magnitude[k - 1:k + 1])
    fraction = level[0] / (level[0] - level[1])
    log_f = np.log10(f[k - 1:k + 1])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return (float(_db(magnitude[0])), float(crossover), float(180 + crossing_phase))


def level_end(t, level, band, final_span=FINAL_SPAN):
    """Mean of level over the last final_span of the record, which must be steady there to a quarter of band."""
    t, level = _record(t=t, level=level)
    band = _positive("band", band)
    final_span = _span(final_span)
    final, tail = _tail(t, level, final_span)
    drift = np.ptp(tail)
    if drift > band / 4:
        raise ValueError(
            f"level still moves by {drift * 1e3:.2f} mV over the last {final_span:.0%} of the "
            f"record, more than {band / 4 * 1e3:.2f} mV, so the record is too short to know "
            "its end value"
        )
    return final


def level_settle_time(t, supply, level, vdd, target, window, band, final_span=FINAL_SPAN):
    """Seconds from the supply first reaching 90 % of vdd until level stays within band of its end.

    The end value, the mean over the last final_span of the record, must lie within window
    of target, and must be steady there to a quarter of band.
    """
    t, supply, level = _record(t=t, supply=supply, level=level)
    vdd = _positive("vdd", vdd)
    target = _finite("target", target)
    window = _positive("window", window)
    band = _positive("band", band)
    final_span = _span(final_span)
    start = _ramp_start(t, supply, vdd)

    final = level_end(t, level, band, final_span)
    if abs(final - target) > window:
        raise ValueError(
            f"level ends at {final * 1e3:.1f} mV, {(final - target) * 1e3:+.1f} mV from "
            f"{target * 1e3:.1f} mV, outside the {window * 1e3:.1f} mV window"
        )
    return _settled_after(t, level, final + band, final - band, start)


def _window_spectrum(t, v, period, periods, stop):
    t = _finite_array("t", t)
    v = _finite_array("v", v)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    if t.size < 2:
        raise ValueError("need at least two samples")
    period = _positive("period", period)
    try:
        periods = operator.index(periods)
    except TypeError:
        raise ValueError(f"periods must be a whole number, got {periods!r}") from None
    if periods < 1:
        raise ValueError(f"periods must be at least 1, got {periods}")

    # Uniform grid
    step = (t[-1] - t[0]) / (t.size - 1)
    if not step > 0 or np.max(np.abs(np.diff(t) - step)) > GRID_TOLERANCE * step:
        raise ValueError("time grid is not uniform; linearize the vector before wrdata")

    # linearize ends the grid on the step nearest the stop time
    if stop is not None:
        stop = _positive("stop", stop)
        if abs(t[-1] - stop) > (0.5 + GRID_TOLERANCE) * step:
            raise ValueError(
                f"record ends at {t[-1]:g} s, not at the deck's stop time {stop:g} s"
            )

    window = periods * period
    exact = window / step
    samples = int(round(exact))
    if abs(exact - samples) > SAMPLE_TOLERANCE:
        raise ValueError(
            f"{periods} periods of {period:g} s are {exact:.4f} steps of {step:g} s, "
            "not a whole number"
        )
    if samples > t.size:
        raise ValueError(
            f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods ({window:g} s)"
        )

    spectrum = 2 * np.abs(np.fft.rfft(v[-samples:])) / samples
    return spectrum, window, np.max(np.abs(v[-samples:]))


def _bin(f, window, nbins):
    exact = f * window
    k = int(round(exact))
    if abs(exact - k) > BIN_TOLERANCE:
        raise ValueError(f"{f:g} Hz is not on the {1 / window:g} Hz grid of the window")
    if not 0 < k < nbins - 1:
        raise ValueError(f"{f:g} Hz lies outside the resolved band of the window")
    return k


def _band_s(network, fmin, fmax, nports):
    if not isinstance(network, skrf.Network):
        raise ValueError(f"expected an skrf.Network, got {type(network).__name__}")
    if network.nports < nports:
        raise ValueError(f"need {nports} ports, the network has {network.nports}")
    fmin = _positive("fmin", fmin)
    fmax = _positive("fmax", fmax)
    if fmin > fmax:
        raise ValueError(f"fmin {fmin:g} Hz is above fmax {fmax:g} Hz")

    f = _finite_array("frequency", network.f)
    if f.min() > fmin * (1 + BAND_TOLERANCE) or f.max() < fmax * (1 - BAND_TOLERANCE):
        raise ValueError(
            f"network covers {f.min():g} to {f.max():g} Hz, "
            f"not the band {fmin:g} to {fmax:g} Hz"
        )

    inside = (f >= fmin * (1 - BAND_TOLERANCE)) & (f <= fmax * (1 + BAND_TOLERANCE))
    if not inside.any():
        raise ValueError(f"no frequency point between {fmin:g} and {fmax:g} Hz")
    s = np.asarray(network.s)[inside]
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters are not finite inside the band")
    return s


def _db(amplitude):
    return 20 * np.log10(amplitude)


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _finite_array(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numeric") from None
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {values.shape}")
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return values


def _crossing(t, values, k, level):
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return t[k] + fraction * (t[k + 1] - t[k])
