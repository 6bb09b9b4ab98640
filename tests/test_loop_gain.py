import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from trimlna import measure

import posts
from posts import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INCLUDE = ".include $ROOT/benches/include/loop_gain.inc"


def sweep(start=1e3, stop=1e9, per_decade=40):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def poles(f, dc_gain, *corners):
    s = 1j * np.asarray(f)
    loop = np.full(s.shape, dc_gain, dtype=complex)
    for corner in corners:
        loop /= 1 + s / corner
    return loop


def exact_margins(dc_gain, *corners):
    """Crossover in Hz and phase margin in degrees, from |T|^2 = 1 as a polynomial in f^2."""
    polynomial = np.poly1d([1.0])
    for corner in corners:
        polynomial *= np.poly1d([1 / corner**2, 1.0])
    polynomial -= dc_gain**2
    roots = polynomial.roots
    square = min(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    crossover = np.sqrt(square)
    phase = -sum(np.degrees(np.arctan(crossover / corner)) for corner in corners)
    return crossover, 180 + phase


def write_record(path, f, loop, names=("loop_real", "loop_imag"), scale="frequency"):
    rows = np.column_stack([f, np.real(loop), np.imag(loop)])
    np.savetxt(path, rows, fmt="%.10e", header=f"{scale} {' '.join(names)}", comments=" ")
    return path


def run_post(*args, folder=None):
    return posts.run_post("loop_gain_post.py", *args, folder=folder)


# Known loops

@pytest.mark.parametrize("dc_gain, corners", [
    (1000, (1e4, 5e6)),
    (35, (4e4, 8e6)),
    (300, (2e4, 30e6)),
    (3000, (1e4, 2e6)),
])
def test_two_pole_loop_matches_closed_form(dc_gain, corners):
    f = sweep()
    crossover, margin = exact_margins(dc_gain, *corners)
    dc_db, measured, measured_margin = measure.loop_margins(f, poles(f, dc_gain, *corners))
    assert dc_db == pytest.approx(20 * np.log10(abs(poles(f[:1], dc_gain, *corners)[0])), abs=1e-9)
    assert measured == pytest.approx(crossover, rel=2e-3)
    assert measured_margin == pytest.approx(margin, abs=0.2)


def test_three_pole_loop_past_180_degrees_gives_a_negative_margin():
    f = sweep()
    corners = (1e4, 1e6, 2e6)
    crossover, margin = exact_margins(1000, *corners)
    assert margin < 0
    _, measured, measured_margin = measure.loop_margins(f, poles(f, 1000, *corners))
    assert measured == pytest.approx(crossover, rel=2e-3)
    assert measured_margin == pytest.approx(margin, abs=0.3)


def test_factor_of_two_in_frequency_is_seen():
    f = sweep()
    _, low, _ = measure.loop_margins(f, poles(f, 1000, 1e4, 5e6))
    _, high, _ = measure.loop_margins(f, poles(f, 1000, 2e4, 10e6))
    assert high / low == pytest.approx(2, rel=2e-3)


def test_first_crossing_counts():
    f = sweep()
    loop = poles(f, 100, 1e5, 100e6)
    resonance = 50 / (1 + 1j * (f / 200e6 - 200e6 / f) * 20)
    crossover, margin = exact_margins(100, 1e5, 100e6)
    _, measured, measured_margin = measure.loop_margins(f, loop + resonance * (f > 100e6))
    assert measured == pytest.approx(crossover, rel=2e-3)
    assert measured_margin == pytest.approx(margin, abs=0.2)


# Dead and wrong loops

@pytest.mark.parametrize("level", [30.0, 0.5, 0.0])
def test_flat_loop_raises(level):
    f = sweep()
    with pytest.raises(ValueError, match="no unity crossing|not above 1"):
        measure.loop_margins(f, np.full(f.size, level, dtype=complex))


def test_loop_below_unity_at_dc_raises():
    f = sweep()
    with pytest.raises(ValueError, match="not above 1"):
        measure.loop_margins(f, poles(f, 0.8, 1e4, 5e6))


def test_bias_that_never_starts_raises():
    f = sweep()
    leakage = 1e-7 * np.exp(1j * np.linspace(0, 3, f.size))
    with pytest.raises(ValueError, match="not above 1"):
        measure.loop_margins(f, leakage)


def test_positive_feedback_raises():
    f = sweep()
    with pytest.raises(ValueError, match="positive"):
        measure.loop_margins(f, -poles(f, 1000, 1e4, 5e6))


def test_record_that_starts_above_the_dominant_pole_raises():
    f = sweep()
    with pytest.raises(ValueError, match="does not start at DC"):
        measure.loop_margins(f, poles(f, 1e5, 1e2, 5e6))


@pytest.mark.parametrize("stop", [3e6, 100e6])
def test_record_cut_short_raises(stop):
    f = sweep()
    keep = f <= stop
    with pytest.raises(ValueError, match="cut short"):
        measure.loop_margins(f[keep], poles(f, 1000, 1e4, 5e6)[keep])


def test_record_that_starts_late_raises():
    f = sweep(1e4)
    with pytest.raises(ValueError, match="cut short"):
        measure.loop_margins(f, poles(f, 1000, 1e5, 5e6))


def test_coarse_record_raises():
    f = sweep(per_decade=2)
    with pytest.raises(ValueError, match="coarse"):
        measure.loop_margins(f, poles(f, 1000, 1e4, 5e4, 1e5))


@pytest.mark.parametrize("where", ["f", "loop"])
def test_nan_raises(where):
    f = sweep()
    arrays = {"f": f, "loop": poles(f, 1000, 1e4, 5e6)}
    arrays[where][100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.loop_margins(arrays["f"], arrays["loop"])


def test_mismatched_lengths_raise():
    f = sweep()
    with pytest.raises(ValueError, match="length"):
        measure.loop_margins(f, poles(f, 1000, 1e4, 5e6)[:-1])


def test_falling_frequency_raises():
    f = sweep()
    with pytest.raises(ValueError, match="increase"):
        measure.loop_margins(f[::-1], poles(f, 1000, 1e4, 5e6)[::-1])


# wrdata files

def test_read_loop_gain_returns_the_complex_record(tmp_path):
    f = sweep()
    loop = poles(f, 1000, 1e4, 5e6)
    frequency, read = measure.read_loop_gain(write_record(tmp_path / "loop_gain.txt", f, loop))
    np.testing.assert_allclose(frequency, f, rtol=1e-9)
    np.testing.assert_allclose(read, loop, rtol=1e-9)


GARBLED = [
    "",
    " frequency loop_real loop_imag\n",
    " frequency loop_real\n 1e3 1000\n 1e9 0\n",
    " frequency v(out) v(control)\n 1e3 1000 0\n 1e9 0 0\n",
    " time loop_real loop_imag\n 1e3 1000 0\n 1e9 0 0\n",
    " 1e3 1000 0\n 1e9 0 0\n",
    " frequency loop_real loop_imag\n 1e3 1000 0\n 1e9 0 abc\n",
    " frequency loop_real loop_imag\n 1e3 1000 0\n 1e9 0\n",
]


@pytest.mark.parametrize("text", GARBLED)
def test_read_loop_gain_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_loop_gain(path)


def test_read_loop_gain_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_loop_gain(tmp_path / "loop_gain.txt")


# Post script

def test_post_prints_the_known_margins(tmp_path):
    f = sweep()
    write_record(tmp_path / "loop_gain.txt", f, poles(f, 1000, 1e4, 5e6))
    crossover, margin = exact_margins(1000, 1e4, 5e6)
    expected = {"dc_gain_db": 20 * np.log10(abs(poles(f[:1], 1000, 1e4, 5e6)[0])),
                "crossover_mhz": crossover / 1e6, "phase_margin_deg": margin}
    assert figures(run_post(folder=tmp_path)) == pytest.approx(expected, rel=2e-3)
    assert figures(run_post("--dir", str(tmp_path))) == pytest.approx(expected, rel=2e-3)


DEAD = {
    "flat": lambda f: np.full(f.size, 30.0, dtype=complex),
    "never_started": lambda f: np.full(f.size, 1e-7, dtype=complex),
    "positive": lambda f: -poles(f, 1000, 1e4, 5e6),
    "nan": lambda f: np.where(f > 1e6, np.nan, poles(f, 1000, 1e4, 5e6)),
}


@pytest.mark.parametrize("name", sorted(DEAD))
def test_post_fails_on_a_dead_loop(tmp_path, name):
    f = sweep()
    write_record(tmp_path / "loop_gain.txt", f, DEAD[name](f))
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_post_fails_on_a_record_cut_short(tmp_path):
    f = sweep()
    keep = f <= 2e6
    write_record(tmp_path / "loop_gain.txt", f[keep], poles(f, 1000, 1e4, 5e6)[keep])
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "cut short" in result.stderr


def test_post_fails_on_a_wrong_vector(tmp_path):
    f = sweep()
    write_record(tmp_path / "loop_gain.txt", f, poles(f, 1000, 1e4, 5e6),
                 names=("v(control)", "v(drive)"))
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "loop_real" in result.stderr


@pytest.mark.parametrize("text", GARBLED)
def test_post_fails_on_a_garbled_file(tmp_path, text):
    (tmp_path / "loop_gain.txt").write_text(text)
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_post_fails_on_a_missing_file(tmp_path):
    assert run_post(folder=tmp_path).returncode != 0


def test_post_fails_without_a_run_folder():
    assert run_post().returncode != 0


# ngspice output

def test_bench_and_known_deck_read_one_include():
    assert INCLUDE in (ROOT / "benches" / "loop_gain.sp").read_text().splitlines()
    assert INCLUDE in (CASES / "known_loop_gain.cir").read_text().splitlines()


def run_known(folder, changes=()):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (CASES / "known_loop_gain.cir").read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in the known deck exactly once"
        text = text.replace(old, new)
    deck = Path(folder) / "known_loop_gain.cir"
    deck.write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    environment.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return run_post(folder=folder)


def test_ngspice_two_pole_loop_through_the_post(tmp_path):
    crossover, margin = exact_margins(1000, 1e4, 5e6)
    result = figures(run_known(tmp_path))
    assert result["dc_gain_db"] == pytest.approx(60 - 10 * np.log10(1.01), abs=1e-3)
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_ngspice_dead_loop_fails(tmp_path):
    result = run_known(tmp_path, [("g_first first 0 drive 0 10m", "g_first first 0 drive 0 0")])
    assert result.returncode != 0
    assert "not above 1" in result.stderr


def test_ngspice_loop_with_positive_feedback_fails(tmp_path):
    result = run_known(tmp_path, [("g_second 0 control first 0 1m", "g_second control 0 first 0 1m")])
    assert result.returncode != 0
    assert "positive" in result.stderr
