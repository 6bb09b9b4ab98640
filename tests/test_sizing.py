import re
import subprocess
import sys
from pathlib import Path

import pytest

from trimlna import sizing

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "lna_core.spice"
TABLES = ROOT / "build" / "gmid"
INSTANCES = {"m1": "xm_input", "m2": "xm_cascode", "m3": "xm_follower", "m4": "xm_pf"}
WIDTH_LINE = re.compile(r"^\s*(M\d) W\s+([\d.]+) um\s+netlist\s+([\d.]+) um", re.M)
SECTIONS = ("Power", "Gain", "Headroom", "Cancellation", "Match", "Stability", "Noise", "Trim")


def run_sizing(tables):
    return subprocess.run(
        [sys.executable, "-m", "trimlna.sizing", "--tables", str(tables)],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )


def netlist_sizes():
    sizes = {}
    for line in CORE.read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0] not in INSTANCES.values():
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        sizes[fields[0]] = {
            "w": float(values["w"].rstrip("u")),
            "l": float(values["l"].rstrip("u")),
            "fingers": int(values["ng"]),
        }
    assert set(sizes) == set(INSTANCES.values()), f"instances missing from {CORE}"
    return sizes


@pytest.fixture(scope="module")
def printed():
    if not (TABLES / "sg13_lv_nmos_tt.npz").is_file():
        pytest.fail(f"no gm/ID tables in {TABLES}; build them with python -m trimlna.gmid --out build/gmid")
    result = run_sizing(TABLES)
    assert result.returncode == 0, result.stderr
    return result.stdout


# M4 is a listed miss: the tables use 5 um fingers, the core 10 um fingers.
FINGER_MISS = pytest.mark.xfail(strict=True, reason="gm/ID tables have 5 um fingers, M4 has 10 um fingers (13 % more current per um)")


@pytest.mark.parametrize("device", ["m1", "m3", pytest.param("m4", marks=FINGER_MISS)])
def test_derived_width_agrees_with_netlist(printed, device):
    widths = {name.lower(): (float(derived), float(drawn)) for name, derived, drawn in WIDTH_LINE.findall(printed)}
    derived, drawn = widths[device]
    netlist = netlist_sizes()[INSTANCES[device]]["w"]
    assert drawn == netlist
    assert derived == pytest.approx(netlist, rel=0.10), f"{device} W {derived} um against netlist {netlist} um"


@pytest.mark.parametrize("device", sorted(INSTANCES))
def test_design_holds_netlist_sizes(device):
    netlist = netlist_sizes()[INSTANCES[device]]
    design = sizing.DESIGN[device]
    assert (design["w"], design["l"], design["fingers"]) == (netlist["w"], netlist["l"], netlist["fingers"])


def test_every_budget_printed(printed):
    for section in SECTIONS:
        assert re.search(rf"^{section}\b", printed, re.M), f"section {section} missing"
    header = next(line for line in printed.splitlines() if "limit" in line)
    assert header.split()[1:] == list(sizing.CORNERS)


def test_missing_tables_fail(tmp_path):
    result = run_sizing(tmp_path)
    assert result.returncode != 0
    assert "no gm/ID table" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_partial_tables_fail(tmp_path):
    source = TABLES / "sg13_lv_nmos_tt.npz"
    if not source.is_file():
        pytest.fail(f"no gm/ID tables in {TABLES}; build them with python -m trimlna.gmid --out build/gmid")
    (tmp_path / source.name).write_bytes(source.read_bytes())
    result = run_sizing(tmp_path)
    assert result.returncode != 0
    assert "no gm/ID table" in result.stderr
