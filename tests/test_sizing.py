import re
import subprocess
import sys
from pathlib import Path

import pytest

from trimlna import sizing

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TABLES = ROOT / "build" / "gmid"
SECTIONS = ("Operating point", "Power", "Gain", "Headroom", "Cancellation", "Match", "Stability", "Noise", "Trim",
            "Widths")
WIDTH_LINE = re.compile(r"^\s*(M\d) W\s+([\d.]+) um\s+netlist\s+([\d.]+) um", re.M)

# design key, netlist file, instance
DEVICES = {
    "m1": ("lna_core", "xm_input"),
    "m2": ("lna_core", "xm_cascode"),
    "m3": ("lna_core", "xm_follower"),
    "m4": ("lna_core", "xm_pf"),
    "m5": ("lna_core", "xm_sink"),
    "unit": ("bias_cgm", "xm_unit"),
    "vbc_diode": ("bias_cgm", "xm_vbc_diode"),
}
RESISTORS = {
    "rl": ("lna_core", "xr_load"),
    "rb": ("lna_core", "xr_bias"),
    "r3s": ("lna_core", "xr_follower_source"),
    "r5": ("lna_core", "xr_sink"),
    "r_ref": ("bias_cgm", "xr_ref"),
    "r_vbc": ("bias_cgm", "xr_vbc"),
    "replica_unit": ("replica", "xr_load3_a"),
}
CAPACITORS = {"cfb": "xc_feedback", "cg3": "xc_follower", "cg4": "xc_pf"}


def run_sizing(tables):
    return subprocess.run(
        [sys.executable, "-m", "trimlna.sizing", "--tables", str(tables)],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )


def instance(cell, name):
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] == name:
            return {key: float(value.rstrip("u")) for key, value in
                    (field.split("=", 1) for field in fields if "=" in field)}
    raise AssertionError(f"{name} not in cells/{cell}.spice")


@pytest.fixture(scope="module")
def printed():
    if not (TABLES / "sg13_lv_nmos_tt.npz").is_file():
        pytest.fail(f"no gm/ID tables in {TABLES}; build them with python -m trimlna.gmid --out build/gmid")
    result = run_sizing(TABLES)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_design_holds_netlist_transistors(device):
    cell, name = DEVICES[device]
    values = instance(cell, name)
    fingers, finger, length = sizing.DESIGN[device]
    assert values["ng"] == fingers
    assert values["w"] == pytest.approx(fingers * finger, abs=1e-6)
    assert values["l"] == pytest.approx(length)


@pytest.mark.parametrize("resistor", sorted(RESISTORS))
def test_design_holds_netlist_resistors(resistor):
    cell, name = RESISTORS[resistor]
    values = instance(cell, name)
    assert (values["w"], values["l"]) == pytest.approx(sizing.DESIGN[resistor])


@pytest.mark.parametrize("capacitor", sorted(CAPACITORS))
def test_design_holds_netlist_capacitors(capacitor):
    values = instance("lna_core", CAPACITORS[capacitor])
    assert (values["w"], values["l"]) == pytest.approx(sizing.DESIGN[capacitor])


def test_replica_ratio_is_r0():
    loads = (CELLS / "replica.spice").read_text()
    units3 = len(re.findall(r"^xr_load3_\w+ vdd vr3 ", loads, re.M))
    units4 = len(re.findall(r"^xr_load4_\w+ vdd vr4 ", loads, re.M))
    assert (units3, units4) == sizing.DESIGN["replica_units"]
    # 2 I_D4 R4 = I_D3 R3 with R = unit / count
    ratio = sizing.DESIGN["replica_i3"] / sizing.DESIGN["replica_i4"] * units4 / units3
    assert ratio == pytest.approx(sizing.DESIGN["r0"])


def test_every_budget_printed(printed):
    for section in SECTIONS:
        assert re.search(rf"^{section}\b", printed, re.M), f"section {section} missing"
    header = next(line for line in printed.splitlines() if "limit" in line)
    assert header.split()[1:] == list(sizing.CORNERS)


@pytest.mark.parametrize("device", ["m1", "m3", "m4"])
def test_derived_width_agrees_with_netlist(printed, device):
    widths = {name.lower(): (float(derived), float(drawn)) for name, derived, drawn in WIDTH_LINE.findall(printed)}
    derived, drawn = widths[device]
    netlist = instance(*DEVICES[device])["w"]
    assert drawn == pytest.approx(netlist)
    assert derived == pytest.approx(netlist, rel=0.10), f"{device} W {derived} um against netlist {netlist} um"


def test_bias_holds_gain_over_corners(printed):
    line = next(line for line in printed.splitlines() if line.strip().startswith("A = gm1 RL"))
    gains = [float(value) for value in line.split()[-4:]]
    assert max(gains) / min(gains) < 1.1, line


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
