import re
import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import tomllib

from trimlna import measure

import posts
from posts import figures

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
CURRENT = 8e-3
LN50 = np.log(50)
TARGET = 2 * VDD / 3
BAND = measure.SETTLE_TOLERANCE * VDD / 3
DROP = 0.1

# M1's current through RL alone, with the bleed off
RL_DROP = 9e-3 * 70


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


def held_out(t, supply, start, tau, drop=DROP):
    return 2 * supply / 3 - drop * np.exp(-np.clip(t - start, 0, None) / tau)


def write_wrdata(path, t, supply, current, branch="i(vdd)", out=None, bleed=None):
    columns = {"v(vdd)": supply, branch: current}
    if out is not None:
        columns["v(rf_out)"] = out
    if bleed is not None:
        columns["v(xdut.vbleed)"] = bleed
    rows = np.column_stack([t, *columns.values()])
    np.savetxt(path, rows, fmt="%.8e", header=f"time {' '.join(columns)}", comments=" ")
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


# Out's level

@pytest.mark.parametrize("grid", [uniform, uneven])
@pytest.mark.parametrize("start", [10e-6, 14e-6])
def test_out_settles_tau_ln_drop_over_band_after_the_loop_takes_hold(grid, start):
    t = grid(60e-6)
    supply = ramp(t, 10e-6)
    tau = 1e-6
    settle = measure.level_settle_time(t, supply, held_out(t, supply, start, tau), VDD,
                                       TARGET, 0.05, BAND)
    assert settle == pytest.approx(start + tau * np.log(DROP / BAND) - 9e-6, rel=1e-3)


def test_out_settled_before_the_supply_gives_zero():
    t = uniform(60e-6)
    supply = ramp(t, 10e-6)
    out = np.where(supply >= 0.5 * VDD, TARGET, 0.0)
    assert measure.level_settle_time(t, supply, out, VDD, TARGET, 0.05, BAND) == 0.0


@pytest.mark.parametrize("offset, passes", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_out_must_end_within_the_window(offset, passes):
    t = uniform(60e-6)
    supply = ramp(t, 10e-6)
    out = held_out(t, supply, 10e-6, 1e-6) + offset
    if passes:
        measure.level_settle_time(t, supply, out, VDD, TARGET, 0.05, BAND)
    else:
        with pytest.raises(ValueError, match="outside"):
            measure.level_settle_time(t, supply, out, VDD, TARGET, 0.05, BAND)


@pytest.mark.parametrize("bleed", ["off", "on"])
def test_loop_held_at_a_rail_fails(bleed):
    t = uniform(60e-6)
    supply = ramp(t, 10e-6)
    out = np.clip(supply - RL_DROP, 0, None) if bleed == "off" else 0.99 * supply
    with pytest.raises(ValueError, match="outside"):
        measure.level_settle_time(t, supply, out, VDD, TARGET, 0.05, BAND)


def test_out_still_moving_at_the_end_fails():
    t = uniform(60e-6)
    supply = ramp(t, 10e-6)
    with pytest.raises(ValueError, match="too short"):
        measure.level_settle_time(t, supply, held_out(t, supply, 10e-6, 20e-6, drop=0.3), VDD,
                                  TARGET, 0.2, BAND)


def test_out_without_a_ramp_fails():
    t = uniform(60e-6)
    supply = np.full(t.size, VDD)
    with pytest.raises(ValueError, match="no ramp"):
        measure.level_settle_time(t, supply, np.full(t.size, TARGET), VDD, TARGET, 0.05, BAND)


def test_out_with_a_supply_short_of_90_percent_fails():
    t = uniform(60e-6)
    supply = 0.89 * ramp(t, 10e-6)
    with pytest.raises(ValueError, match="never reaching"):
        measure.level_settle_time(t, supply, 2 * supply / 3, VDD, 2 * 0.89 * VDD / 3, 0.05, BAND)


@pytest.mark.parametrize("where", ["t", "supply", "level"])
def test_out_nan_raises(where):
    t = uniform(60e-6)
    supply = ramp(t, 10e-6)
    arrays = {"t": t, "supply": supply, "level": held_out(t, supply, 10e-6, 1e-6)}
    arrays[where][100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.level_settle_time(arrays["t"], arrays["supply"], arrays["level"], VDD,
                                  TARGET, 0.05, BAND)


def test_out_mismatched_lengths_raise():
    t = uniform(60e-6)
    supply = ramp(t, 10e-6)
    with pytest.raises(ValueError, match="length"):
        measure.level_settle_time(t, supply, held_out(t, supply, 10e-6, 1e-6)[:-1], VDD,
                                  TARGET, 0.05, BAND)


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

def write_ramps(folder, fast_tau, slow_tau, out_tau=1e-6):
    fast = uniform(40e-6, 20e-9)
    slow = uniform(140e-6, 100e-9)
    for name, t, rise, start, tau in (("startup_fast.txt", fast, 100e-9, 0.0, fast_tau),
                                      ("startup_slow.txt", slow, 100e-6, 90e-6, slow_tau)):
        supply = ramp(t, rise)
        write_wrdata(folder / name, t, supply, exponential(t, start, tau),
                     out=held_out(t, supply, rise, out_tau), bleed=supply / 3)


def out_settle(rise, tau=1e-6, drop=DROP):
    return rise + tau * np.log(drop / BAND) - 0.9 * rise


LEVELS = ("out_level_error_pct", "out_level_fast_pct", "out_level_slow_pct")


def timings(result):
    """The post's times, once its level figures show out ending on 2 vdd/3."""
    printed_figures = figures(result)
    levels = {name: printed_figures.pop(name) for name in LEVELS}
    assert all(abs(value) < 0.05 for value in levels.values()), levels
    return printed_figures


@pytest.mark.parametrize("fast_tau, slow_tau", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_post_reports_the_worse_ramp(tmp_path, fast_tau, slow_tau):
    write_ramps(tmp_path, fast_tau, slow_tau)
    fast = (fast_tau * LN50 - 90e-9) * 1e6
    slow = slow_tau * LN50 * 1e6
    out_fast, out_slow = out_settle(100e-9) * 1e6, out_settle(100e-6) * 1e6
    expected = {"settle_us": max(fast, slow), "settle_fast_us": fast, "settle_slow_us": slow,
                "out_settle_us": max(out_fast, out_slow), "out_settle_fast_us": out_fast,
                "out_settle_slow_us": out_slow}

    result = run_post(folder=tmp_path, vdd=VDD)
    assert timings(result) == pytest.approx(expected, rel=2e-3)

    result = run_post("--dir", str(tmp_path), "--vdd", str(VDD))
    assert timings(result) == pytest.approx(expected, rel=2e-3)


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
    write_wrdata(tmp_path / name, t, supply, np.where(supply > 0, -1e-9, 0.0),
                 out=supply, bleed=supply)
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


def post_window():
    spec = importlib.util.spec_from_file_location("startup_post", ROOT / "benches" / "startup_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.LEVEL_WINDOW


def test_out_window_covers_the_loop_error_and_the_divider_matching():
    assert 0.04 < post_window() < 0.08


def shift_out(folder, name, change):
    path = folder / name
    t, supply, current = measure.read_supply(path)
    _, out = measure.read_wrdata(path, "v(rf_out)")
    out, bleed = change(t, supply, out)
    write_wrdata(path, t, supply, current, out=out, bleed=bleed)


def out_level_limit():
    """The out_level row's bound, from the project's sign-off configuration."""
    with open(ROOT / "signoff" / "trimlna.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "out_level"]
    assert len(rows) == 1 and set(rows[0]) >= {"max", "figure"}
    assert rows[0]["figure"] == "startup.out_level_error_pct"
    return rows[0]["max"]


def printed(result, name):
    values = re.findall(rf"^{name} = (\S+)$", result.stdout, re.M)
    assert len(values) == 1, result.stdout
    return float(values[0])


def test_row_bound_is_the_post_window():
    assert out_level_limit() == pytest.approx(100 * post_window(), abs=0.05)


@pytest.mark.parametrize("name", ["startup_fast.txt", "startup_slow.txt"])
@pytest.mark.parametrize("share, passes", [(0.95, True), (-0.95, True), (1.05, False), (-1.05, False)])
def test_post_judges_out_against_its_window(tmp_path, name, share, passes):
    write_ramps(tmp_path, 1e-6, 3e-6)
    shift = share * post_window() * TARGET
    shift_out(tmp_path, name, lambda t, supply, out: (out + shift * supply / VDD, supply / 3))
    result = run_post(folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    error = printed(result, "out_level_error_pct")
    assert error == pytest.approx(100 * abs(share) * post_window(), rel=0.02)
    which = "fast" if "fast" in name else "slow"
    assert printed(result, f"out_level_{which}_pct") * share > 0
    if passes:
        assert error <= out_level_limit()
        assert printed(result, "out_settle_us") >= 0
    else:
        assert error > out_level_limit()
        assert "outside" in result.stderr
        assert "out_settle_us" not in result.stdout
    # the bias's own settling is still judged by the startup row
    assert printed(result, "settle_us") > 0


@pytest.mark.parametrize("name", ["startup_fast.txt", "startup_slow.txt"])
@pytest.mark.parametrize("bleed", ["off", "on"])
def test_loop_held_at_a_rail_fails_the_level_row(tmp_path, name, bleed):
    write_ramps(tmp_path, 1e-6, 3e-6)
    if bleed == "off":
        change = lambda t, supply, out: (np.clip(supply - RL_DROP, 0, None), supply)
    else:
        change = lambda t, supply, out: (0.99 * supply, np.zeros(t.size))
    shift_out(tmp_path, name, change)
    result = run_post(folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert printed(result, "out_level_error_pct") > 2 * out_level_limit()
    assert "outside" in result.stderr
    assert "out_settle_us" not in result.stdout


@pytest.mark.parametrize("name", ["startup_fast.txt", "startup_slow.txt"])
def test_post_fails_on_a_record_without_out(tmp_path, name):
    write_ramps(tmp_path, 1e-6, 3e-6)
    t, supply, current = measure.read_supply(tmp_path / name)
    write_wrdata(tmp_path / name, t, supply, current)
    result = run_post(folder=tmp_path, vdd=VDD)
    assert result.returncode != 0
    assert "v(rf_out)" in result.stderr


def test_post_fails_on_out_still_moving(tmp_path):
    write_ramps(tmp_path, 1e-6, 3e-6, out_tau=20e-6)
    result = run_post(folder=tmp_path, vdd=VDD)
    assert result.returncode != 0
    assert "too short" in result.stderr


# ngspice output

RC_DECK = """RC load on a supply ramp, and out following 2/3 of it through 1 us
vdd vdd 0 dc 1.2 pwl(0 0 {rise} 1.2)
r1 vdd charge 10
c1 charge 0 100n
r2 vdd 0 100
e_level level 0 vdd 0 {{2/3}}
r_out level rf_out 1k
c_out rf_out 0 1n
e_bleed xdut.vbleed 0 vdd 0 {{1/3}}
.save v(vdd) i(vdd) v(rf_out) v(xdut.vbleed)
.control
set wr_singlescale
set wr_vecnames
tran 10n {length} 0 20n
wrdata {name} v(vdd) i(vdd) v(rf_out) v(xdut.vbleed)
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
    out_fast, out_slow = rc_settle(100e-9, ratio=2) * 1e6, rc_settle(10e-6, ratio=2) * 1e6
    result = run_post(folder=tmp_path, vdd=VDD)
    assert timings(result) == pytest.approx(
        {"settle_us": fast, "settle_fast_us": fast, "settle_slow_us": slow,
         "out_settle_us": max(out_fast, out_slow), "out_settle_fast_us": out_fast,
         "out_settle_slow_us": out_slow}, rel=2e-3)


@pytest.mark.parametrize("name", ["startup_fast.txt", "startup_slow.txt"])
def test_flat_out_at_ground_fails_the_level_row(tmp_path, name):
    write_ramps(tmp_path, 1e-6, 3e-6)
    shift_out(tmp_path, name, lambda t, supply, out: (np.zeros(t.size), supply / 3))
    result = run_post(folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert printed(result, "out_level_error_pct") == pytest.approx(100, abs=0.5)
    assert "out_settle_us" not in result.stdout
