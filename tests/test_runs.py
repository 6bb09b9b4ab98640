import subprocess
import sys
from pathlib import Path

import pytest

from trimlna import runs

ROOT = Path(__file__).resolve().parents[1]

LIMITS = """
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "ratio"
figure = "trim.ratio_error_pct"
max = 5

[[spec]]
name = "ratio_mismatch"
figure = "trim.ratio_error_pct"
max = 5
samples = 40
"""

CONFIG = """
include = "{limits}"

[[spec]]
name = "code_low"
figure = "trim.code"
min = 2

[[spec]]
name = "power"
figure = "power.power_mw"
max = 15
"""

VALUES = """row,where,value,unit,netlist
ratio,tt,0.96,%,extracted
code_low,tt,15,,extracted
code_low,ss_hot,18,,extracted
"""


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.format(limits=limits))
    return path


def out_folder(tmp_path, text):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def run_main(*args):
    return subprocess.run([sys.executable, "-m", "trimlna.runs", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_rows_of_a_bench_through_the_include(config):
    assert runs.bench_rows(config, "trim") == ["code_low", "ratio"]
    assert runs.bench_rows(config, "trim", samples=True) == ["code_low", "ratio", "ratio_mismatch"]
    assert runs.bench_rows(config, "power") == ["power"]
    assert runs.bench_rows(config, "tri") == []


def test_rows_of_the_project_configuration():
    rows = runs.bench_rows("signoff/trimlna.toml", "iip3")
    assert {"iip3", "iip3_improvement", "held_iip3", "iip3_20dbm"} <= set(rows)
    assert "ratio_mismatch" not in runs.bench_rows("signoff/trimlna.toml", "trim")


def test_corners_through_the_include(config):
    assert runs.config_corners(config) == ["tt", "ss_hot"]
    assert runs.config_corners("signoff/trimlna.toml") == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_missing_corners_of_known_values(tmp_path):
    values = out_folder(tmp_path, VALUES) / "spec" / "values.csv"
    assert runs.missing_corners(values, "code_low", ["tt", "ss_hot"]) == []
    assert runs.missing_corners(values, "ratio", ["tt", "ss_hot"]) == ["ss_hot"]
    assert runs.missing_corners(values, "power", ["tt"]) == ["tt"]


def test_main_prints_the_values_and_passes(tmp_path, config):
    result = run_main("--config", config, "--bench", "trim", "--corners", "tt", out_folder(tmp_path, VALUES))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0].split()[:3] == ["trim", "code_low", "tt"] and float(lines[0].split()[3]) == 15
    assert lines[2].split()[:4] == ["trim", "ratio", "tt", "0.96"]


def test_main_fails_on_a_row_without_a_value(tmp_path, config):
    text = VALUES.replace("ratio,tt,0.96,%,extracted\n", "")
    result = run_main("--config", config, "--bench", "trim", "--corners", "tt", out_folder(tmp_path, text))
    assert result.returncode == 1
    assert "row ratio has no value at tt" in result.stderr


def test_main_fails_on_a_missing_corner(tmp_path, config):
    result = run_main("--config", config, "--bench", "trim", out_folder(tmp_path, VALUES))
    assert result.returncode == 1
    assert "row ratio has no value at ss_hot" in result.stderr
    assert "code_low" not in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "row,value\nratio,0.96\n",
    VALUES.replace("0.96", "n/a"),
    VALUES.replace("0.96", "inf"),
    VALUES.replace("15,,extracted", "15"),
])
def test_main_fails_on_garbled_values(tmp_path, config, text):
    result = run_main("--config", config, "--bench", "trim", out_folder(tmp_path, text))
    assert result.returncode == 2
    assert result.stdout == ""


def test_main_fails_without_values_or_rows(tmp_path, config):
    assert run_main("--config", config, "--bench", "trim", tmp_path / "none").returncode == 2
    result = run_main("--config", config, "--bench", "noise", out_folder(tmp_path, VALUES))
    assert result.returncode == 2
    assert "no row on bench noise" in result.stderr
