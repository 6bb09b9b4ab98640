import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from trimlna import measure
from trimlna.measure import F1, F2

from posts import figures, run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = 10e-12
IM3_LOW = 2 * F1 - F2
IM3_HIGH = 2 * F2 - F1


def grid(periods=6):
    samples = round(periods * measure.TONE_PERIOD / STEP)
    return np.arange(samples + 1) * STEP


def tones(t, amplitudes):
    return sum(a * np.cos(2 * np.pi * f * t) for f, a in amplitudes.items())


def write_wrdata(path, t, columns):
    names = " ".join(columns)
    rows = np.column_stack([t, *columns.values()])
    np.savetxt(path, rows, fmt="%.12e", header=f"time {names}", comments=" ")
    return path


def write_run(folder, t, records, log=None, stop=None):
    """Records of v(rf_out) and the deck's log, which prints the stop time first."""
    for name, v in records.items():
        write_wrdata(folder / name, t, {"v(rf_out)": v})
    stop = t[-1] if stop is None else stop
    (folder / "run.log").write_text(f"tone_stop = {stop:.12e}\n" + (log or ""))


def network(f, s11=0.0, s12=0.0, s21=0.0, s22=0.0):
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(f), unit="Hz"), s=s, z0=50)


def run_deck(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / "run.log").write_text(result.stdout)
    return folder


# Source power

def test_available_power_of_known_sources():
    assert measure.available_power_dbm(2.0) == pytest.approx(10.0)
    assert measure.available_power_dbm(0.2) == pytest.approx(-10.0)
    assert measure.available_power_dbm(0.2, rs=25) == pytest.approx(10 * np.log10(0.2))


@pytest.mark.parametrize("pin_dbm", [-40.0, -10.0, 0.0, 7.5])
def test_source_amplitude_inverts_available_power(pin_dbm):
    assert measure.available_power_dbm(measure.source_amplitude(pin_dbm)) == pytest.approx(pin_dbm)
    assert measure.source_amplitude(10.0) == pytest.approx(2.0)


@pytest.mark.parametrize("vs, rs", [(0.0, 50), (-1.0, 50), (np.nan, 50), (1.0, 0), (1.0, -50)])
def test_available_power_rejects_bad_input(vs, rs):
    with pytest.raises(ValueError):
        measure.available_power_dbm(vs, rs)


def test_source_amplitude_rejects_nan():
    with pytest.raises(ValueError):
        measure.source_amplitude(np.nan)


# Two-tone spectrum

def test_tone_amplitudes_use_the_last_periods():
    t = grid(9)
    v = 0.6 + tones(t, {F1: 0.3, F2: 0.7, IM3_HIGH: 0.01})
    settling = t.size - round(3 * measure.TONE_PERIOD / STEP)
    v[:settling] += np.random.default_rng(1).normal(0, 1.0, settling)
    amplitudes = measure.tone_amplitudes(t, v, [F1, F2, IM3_LOW, IM3_HIGH], periods=3)
    np.testing.assert_allclose(amplitudes, [0.3, 0.7, 0.0, 0.01], atol=1e-9)


@pytest.mark.parametrize("a1, a3, backoff_db", [
    (3.0, -100.0, 30.0),
    (3.0, 100.0, 30.0),
    (10.0, -2.0, 35.0),
    (0.5, -0.05, 25.0),
])
def test_iip3_of_a_cubic_matches_closed_form(a1, a3, backoff_db):
    iip3_amplitude = np.sqrt(4 / 3 * abs(a1 / a3))
    amplitude = iip3_amplitude * 10 ** (-backoff_db / 20)
    t = grid()
    x = tones(t, {F1: amplitude, F2: amplitude})

    # A matched source delivers half its open-circuit amplitude to the input
    pin_dbm = measure.available_power_dbm(2 * amplitude)
    expected = measure.available_power_dbm(2 * iip3_amplitude)
    assert measure.iip3_dbm(t, a1 * x + a3 * x**3, pin_dbm) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("lower, upper", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_worse_im3_side_decides(lower, upper):
    t = grid()
    v = tones(t, {F1: 1.0, F2: 0.5, IM3_LOW: lower, IM3_HIGH: upper})

    # Fundamentals average -3.0103 dB and the worse product is -40 dB
    assert measure.iip3_dbm(t, v, -20.0) == pytest.approx(-20 + (-3.0103 + 40) / 2, abs=1e-4)


@pytest.mark.parametrize("power", [2, 3])
def test_im3_slope_of_a_known_law(power):
    # IM3 grows as the tone amplitude to this power, so its slope in dB per dB is power
    t = grid()
    def record(pin_dbm):
        amplitude = measure.source_amplitude(pin_dbm) / 2
        im3 = 0.5 * (amplitude / 0.1) ** power * 1e-2
        return t, tones(t, {F1: amplitude, F2: amplitude, IM3_LOW: im3, IM3_HIGH: im3 / 2})
    slope = measure.im3_slope(record(-20.0), record(-25.0), -20.0, -25.0)
    assert slope == pytest.approx(power, abs=1e-3)


def test_im3_slope_needs_the_high_record_first():
    t = grid()
    low = (t, tones(t, {F1: 0.01, F2: 0.01, IM3_LOW: 1e-5, IM3_HIGH: 1e-5}))
    high = (t, tones(t, {F1: 0.02, F2: 0.02, IM3_LOW: 8e-5, IM3_HIGH: 8e-5}))
    assert measure.im3_slope(high, low, -20.0, -26.0206) == pytest.approx(3.0, abs=1e-3)
    with pytest.raises(ValueError, match="not above"):
        measure.im3_slope(low, high, -26.0206, -20.0)


def test_iip3_rejects_im3_in_the_floor():
    t = grid()
    v = tones(t, {F1: 1.0, F2: 1.0}) + np.random.default_rng(2).normal(0, 1e-4, t.size)
    with pytest.raises(ValueError, match="floor"):
        measure.iip3_dbm(t, v, -30.0)


def test_iip3_rejects_missing_fundamental():
    t = grid()
    v = tones(t, {F1: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})
    v += np.random.default_rng(3).normal(0, 1e-6, t.size)
    with pytest.raises(ValueError, match="fundamental"):
        measure.iip3_dbm(t, v, -30.0)


@pytest.mark.parametrize("level", [0.0, 0.6, 1.2345678])
def test_flat_record_raises(level):
    t = grid()
    with pytest.raises(ValueError, match="flat"):
        measure.iip3_dbm(t, np.full(t.size, level), -30.0)


def test_tones_within_rounding_of_the_record_raise():
    t = grid()
    v = 1.0 + tones(t, {F1: 1e-13, F2: 1e-13, IM3_LOW: 1e-14, IM3_HIGH: 1e-14})
    with pytest.raises(ValueError, match="flat"):
        measure.iip3_dbm(t, v, -30.0)


@pytest.mark.parametrize("fraction", [0.4, -0.4])
def test_record_may_end_half_a_step_from_the_stop_time(fraction):
    t = grid()
    v = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})
    iip3 = measure.iip3_dbm(t, v, -30.0, stop=t[-1] + fraction * STEP)
    assert iip3 == pytest.approx(-30 + 60 / 2, abs=1e-6)


@pytest.mark.parametrize("stop_periods", [6.05, 5.95, 12.0])
def test_record_that_does_not_end_at_the_stop_time_raises(stop_periods):
    t = grid()
    v = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})
    with pytest.raises(ValueError, match="stop time"):
        measure.iip3_dbm(t, v, -30.0, stop=stop_periods * measure.TONE_PERIOD)


def test_record_cut_at_3_2_periods_raises():
    t = grid()
    v = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})
    cut = t <= 3.2 * measure.TONE_PERIOD
    with pytest.raises(ValueError, match="stop time"):
        measure.iip3_dbm(t[cut], v[cut], -30.0, stop=t[-1])
    with pytest.raises(ValueError, match="stop time"):
        measure.im3_slope((t, v), (t[cut], v[cut] / 2), -30.0, -36.0, stop=t[-1])


def test_window_shorter_than_asked_raises():
    t = grid(2)
    v = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})
    with pytest.raises(ValueError, match="shorter"):
        measure.iip3_dbm(t, v, -30.0, periods=3)


def test_non_uniform_grid_raises():
    t = grid()
    t[500] += 0.1 * STEP
    v = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})
    with pytest.raises(ValueError, match="uniform"):
        measure.tone_amplitudes(t, v, [F1, F2])


def test_step_that_does_not_divide_the_window_raises():
    t = np.arange(9000) * 7e-12
    with pytest.raises(ValueError, match="whole number"):
        measure.tone_amplitudes(t, np.cos(2 * np.pi * F1 * t), [F1])


def test_frequency_off_the_bin_grid_raises():
    t = grid()
    with pytest.raises(ValueError, match="grid"):
        measure.tone_amplitudes(t, np.cos(2 * np.pi * F1 * t), [1.43e9])


@pytest.mark.parametrize("periods", [0, 2.5, "3"])
def test_bad_period_count_raises(periods):
    t = grid()
    with pytest.raises(ValueError):
        measure.tone_amplitudes(t, np.cos(2 * np.pi * F1 * t), [F1], periods=periods)


@pytest.mark.parametrize("where", ["t", "v"])
def test_nan_raises(where):
    t = grid()
    v = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})
    (t if where == "t" else v)[700] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.iip3_dbm(t, v, -30.0)


def test_empty_arrays_raise():
    with pytest.raises(ValueError, match="empty"):
        measure.iip3_dbm([], [], -30.0)


def test_mismatched_lengths_raise():
    t = grid()
    with pytest.raises(ValueError, match="length"):
        measure.tone_amplitudes(t, t[:-1], [F1])


# wrdata files

def test_read_wrdata_picks_the_named_vector(tmp_path):
    t = grid(1)
    path = write_wrdata(tmp_path / "two.txt", t, {"v(on)": np.ones_like(t), "v(off)": -t})
    with pytest.raises(ValueError, match="several"):
        measure.read_wrdata(path)
    time, off = measure.read_wrdata(path, "v(off)")
    np.testing.assert_allclose(time, t)
    np.testing.assert_allclose(off, -t)


def test_read_wrdata_fails_on_a_record_of_another_vector(tmp_path):
    t = grid(1)
    path = write_wrdata(tmp_path / "in.txt", t, {"v(rf_in)": np.cos(2 * np.pi * F1 * t)})
    with pytest.raises(ValueError, match="v\\(rf_out\\)"):
        measure.read_wrdata(path, measure.OUTPUT)


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0\n 1e-11 2.0\n",
    " time v(out)\n 0.0 1.0\n 1e-11 abc\n",
    " time v(out)\n 0.0 1.0\n 1e-11\n",
    " time v(out) time v(out)\n 0.0 1.0 0.0 1.0\n",
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_iip3_post_prints_on_off_and_improvement(tmp_path):
    t = grid()
    on = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-4})
    off = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-4, IM3_HIGH: 1e-2})
    write_run(tmp_path, t, {"on.txt": on, "off.txt": off})

    result = run_post("iip3_post.py", "--on", "on.txt", "--off", "off.txt",
                      "--pin-dbm", "-30", folder=tmp_path)
    assert figures(result) == pytest.approx(
        {"iip3_dbm": 0.0, "iip3_off_dbm": -10.0, "improvement_db": 10.0}, abs=1e-3)

    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30", "--dir", str(tmp_path))
    assert figures(result) == pytest.approx({"iip3_dbm": 0.0}, abs=1e-3)


def test_iip3_post_reads_the_levels_from_the_deck_log(tmp_path):
    t = grid()
    on = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-4})
    low = tones(t, {F1: 0.5, F2: 0.5, IM3_LOW: 1.25e-4, IM3_HIGH: 1e-5})
    write_run(tmp_path, t, {"on.txt": on, "low.txt": low},
              "pin_dbm = -2.000000e+01\npin_low_dbm = -2.602060e+01\n")
    result = run_post("iip3_post.py", "--on", "on.txt", "--low", "low.txt", folder=tmp_path)
    assert figures(result) == pytest.approx({"iip3_dbm": 10.0, "im3_slope": 3.0}, abs=1e-3)

    # without pin_low_dbm the deck made no low record, so no slope is printed
    write_run(tmp_path, t, {}, "pin_dbm = -2.000000e+01\n")
    result = run_post("iip3_post.py", "--on", "on.txt", "--low", "low.txt", folder=tmp_path)
    assert figures(result) == pytest.approx({"iip3_dbm": 10.0}, abs=1e-3)


@pytest.mark.parametrize("log", [
    None,
    "",
    "tone_stop = 8e-08\n",
    "pin_dbm = -20\n",
    "tone_stop = 8e-08\npin_dbm = -20\npin_dbm = -20\n",
    "tone_stop = 8e-08\ntone_stop = 8e-08\npin_dbm = -20\n",
    "tone_stop = 8e-08\npin_dbm = abc\n",
    "tone_stop = 8e-08\npin_dbm = nan\n",
    "tone_stop = nan\npin_dbm = -20\n",
    "tone_stop = inf\npin_dbm = -20\n",
    "tone_stop = -8e-08\npin_dbm = -20\n",
])
def test_iip3_post_fails_on_a_missing_or_garbled_level(tmp_path, log):
    t = grid()
    write_wrdata(tmp_path / "on.txt", t, {"v(rf_out)": tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})})
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    result = run_post("iip3_post.py", "--on", "on.txt", folder=tmp_path)
    assert result.returncode != 0
    assert "iip3_post" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_iip3_post_needs_the_stop_time_with_the_level_given(tmp_path):
    t = grid()
    on = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-4})
    write_run(tmp_path, t, {"on.txt": on})
    assert figures(run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30",
                            folder=tmp_path)) == pytest.approx({"iip3_dbm": 0.0}, abs=1e-3)
    (tmp_path / "run.log").write_text("")
    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30", folder=tmp_path)
    assert result.returncode != 0 and "tone_stop" in result.stderr


# Records of a dead circuit through the post

@pytest.mark.parametrize("level", [0.0, 0.6])
def test_iip3_post_fails_on_a_flat_record(tmp_path, level):
    t = grid()
    write_run(tmp_path, t, {"on.txt": np.full(t.size, level)})
    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30", folder=tmp_path)
    assert result.returncode != 0
    assert "flat" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_iip3_post_fails_on_a_record_of_rf_in(tmp_path):
    t = grid()
    v = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-4})
    write_wrdata(tmp_path / "on.txt", t, {"v(rf_in)": v})
    (tmp_path / "run.log").write_text(f"tone_stop = {t[-1]:.12e}\n")
    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30", folder=tmp_path)
    assert result.returncode != 0
    assert "v(rf_out)" in result.stderr

    # another vector only when named
    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30",
                      "--vector", "v(rf_in)", folder=tmp_path)
    assert figures(result) == pytest.approx({"iip3_dbm": 0.0}, abs=1e-3)


@pytest.mark.parametrize("record", ["on", "off", "low"])
def test_iip3_post_fails_on_a_record_cut_at_3_2_periods(tmp_path, record):
    t = grid()
    records = {
        "on": tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-4}),
        "off": tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-4, IM3_HIGH: 1e-2}),
        "low": tones(t, {F1: 0.5, F2: 0.5, IM3_LOW: 1.25e-4, IM3_HIGH: 1e-5}),
    }
    write_run(tmp_path, t, {f"{name}.txt": v for name, v in records.items()},
              "pin_dbm = -20\npin_low_dbm = -2.602060e+01\noff_record = 1\n")
    arguments = ["--on", "on.txt", "--off", "off.txt", "--low", "low.txt"]
    assert figures(run_post("iip3_post.py", *arguments, folder=tmp_path)) == pytest.approx(
        {"iip3_dbm": 10.0, "iip3_off_dbm": 0.0, "improvement_db": 10.0, "im3_slope": 3.0}, abs=1e-3)

    cut = t <= 3.2 * measure.TONE_PERIOD
    write_wrdata(tmp_path / f"{record}.txt", t[cut], {"v(rf_out)": records[record][cut]})
    result = run_post("iip3_post.py", *arguments, folder=tmp_path)
    assert result.returncode != 0
    assert "stop time" in result.stderr


def test_iip3_post_fails_on_a_nan_level(tmp_path):
    t = grid()
    v = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-4})
    write_run(tmp_path, t, {"on.txt": v})
    lines = (tmp_path / "on.txt").read_text().splitlines()
    lines[-100] = f" {t[-99]:.12e}  nan"
    (tmp_path / "on.txt").write_text("\n".join(lines) + "\n")
    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30", folder=tmp_path)
    assert result.returncode != 0
    assert "NaN" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_iip3_post_reads_the_off_record_only_when_the_deck_made_it(tmp_path):
    t = grid()
    on = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-4})
    off = tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-4, IM3_HIGH: 1e-2})
    write_run(tmp_path, t, {"on.txt": on}, "pin_dbm = -30\n")
    result = run_post("iip3_post.py", "--on", "on.txt", "--off", "off.txt", folder=tmp_path)
    assert figures(result) == pytest.approx({"iip3_dbm": 0.0}, abs=1e-3)

    # a deck that printed off_record must have made the file
    write_run(tmp_path, t, {}, "pin_dbm = -30\noff_record = 1\n")
    result = run_post("iip3_post.py", "--on", "on.txt", "--off", "off.txt", folder=tmp_path)
    assert result.returncode != 0 and "off.txt" in result.stderr
    write_wrdata(tmp_path / "off.txt", t, {"v(rf_out)": off})
    result = run_post("iip3_post.py", "--on", "on.txt", "--off", "off.txt", folder=tmp_path)
    assert figures(result) == pytest.approx(
        {"iip3_dbm": 0.0, "iip3_off_dbm": -10.0, "improvement_db": 10.0}, abs=1e-3)


def test_iip3_post_fails_when_the_low_record_is_missing(tmp_path):
    t = grid()
    write_run(tmp_path, t, {"on.txt": tones(t, {F1: 1.0, F2: 1.0, IM3_LOW: 1e-3, IM3_HIGH: 1e-3})},
              "pin_dbm = -20\npin_low_dbm = -25\n")
    result = run_post("iip3_post.py", "--on", "on.txt", "--low", "low.txt", folder=tmp_path)
    assert result.returncode != 0
    assert "low.txt" in result.stderr


@pytest.mark.parametrize("content", [
    None,
    " time v(out)\n 0.0 1.0\n 1e-11 abc\n",
    "",
])
def test_iip3_post_fails_on_missing_or_garbled_file(tmp_path, content):
    (tmp_path / "run.log").write_text("tone_stop = 8e-08\n")
    if content is not None:
        (tmp_path / "on.txt").write_text(content)
    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30", folder=tmp_path)
    assert result.returncode != 0
    assert "on.txt" in result.stderr


def test_iip3_post_fails_on_a_raw_time_grid(tmp_path):
    t = np.sort(np.concatenate([grid(), grid()[1:-1] + 0.3 * STEP]))
    write_run(tmp_path, t, {"on.txt": tones(t, {F1: 1.0, F2: 1.0})})
    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30", folder=tmp_path)
    assert result.returncode != 0
    assert "uniform" in result.stderr


def test_post_fails_without_a_run_folder():
    result = run_post("iip3_post.py", "--on", "on.txt", "--pin-dbm", "-30")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# S11 and K on hand-built networks

BAND_S11 = np.linspace(0.4e9, 3e9, 14)
F_S11 = np.concatenate([[0.2e9, 0.3e9], BAND_S11, [3.2e9, 3.5e9]])
BAND_K = np.geomspace(10e6, 20e9, 15)
F_K = np.concatenate([[5e6], BAND_K, [30e9]])
POSITIONS = {"low edge": 0, "middle": 7, "high edge": -1}


@pytest.mark.parametrize("position", POSITIONS)
def test_s11_max_finds_the_worst_point(position):
    levels_db = np.where(np.arange(BAND_S11.size) % 2, -25.0, -18.0)
    levels_db[POSITIONS[position]] = -12.0
    levels_db = np.concatenate([[-1.0, -1.0], levels_db, [-1.0, -1.0]])
    s11 = 10 ** (levels_db / 20) * np.exp(1j * np.linspace(0, 3, F_S11.size))
    assert measure.s11_max_db(network(F_S11, s11=s11)) == pytest.approx(-12.0)


@pytest.mark.parametrize("f", [np.linspace(0.5e9, 3.5e9, 20), np.linspace(0.2e9, 2.9e9, 20)])
def test_s11_max_rejects_a_network_short_of_the_band(f):
    with pytest.raises(ValueError, match="cover"):
        measure.s11_max_db(network(f, s11=0.1))


def test_s11_max_rejects_nan_in_band():
    s11 = np.full(F_S11.size, 0.1, dtype=complex)
    s11[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure.s11_max_db(network(F_S11, s11=s11))


@pytest.mark.parametrize("position", POSITIONS)
def test_k_min_finds_the_worst_point(position):
    # With S11 = S22 = 0 and S21 = 2, S12 of 0.1, 0.25 and 0.4 gives K of 2.6, 1.25 and 1.025
    s12 = np.where(np.arange(BAND_K.size) % 2, 0.1, 0.25)
    s12[POSITIONS[position]] = 0.4
    s12 = np.concatenate([[0.4], s12, [0.4]])

    # Outside the band S11 = 0.9 brings K down to 0.51875
    s11 = np.zeros(F_K.size)
    s11[[0, -1]] = 0.9
    assert measure.k_min(network(F_K, s11=s11, s12=s12, s21=2.0)) == pytest.approx(1.025)


def test_k_uses_the_determinant_with_its_sign():
    # Delta is zero here, so K = 0.5 / 0.5
    assert measure.k_min(network(F_K, 0.5, 0.5, 0.5, 0.5)) == pytest.approx(1.0)
    assert measure.k_min(network(F_K, 0.2, 0.4, 0.4, -0.2)) == pytest.approx(3.0)


def test_k_min_rejects_zero_loop_gain_in_band():
    s12 = np.full(F_K.size, 0.1)
    s12[8] = 0.0
    with pytest.raises(ValueError, match="zero"):
        measure.k_min(network(F_K, s12=s12, s21=2.0))


@pytest.mark.parametrize("f", [np.geomspace(20e6, 30e9, 20), np.geomspace(5e6, 19e9, 20)])
def test_k_min_rejects_a_network_short_of_the_band(f):
    with pytest.raises(ValueError, match="cover"):
        measure.k_min(network(f, s12=0.1, s21=2.0))


def test_k_min_rejects_one_port_and_non_networks():
    one_port = skrf.Network(frequency=skrf.Frequency.from_f(F_K, unit="Hz"),
                            s=np.zeros((F_K.size, 1, 1)), z0=50)
    with pytest.raises(ValueError, match="ports"):
        measure.k_min(one_port)
    with pytest.raises(ValueError, match="Network"):
        measure.k_min(np.zeros((F_K.size, 2, 2)))


# Touchstone files

OPTION = "# Hz S RI R 50\n"
ROW = " 1e7 0.2 0 0.4 0 0.4 0 -0.2 0\n 3e10 0.2 0 0.4 0 0.4 0 -0.2 0\n"


@pytest.mark.parametrize("text", [
    "",
    ROW,
    OPTION + " 1e7 0.2 0\n 3e10 0.2 0\n",
    OPTION + " 1e7 0.2 0 0.4 zz 0.4 0 -0.2 0\n",
    "# Hz S RI R 75\n" + ROW,
    OPTION + OPTION + ROW,
])
def test_garbled_touchstone_fails_both_posts(tmp_path, text):
    (tmp_path / "bad.s2p").write_text(text)
    with pytest.raises(ValueError):
        measure.read_touchstone(tmp_path / "bad.s2p")
    for figure in ("s11_max_db", "k_min"):
        result = run_post("touchstone_post.py", "--figure", figure, "--file", "bad.s2p", folder=tmp_path)
        assert result.returncode != 0, figure


def test_missing_touchstone_fails_both_posts(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_touchstone(tmp_path / "missing.s2p")
    for figure in ("s11_max_db", "k_min"):
        result = run_post("touchstone_post.py", "--figure", figure, "--file", "missing.s2p", folder=tmp_path)
        assert result.returncode != 0, figure
        assert "no such file" in result.stderr, figure


def test_touchstone_posts_fail_on_missing_file(tmp_path):
    for figure in ("s11_max_db", "k_min"):
        assert run_post("touchstone_post.py", "--figure", figure, "--file", "none.s2p",
                        folder=tmp_path).returncode != 0


def test_touchstone_post_refuses_an_unknown_figure(lpad_folder):
    assert run_post("touchstone_post.py", "--figure", "s22_max_db", "--file", "lpad_sparam.s2p",
                    folder=lpad_folder).returncode != 0


# ngspice S-parameter export

@pytest.fixture(scope="module")
def lpad_folder(tmp_path_factory):
    return run_deck("lpad_sparam.cir", tmp_path_factory.mktemp("lpad"))


def test_ngspice_lpad_touchstone_reads_as_computed(lpad_folder):
    lpad = measure.read_touchstone(lpad_folder / "lpad_sparam.s2p")
    assert lpad.f[0] == pytest.approx(10e6)
    assert lpad.f[-1] >= 20e9
    np.testing.assert_allclose(lpad.s, np.broadcast_to([[0.2, 0.4], [0.4, -0.2]], lpad.s.shape),
                               atol=1e-6)


def test_ngspice_lpad_through_the_posts(lpad_folder):
    result = run_post("touchstone_post.py", "--figure", "s11_max_db", "--file", "lpad_sparam.s2p",
                      folder=lpad_folder)
    assert figures(result) == pytest.approx({"s11_max_db": -13.9794}, abs=1e-3)
    result = run_post("touchstone_post.py", "--figure", "k_min", "--file", "lpad_sparam.s2p",
                      folder=lpad_folder)
    assert figures(result) == pytest.approx({"k_min": 3.0}, abs=1e-3)


def test_ngspice_touchstone_keeps_s21_and_s12_apart(tmp_path):
    active = measure.read_touchstone(run_deck("active_sparam.cir", tmp_path) / "active_sparam.s2p")
    for f, s in zip(active.f, active.s):
        y = np.array([[10e-3, 2e-3], [30e-3, 20e-3 + 2j * np.pi * f * 1e-12]])
        expected = (np.eye(2) - 50 * y) @ np.linalg.inv(np.eye(2) + 50 * y)
        np.testing.assert_allclose(s, expected, atol=1e-6)


# ngspice two-tone transient

def test_ngspice_cubic_iip3(tmp_path):
    run_deck("cubic_two_tone.cir", tmp_path)
    on = measure.read_wrdata(tmp_path / "cubic_on.txt", "v(on)")
    off = measure.read_wrdata(tmp_path / "cubic_off.txt", "v(off)")
    assert measure.iip3_dbm(*on, -35.0, stop=80e-9) == pytest.approx(
        measure.available_power_dbm(0.4), abs=0.2)
    assert measure.iip3_dbm(*off, -35.0, stop=80e-9) == pytest.approx(
        measure.available_power_dbm(0.2), abs=0.2)


@pytest.mark.parametrize("level", [[], ["--pin-dbm", "-35"]])
def test_ngspice_cubic_through_the_iip3_post(tmp_path, level):
    run_deck("two_tone_cubic.cir", tmp_path)
    result = run_post("iip3_post.py", "--on", "cubic_on.txt", "--off", "cubic_off.txt",
                      *level, folder=tmp_path)
    values = figures(result)
    assert values["iip3_dbm"] == pytest.approx(measure.available_power_dbm(0.4), abs=0.2)
    assert values["iip3_off_dbm"] == pytest.approx(measure.available_power_dbm(0.2), abs=0.2)
    assert values["improvement_db"] == pytest.approx(6.02, abs=0.1)
