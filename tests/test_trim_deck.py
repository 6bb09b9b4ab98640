"""The trim deck's measuring block on a record with known currents, code and logic edges."""

import subprocess
from pathlib import Path

import pytest

from posts import log_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "known_trim.sp"
FIGURES = ("untrimmed_error_pct", "ratio_error_pct", "cycles", "code")

# Lines of the known deck that the cases below rewrite
DONE_LINE = "vdone done 0 pwl(0 0 3.2u 0 3.201u {vdd})"
SF_LINE = "isf vdd_sf vss pwl(0 1.5m 0.5u 1.5m 0.55u 1.4m 1.1u 1.4m 1.15u 1.3m)"
PF_LINE = "ipf vdd vss_pf pwl(0 0.6m 1.1u 0.6m 1.15u 0.9m 2.75u 0.9m 2.8u 0.6m 3.22u 0.6m 3.25u 0.3m)"


CODE3_LINE = next(line for line in DECK.read_text().splitlines() if line.startswith("vcode3 "))


def run_deck(directory, replacements=()):
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    for old, new in replacements:
        if old not in text:
            raise ValueError(f"line '{old}' not found in the deck")
        text = text.replace(old, new)
    deck = Path(directory) / DECK.name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True, timeout=120)
    return result, log_figures(result.stdout)


def test_known_record(tmp_path):
    result, figures = run_deck(tmp_path)
    assert result.returncode == 0, result.stderr

    # 0.6/1.4 = 0.428571 at the nominal code and 0.6/1.3 = 0.461538 with the final code;
    # before test (0.6/1.5), later in the search (0.9/1.3) or after done (0.3/1.3) they read
    # 11.1 %, 53.8 % or 48.7 %
    assert figures["untrimmed_error_pct"] == pytest.approx(100 * abs(0.6 / 1.4 / 0.45 - 1), abs=0.01)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (0.6 / 1.3 / 0.45 - 1), abs=0.01)

    # done 27 cycles after test; code 13 is 22 with the bits read the other way round,
    # 20 during the search and 31 after done
    assert figures["cycles"] == 27
    assert figures["code"] == 13


def test_swapped_branches_read_otherwise(tmp_path):
    # I_D4's record on the I_D3 pin and the other way round: 1.3/0.6 = 2.1667 against 0.45
    sf_swapped = "isf vdd_sf vss " + PF_LINE.split(" ", 3)[3]
    pf_swapped = "ipf vdd vss_pf " + SF_LINE.split(" ", 3)[3]
    _, figures = run_deck(tmp_path, [(SF_LINE, sf_swapped), (PF_LINE, pf_swapped)])
    assert figures["ratio_error_pct"] == pytest.approx(100 * (1.3 / 0.6 / 0.45 - 1), abs=0.01)


@pytest.mark.parametrize(
    "replacements",
    [
        [(DONE_LINE, "vdone done 0 0")],
        [(SF_LINE, "isf vdd_sf vss 0")],
        [(PF_LINE, "ipf vdd vss_pf 0")],
        [(PF_LINE, PF_LINE.replace("ipf vdd vss_pf", "ipf vss_pf vdd"))],
        [(SF_LINE, SF_LINE.replace("isf vdd_sf vss", "isf vss vdd_sf"))],
        [(CODE3_LINE, "vcode3 code3 0 0")],
    ],
    ids=["done_never_rises", "no_id3", "no_id4", "id4_reversed", "id3_reversed", "no_trial"],
)
def test_dead_record_gives_no_figure(tmp_path, replacements):
    result, figures = run_deck(tmp_path, replacements)
    for name in FIGURES:
        assert name not in figures


def test_code_line_between_rails_gives_no_figure(tmp_path):
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("vcode2 "))
    _, figures = run_deck(tmp_path, [(line, "vcode2 code2 0 0.6")])
    assert "code" not in figures


def test_missing_line_fails(tmp_path):
    with pytest.raises(ValueError):
        run_deck(tmp_path, [("vdone done 0 pwl(0 0 9u", "vdone done 0 0")])
