"""Power-series model: known polynomials, slips in a coefficient, bad parameters."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from trimlna import model
from tests.posts import ROOT

SOURCE = 50.0


def bare_stage(m1):
    """The input device alone: no feedback, an open bias resistor."""
    return model.Core(source=SOURCE, rl=100.0, rb=1e12, m1=m1, follower=model.OFF)


def test_fit_recovers_a_known_polynomial():
    voltages = np.linspace(0.56, 0.64, 9)
    v = voltages - 0.6
    currents = 1e-3 + 0.05 * v + 0.2 * v ** 2 - 1.5 * v ** 3
    series = model.fit_series(voltages, currents, 0.6)
    assert series.gm == pytest.approx(0.05, rel=1e-6)
    assert series.gm1 == pytest.approx(0.4, rel=1e-6)
    assert series.gm2 == pytest.approx(-9.0, rel=1e-6)


def test_cubic_of_a_bare_device():
    # i = gm v + gm'' v^3 / 6 driven from an ideal source: the cubic over the linear
    # coefficient is gm''/(6 gm), and IIP3 follows from A^2 = 4/3 / |that|
    m1 = model.Series(gm=0.04, gm1=0.0, gm2=-0.24)
    core = model.Core(source=1e-9, rl=100.0, rb=1e12, m1=m1, follower=model.OFF)
    assert model.cubic_sum(core) == pytest.approx(-1.0, rel=1e-6)
    expected = 10 * math.log10((4 / 3) / (8 * 1e-9) / 1e-3)
    assert model.iip3_dbm(core) == pytest.approx(expected, abs=1e-6)


def test_twice_the_cubic_coefficient_costs_three_db():
    core = bare_stage(model.Series(0.04, 0.0, -0.24))
    doubled = bare_stage(model.Series(0.04, 0.0, -0.48))
    assert model.iip3_dbm(core) - model.iip3_dbm(doubled) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_cancellation_needs_the_right_sign():
    # M4's second-order current cancels M3's only with gm4' of the same sign as g3';
    # a swapped sign doubles the residue instead
    m1 = model.Series(0.08, 0.3, 0.5)
    follower = model.Series(0.02, 0.05, 0.0)
    gain = m1.gm * 60.0
    matched = follower.gm1 * (1 + gain) ** 2 / gain ** 2
    cancelled = model.Core(SOURCE, 60.0, 700.0, m1, follower, model.Series(0.01, matched, 0.0))
    swapped = model.Core(SOURCE, 60.0, 700.0, m1, follower, model.Series(0.01, -matched, 0.0))
    assert model.cancellation(cancelled) == pytest.approx(1.0, rel=1e-9)
    assert model.cancellation(swapped) == pytest.approx(-1.0, rel=1e-9)
    residue = model.second_order(cancelled)
    assert residue["M3"] + residue["M4"] == pytest.approx(0.0, abs=1e-12)
    assert model.iip3_dbm(cancelled) > model.iip3_dbm(swapped) + 3


def test_taps_scale_the_positive_feedback():
    m1 = model.Series(0.08, 0.3, 0.5)
    follower = model.Series(0.02, 0.05, 0.0)
    positive = model.Series(0.01, 0.05, 0.0)
    full = model.Core(SOURCE, 60.0, 700.0, m1, follower, positive)
    tapped = model.Core(SOURCE, 60.0, 700.0, m1, follower, positive, tap4=0.5)
    assert model.cancellation(tapped) == pytest.approx(model.cancellation(full) / 4, rel=1e-9)


def test_best_code_picks_the_highest_iip3_in_either_order():
    # with no cubic in M3 and M4, the less second-order residue the higher the IIP3
    m1 = model.Series(0.08, 0.0, 0.5)
    follower = model.Series(0.02, 0.05, 0.0)
    gain = m1.gm * 60.0
    matched = follower.gm1 * (1 + gain) ** 2 / gain ** 2
    good = model.Core(SOURCE, 60.0, 700.0, m1, follower, model.Series(0.01, 0.9 * matched, 0.0))
    poor = model.Core(SOURCE, 60.0, 700.0, m1, follower, model.Series(0.01, 0.5 * matched, 0.0))
    assert model.best_code({3: good, 7: poor}) == 3
    assert model.best_code({3: poor, 7: good}) == 7
    with pytest.raises(ValueError):
        model.best_code({})


def test_noise_figure_of_the_source_alone_is_zero():
    core = bare_stage(model.Series(1e9))
    shares = model.noise_shares(core, 0.0, 0.0, rest=0.0)
    assert model.noise_figure_db(shares) == pytest.approx(0.0, abs=1e-6)
    assert model.noise_figure_db({"M1": 1.0}) == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("bad", [dict(gm=float("nan")), dict(gm=-0.01), dict(gm="0.01"), dict(gm1=float("inf"))])
def test_garbled_coefficients_fail(bad):
    values = dict(gm=0.01, gm1=0.0, gm2=0.0)
    values.update(bad)
    with pytest.raises(ValueError):
        model.Series(**values)


@pytest.mark.parametrize("name", ["source", "rl", "rb", "tap4"])
def test_missing_or_zero_parameters_fail(name):
    values = dict(source=SOURCE, rl=60.0, rb=700.0, m1=model.Series(0.08), follower=model.OFF)
    values[name] = 0.0
    with pytest.raises(ValueError):
        model.Core(**values)


def test_a_missing_parameter_fails():
    with pytest.raises(TypeError):
        model.Core(source=SOURCE, rl=60.0, m1=model.Series(0.08), follower=model.OFF)


def test_fit_rejects_short_garbled_or_outside_sweeps():
    voltages = np.linspace(0.5, 0.7, 9)
    with pytest.raises(ValueError):
        model.fit_series(voltages[:4], voltages[:4], 0.6)
    with pytest.raises(ValueError):
        model.fit_series(voltages, np.append(voltages[:-1], np.nan), 0.6)
    with pytest.raises(ValueError):
        model.fit_series(voltages, voltages, 0.9)


def test_model_bench_reads_a_points_log_and_rejects_a_short_one():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import model as bench
    finally:
        sys.path.pop(0)
    values = " ".join(["1e-3", "5e-4"] + ["0.5"] * len(bench.FORCED))
    lines = ["search_code = 15"]
    for code in [*bench.CODES, bench.OFF]:
        lines += [f"point {code} {values}", f"tone {code} 4.2 0.95 0.91"]
    points, code = bench.read_points("\n".join(lines) + "\n")
    assert code == 15 and points[31]["tone"]["tap4"] == pytest.approx(0.91)
    with pytest.raises(ValueError):
        bench.read_points("\n".join(lines[:-2]) + "\n")
    with pytest.raises(ValueError):
        bench.read_points("\n".join(lines[1:]) + "\n")


def test_model_bench_fails_without_its_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
