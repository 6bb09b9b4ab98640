import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from trimlna import measure

import posts
from posts import figures

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
CURRENT = 8e-3
LN50 = np.log(50)


def uniform(length, step=10e-9):
    return np.arange(round(length / step) + 1) * step


def uneven(length, seed=1):
    steps = np.random.default_rng(seed).uniform(2e-9, 18e-9, round(length / 10e-9))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= length]


def ramp(t, rise):
    return VDD * np.clip(t / rise, 0, 1)


def exponential(t, start, tau):
    return -CURRENT * (1 - np.exp(-np.clip(t - start, 0, None) / tau))


def write_wrdata(path, t, supply, current, branch="i(vdd)"):
    rows = np.column_stack([t, supply, current])
    np.savetxt(path, rows, fmt="%.8e", header=f"time v(vdd) {branch}", comments=" ")
    return path


def run_post(*args, folder=None, vdd=None):
    return posts.run_post("startup_post.py", *args, folder=folder,
                          environment=None if vdd is None else {"SIGNOFF_VDD": str(vdd)})


# Known settling

@pytest.mark.parametrize("grid", [uniform, uneven])
@pytest.mark.parametrize("start", [9e-6, 4e-6, 12e-6])
def test_exponential_settles_tau_ln50_after_the_90_percent_point(grid, start):
    t = grid(60e-6)
    tau = 2e-6
    settle = measure.settle_time(t, ramp(t, 10e-6), exponential(t, start, tau), VDD)
    assert settle == pytest.approx(start + tau * LN50 - 9e-6, rel=1e-3)


def test_sign_of_the_current_does_not_matter():
    t = uniform(60e-6)
    supply, current = ramp(t, 10e-6), exponential(t, 9e-6, 2e-6)
    assert measure.settle_time(t, supply, -current, VDD) == pytest.approx(
        measure.settle_time(t, supply, current, VDD), rel=1e-12)


def test_tolerance_sets_the_band():
    t = uniform(60e-6)
    settle = measure.settle_time(t, ramp(t, 10e-6), exponential(t, 9e-6, 2e-6), VDD,
                                 tolerance=0.1)
    assert settle == pytest.approx(2e-6 * np.log(10), rel=1e-3)


def test_current_settled_before_the_supply_gives_zero():
    t = uniform(60e-6)
    assert measure.settle_time(t, ramp(t, 30e-6), exponential(t, 0.0, 1e-6), VDD) == 0.0


def test_flat_leakage_current_fails():
    t = uniform(60e-6)
    leakage = np.where(t > 10e-6, -1e-9, 0.0)
    with pytest.raises(ValueError, match="started"):
        measure.settle_time(t, ramp(t, 10e-6), leakage, VDD)


def test_current_at_the_working_level_before_the_ramp_fails():
    t = uniform(60e-6)
    with pytest.raises(ValueError, match="before the supply rises"):
        measure.settle_time(t, ramp(t, 10e-6), np.full(t.size, -CURRENT), VDD)


def test_supply_already_up_at_the_start_fails():
    t = uniform(60e-6)
    with pytest.raises(ValueError, match="no ramp"):
        measure.settle_time(t, np.full(t.size, VDD), exponential(t, 0.0, 1e-6), VDD)


@pytest.mark.parametrize("ratio, passes", [(1.05, True), (0.95, False), (0.5, False)])
def test_final_current_must_reach_the_started_level(ratio, passes):
    t = uniform(60e-6)
    current = exponential(t, 9e-6, 2e-6) * ratio * measure.STARTED_CURRENT / CURRENT
    if passes:
        settle = measure.settle_time(t, ramp(t, 10e-6), current, VDD)
        assert settle == pytest.approx(2e-6 * LN50, rel=1e-3)
    else:
        with pytest.raises(ValueError, match="started"):
            measure.settle_time(t, ramp(t, 10e-6), current, VDD)


@pytest.mark.parametrize("height", [0.1, -0.1])
def test_late_glitch_moves_the_result_past_it(height):
    t = uniform(60e-6)
    current = exponential(t, 9e-6, 1e-6)
    glitch = (t >= 30e-6 - 1e-12) & (t < 30.5e-6 - 1e-12)
    current[glitch] *= 1 + height
    settle = measure.settle_time(t, ramp(t, 10e-6), current, VDD)
    assert settle == pytest.approx(30.5e-6 - 9e-6, abs=10e-9)


# Bad records

def test_record_too_short_for_the_final_value_raises():
    t = uniform(15e-6)
    with pytest.raises(ValueError, match="too short"):
        measure.settle_time(t, ramp(t, 10e-6), exponential(t, 9e-6, 2e-6), VDD)


def test_supply_short_of_90_percent_raises():
    t = uniform(60e-6)
    supply = 0.89 * ramp(t, 10e-6)
    with pytest.raises(ValueError, match="never reaching"):
        measure.settle_time(t, supply, exponential(t, 9e-6, 2e-6), VDD)


def test_zero_final_current_raises():
    t = uniform(60e-6)
    with pytest.raises(ValueError, match="started"):
        measure.settle_time(t, ramp(t, 10e-6), np.zeros(t.size), VDD)


@pytest.mark.parametrize("where", ["t", "supply", "current"])
def test_nan_raises(where):
    t = uniform(60e-6)
    arrays = {"t": t, "supply": ramp(t, 10e-6), "current": exponential(t, 9e-6, 2e-6)}
    arrays[where][100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.settle_time(arrays["t"], arrays["supply"], arrays["current"], VDD)


def test_empty_arrays_raise():
    with pytest.raises(ValueError, match="empty"):
        measure.settle_time([], [], [], VDD)


def test_mismatched_lengths_raise():
    t = uniform(60e-6)
    with pytest.raises(ValueError, match="length"):
        measure.settle_time(t, ramp(t, 10e-6)[:-1], exponential(t, 9e-6, 2e-6), VDD)


def test_non_increasing_time_raises():
    t = uniform(60e-6)
    supply, current = ramp(t, 10e-6), exponential(t, 9e-6, 2e-6)
    t[200] = t[199]
    with pytest.raises(ValueError, match="increase"):
        measure.settle_time(t, supply, current, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.2, np.nan])
def test_bad_supply_voltage_raises(vdd):
    t = uniform(60e-6)
    with pytest.raises(ValueError, match="vdd"):
        measure.settle_time(t, ramp(t, 10e-6), exponential(t, 9e-6, 2e-6), vdd)


# wrdata files

@pytest.mark.parametrize("branch", ["i(vdd)", "vdd#branch"])
def test_read_supply_takes_either_current_name(tmp_path, branch):
    t = uniform(1e-6)
    path = write_wrdata(tmp_path / "startup.txt", t, ramp(t, 0.5e-6), -t, branch)
    time, supply, current = measure.read_supply(path)
    np.testing.assert_allclose(time, t)
    np.testing.assert_allclose(supply, ramp(t, 0.5e-6))
    np.testing.assert_allclose(current, -t)


GARBLED = [
    "",
    " time v(vdd) i(vdd)\n",
    " time v(vdd)\n 0 0\n 1e-9 1.2\n",
    " time i(vdd)\n 0 0\n 1e-9 -1e-3\n",
    " time v(vdd) i(vdd) vdd#branch\n 0 0 0 0\n 1e-9 1.2 -1e-3 -1e-3\n",
    " 0 0 0\n 1e-9 1.2 -1e-3\n",
    " time v(vdd) i(vdd)\n 0 0 0\n 1e-9 1.2 abc\n",
    " time v(vdd) i(vdd)\n 0 0 0\n 1e-9 1.2\n",
]


@pytest.mark.parametrize("text", GARBLED)
def test_read_supply_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_supply(path)


# Post script

def write_ramps(folder, fast_tau, slow_tau):
    fast = uniform(40e-6, 20e-9)
    slow = uniform(140e-6, 100e-9)
    write_wrdata(folder / "startup_fast.txt", fast, ramp(fast, 100e-9),
                 exponential(fast, 0.0, fast_tau))
    write_wrdata(folder / "startup_slow.txt", slow, ramp(slow, 100e-6),
                 exponential(slow, 90e-6, slow_tau))


@pytest.mark.parametrize("fast_tau, slow_tau", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_post_reports_the_worse_ramp(tmp_path, fast_tau, slow_tau):
    write_ramps(tmp_path, fast_tau, slow_tau)
    fast = (fast_tau * LN50 - 90e-9) * 1e6
    slow = slow_tau * LN50 * 1e6
    expected = {"settle_us": max(fast, slow), "settle_fast_us": fast, "settle_slow_us": slow}

    result = run_post(folder=tmp_path, vdd=VDD)
    assert figures(result) == pytest.approx(expected, rel=2e-3)

    result = run_post("--dir", str(tmp_path), "--vdd", str(VDD))
    assert figures(result) == pytest.approx(expected, rel=2e-3)


def test_post_takes_vdd_from_the_command_line_first(tmp_path):
    write_ramps(tmp_path, 1e-6, 3e-6)
    assert run_post("--vdd", str(VDD), folder=tmp_path, vdd=2 * VDD).returncode == 0
    assert run_post(folder=tmp_path, vdd=2 * VDD).returncode != 0


@pytest.mark.parametrize("text", GARBLED + [" time v(vdd) i(vdd)\n 0 nan 0\n 1e-9 1.2 -1e-3\n"])
def test_post_fails_on_a_garbled_file(tmp_path, text):
    write_ramps(tmp_path, 1e-6, 3e-6)
    (tmp_path / "startup_slow.txt").write_text(text)
    result = run_post(folder=tmp_path, vdd=VDD)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


@pytest.mark.parametrize("name", ["startup_fast.txt", "startup_slow.txt"])
def test_post_fails_on_a_missing_file(tmp_path, name):
    write_ramps(tmp_path, 1e-6, 3e-6)
    (tmp_path / name).unlink()
    assert run_post(folder=tmp_path, vdd=VDD).returncode != 0


def test_post_fails_on_a_record_too_short(tmp_path):
    write_ramps(tmp_path, 1e-6, 30e-6)
    assert run_post(folder=tmp_path, vdd=VDD).returncode != 0


@pytest.mark.parametrize("name", ["startup_fast.txt", "startup_slow.txt"])
def test_post_fails_on_a_bias_that_never_starts(tmp_path, name):
    write_ramps(tmp_path, 1e-6, 3e-6)
    t, supply, _ = measure.read_supply(tmp_path / name)
    write_wrdata(tmp_path / name, t, supply, np.where(supply > 0, -1e-9, 0.0))
    result = run_post(folder=tmp_path, vdd=VDD)
    assert result.returncode != 0
    assert "started" in result.stderr
    assert "settle_us" not in result.stdout


@pytest.mark.parametrize("vdd", [None, "", "abc"])
def test_post_fails_without_a_supply_voltage(tmp_path, vdd):
    write_ramps(tmp_path, 1e-6, 3e-6)
    assert run_post(folder=tmp_path, vdd=vdd).returncode != 0


def test_post_fails_without_a_run_folder():
    assert run_post("--vdd", str(VDD)).returncode != 0


# ngspice output

RC_DECK = """RC load on a supply ramp
vdd vdd 0 dc 1.2 pwl(0 0 {rise} 1.2)
r1 vdd charge 10
c1 charge 0 100n
r2 vdd 0 100
.save v(vdd) i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 10n {length} 0 20n
wrdata {name} v(vdd) i(vdd)
.endc
.end
"""


def rc_settle(rise, tau=1e-6, ratio=10.0):
    # At the end of the ramp the capacitor lags the supply by vdd tau / rise (1 - exp(-rise / tau))
    amplitude = ratio * tau / rise * (1 - np.exp(-rise / tau))
    return rise + tau * np.log(amplitude / 0.02) - 0.9 * rise


def test_ngspice_rc_ramps_through_the_post(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for name, rise, length in (("startup_fast.txt", 100e-9, 20e-6),
                               ("startup_slow.txt", 10e-6, 30e-6)):
        deck = tmp_path / f"{name}.cir"
        deck.write_text(RC_DECK.format(rise=rise, length=length, name=name))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

    t, supply, current = measure.read_supply(tmp_path / "startup_fast.txt")
    assert current[-1] == pytest.approx(-VDD / 100, rel=1e-3)

    fast, slow = rc_settle(100e-9) * 1e6, rc_settle(10e-6) * 1e6
    result = run_post(folder=tmp_path, vdd=VDD)
    assert figures(result) == pytest.approx(
        {"settle_us": fast, "settle_fast_us": fast, "settle_slow_us": slow}, rel=2e-3)
