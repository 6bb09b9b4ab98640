import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"

# GDS numbers from the SG13G2 layer table, typed in so that a wrong lookup in the script shows
LAYERS = {
    "Activ.drawing": (1, 0),
    "Activ.filler": (1, 22),
    "GatPoly.drawing": (5, 0),
    "nSD.drawing": (7, 0),
    "nSD.block": (7, 21),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.filler": (8, 22),
    "Metal2.drawing": (10, 0),
    "pSD.drawing": (14, 0),
    "IND.drawing": (27, 0),
    "Metal3.drawing": (30, 0),
    "NWell.drawing": (31, 0),
    "PWell.drawing": (46, 0),
    "PWell.block": (46, 21),
    "Metal4.drawing": (50, 0),
    "DigiSub.drawing": (60, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal1.drawing": (126, 0),
    "TopMetal2.drawing": (134, 0),
}

RULES = ("LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR")

LINE = re.compile(r"^(?P<rule>\S+)\s+(?P<cell>\S+)  (?P<status>pass|FAIL|empty)  (?P<detail>.*)$")
WORST = re.compile(r"worst (?:space )?(?P<value>[\d.]+) um .*?at \((?P<x>-?[\d.]+), (?P<y>-?[\d.]+)\)")
COUNT = re.compile(r"^(?P<count>\d+) violations?")

DBU = 0.001
VALUE_TOLERANCE = 0.002
PLACE_TOLERANCE = 0.01


def units(value):
    return round(value / DBU)


def insert_shapes(layout, cell, shapes):
    for name, *corners in shapes:
        layer = layout.layer(*LAYERS[name])
        cell.shapes(layer).insert(db.Box(*(units(value) for value in corners)))


def write_case(case, path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    insert_shapes(layout, top, case["shapes"])
    if "child" in case:
        child = layout.create_cell("child")
        insert_shapes(layout, child, case["child"])
        for x, y in case["placements"]:
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(units(x), units(y))))
    layout.write(str(path))
    return path


def run_rules(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def rule_lines(output, cell="top"):
    lines = {}
    for text in output.splitlines():
        match = LINE.match(text)
        if match and match["cell"] == cell:
            assert match["rule"] not in lines, text
            lines[match["rule"]] = match
    return lines


def case_names():
    names = sorted(path.stem for path in CASES.glob("*.toml"))
    assert names, f"no rule cases in {CASES}"
    return names


# Layout cases

@pytest.mark.parametrize("name", case_names())
def test_case(name, tmp_path):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    gds = write_case(case, tmp_path / f"{name}.gds")
    result = run_rules(gds)
    output = result.stdout + result.stderr
    assert result.returncode == case["status"], output

    if "message" in case:
        assert case["message"] in output, output
    if not case["shapes"]:
        return

    lines = rule_lines(result.stdout)
    assert tuple(lines) == RULES, output

    expected = {entry["rule"]: entry for entry in case.get("fails", [])}
    failing = {rule for rule, line in lines.items() if line["status"] == "FAIL"}
    assert failing == set(expected), output

    for rule, entry in expected.items():
        detail = lines[rule]["detail"]
        assert int(COUNT.match(detail)["count"]) == entry["violations"], detail
        if "note" in entry:
            assert entry["note"] in detail, detail
        if "worst" in entry:
            worst = WORST.search(detail)
            assert worst, detail
            assert float(worst["value"]) == pytest.approx(entry["worst"], abs=VALUE_TOLERANCE), detail
            if "at" in entry:
                place = (float(worst["x"]), float(worst["y"]))
                assert place == pytest.approx(tuple(entry["at"]), abs=PLACE_TOLERANCE), detail

    for rule, examined in case.get("examined", {}).items():
        assert lines[rule]["detail"].endswith(examined), lines[rule]["detail"]

    verdict = {0: "PASS", 1: "FAIL"}.get(case["status"], "NOT CHECKED")
    assert result.stdout.splitlines()[-1] == f"{gds}: {verdict}"


def test_cases_cover_every_rule():
    failing = set()
    for name in case_names():
        case = tomllib.loads((CASES / f"{name}.toml").read_text())
        failing |= {entry["rule"] for entry in case.get("fails", [])}
    assert failing == set(RULES)


# Inputs that cannot be checked

def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stderr
    assert "PASS" not in result.stdout


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    result = run_rules(garbled)
    assert result.returncode == 2
    assert "not a GDS stream file" in result.stderr


def test_truncated_file_fails(tmp_path):
    case = tomllib.loads((CASES / "m1_wide_space_fail.toml").read_text())
    whole = write_case(case, tmp_path / "whole.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    result = run_rules(truncated)
    assert result.returncode == 2
    assert "cannot be read" in result.stderr
    assert not rule_lines(result.stdout)


def test_missing_layer_map_fails(tmp_path):
    case = tomllib.loads((CASES / "m1_wide_space_pass.toml").read_text())
    gds = write_case(case, tmp_path / "clean.gds")
    result = run_rules("--layers", tmp_path / "absent.lyp", gds)
    assert result.returncode == 2
    assert "layer map" in result.stderr and "does not exist" in result.stderr
    assert not rule_lines(result.stdout)


def test_unset_kit_fails(tmp_path, monkeypatch):
    case = tomllib.loads((CASES / "m1_wide_space_pass.toml").read_text())
    gds = write_case(case, tmp_path / "clean.gds")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = run_rules(gds)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr
    assert not rule_lines(result.stdout)


def test_layer_map_without_a_layer_fails(tmp_path):
    case = tomllib.loads((CASES / "m1_wide_space_pass.toml").read_text())
    gds = write_case(case, tmp_path / "clean.gds")
    entries = "".join(f"<properties><name>{name}</name><source>{layer}/{datatype}@1</source></properties>"
                      for name, (layer, datatype) in LAYERS.items() if name != "pSD.drawing")
    partial = tmp_path / "partial.lyp"
    partial.write_text(f'<?xml version="1.0" encoding="utf-8"?><layer-properties>{entries}</layer-properties>')
    result = run_rules("--layers", partial, gds)
    assert result.returncode == 2
    assert "no entry for pSD.drawing" in result.stderr


def test_garbled_layer_map_fails(tmp_path):
    case = tomllib.loads((CASES / "m1_wide_space_pass.toml").read_text())
    gds = write_case(case, tmp_path / "clean.gds")
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing")
    result = run_rules("--layers", garbled, gds)
    assert result.returncode == 2
    assert "cannot be read" in result.stderr


def test_one_bad_file_fails_the_run(tmp_path):
    clean = tomllib.loads((CASES / "m1_wide_space_pass.toml").read_text())
    broken = tomllib.loads((CASES / "tm2_fail.toml").read_text())
    clean_gds = write_case(clean, tmp_path / "clean.gds")
    broken_gds = write_case(broken, tmp_path / "broken.gds")

    result = run_rules(clean_gds, broken_gds)
    assert result.returncode == 1
    assert f"{clean_gds}: PASS" in result.stdout and f"{broken_gds}: FAIL" in result.stdout

    result = run_rules(clean_gds, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert f"{clean_gds}: PASS" in result.stdout
