"""trim_sar under ngspice d_cosim through the Icarus Verilog route."""

import re
import subprocess
from pathlib import Path

import pytest

from posts import log_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim.sp"
IMAGE = ROOT / "build" / "rtl" / "trim_sar_cosim.vvp"
SOURCES = ["rtl/trim_sar_cosim.sv", "rtl/trim_sar.sv"]

CLOCK_PERIOD = 100e-9
RTL = ROOT / "rtl" / "trim_sar.sv"

CMP_LINE = "vcmp cmp 0 {cmp_level*vdd}"
LOAD_LINE = ".param load_code=21"
# Closed loop around the dac outputs, so cmp is high for codes above 19
CLOSED_LOOP_LINE = (
    "bcmp cmp 0 v = vdd * ((16*v(code4) + 8*v(code3) + 4*v(code2)"
    " + 2*v(code1) + v(code0)) > 19.5*vdd)"
)

REQUIRED = ("t_clock_rise2", "t_clock_rise3", "t_test_rise", "t_done_rise",
            "clock_period", "final_code", "scan_flag", "loaded_code", "loaded_frame",
            "frame_end")


def designed_cycles(text):
    """Return W + 5 B + 7, the edges from test rising to done, from the RTL's localparams."""
    counts = {}
    for name in ("WAIT_CYCLES", "BIT_CYCLES"):
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise ValueError(f"no single {name} in the RTL")
        counts[name] = int(found[0])
    return counts["WAIT_CYCLES"] + 5 * counts["BIT_CYCLES"] + 7


def parse_figures(text):
    """Return the `name = number` lines of an ngspice log as a dict of floats."""
    figures = log_figures(text)
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ValueError(f"ngspice output lacks {', '.join(missing)}")
    return figures


def run_deck(directory, image=IMAGE, cmp_line=CMP_LINE, load_code=21):
    # The Icarus shim can hang instead of exiting when the image is missing
    if not Path(image).is_file():
        raise FileNotFoundError(f"no Verilog image at {image}")
    text = DECK.read_text()
    for line in (CMP_LINE, LOAD_LINE):
        if line not in text:
            raise ValueError(f"line '{line}' not found in the deck")
    text = text.replace("$ROOT/build/rtl/trim_sar_cosim.vvp", str(image))
    text = text.replace(CMP_LINE, cmp_line)
    text = text.replace(LOAD_LINE, f".param load_code={load_code}")
    deck = Path(directory) / DECK.name
    deck.write_text(text)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{result.stderr}")
    # ngspice exits 0 after a failed measurement or a missing image, so check stderr
    problems = [line for line in result.stderr.splitlines()
                if re.search(r"error|unable to open", line, re.IGNORECASE)]
    if problems:
        raise RuntimeError("ngspice reported:\n" + "\n".join(problems))
    return parse_figures(result.stdout)


@pytest.fixture(scope="module")
def image():
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-s", "trim_sar_cosim", "-o", str(IMAGE), *SOURCES],
                   cwd=ROOT, check=True)
    return IMAGE


# Each run loads a code with test low, then searches, which must override it
@pytest.mark.parametrize(
    "cmp_line, load_code, expected_code, expected_flag",
    [
        (CMP_LINE, 0, 31, 1),
        ("vcmp cmp 0 {vdd}", 31, 0, 1),
        (CLOSED_LOOP_LINE, 21, 19, 0),
    ],
    ids=["cmp_low", "cmp_high", "closed_loop"],
)
def test_load_then_search(image, tmp_path, cmp_line, load_code, expected_code, expected_flag):
    figures = run_deck(tmp_path, image, cmp_line, load_code)

    assert figures["clock_period"] == pytest.approx(CLOCK_PERIOD, rel=1e-3)
    assert figures["loaded_code"] == load_code
    assert figures["loaded_frame"] == 2 * load_code + (load_code in (0, 31))
    assert figures["frame_end"] == 0
    assert figures["final_code"] == expected_code
    assert figures["scan_flag"] == expected_flag

    # test rises 50 ns before the first clock edge that sees it
    cycles = (figures["t_done_rise"] - figures["t_test_rise"]) / CLOCK_PERIOD
    assert cycles == pytest.approx(designed_cycles(RTL.read_text()) - 0.5, abs=0.05)


def test_designed_cycles_known_text():
    text = ("    localparam int WAIT_CYCLES = 3;\n"
            "    localparam int BIT_CYCLES  = 4;\n")
    assert designed_cycles(text) == 30


@pytest.mark.parametrize("text", ["", "    localparam int WAIT_CYCLES = 3;\n",
                                  "    localparam int WAIT_CYCLES = 3;\n"
                                  "    localparam int BIT_CYCLES = 4;\n"
                                  "    localparam int BIT_CYCLES = 5;\n"])
def test_designed_cycles_rejects_missing_count(text):
    with pytest.raises(ValueError):
        designed_cycles(text)


def test_missing_image_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_deck(tmp_path, tmp_path / "absent.vvp")


def test_parse_figures_known_log():
    log = (
        "t_clock_rise2       =  1.505000e-07\n"
        "t_clock_rise3       =  2.505000e-07\n"
        "t_test_rise         =  1.000500e-06\n"
        "t_done_rise         =  6.451760e-06\n"
        "clock_period = 1E-07\n"
        "final_code = 19\n"
        "scan_flag = 0\n"
        "loaded_code = 21\n"
        "loaded_frame = 42\n"
        "frame_end = 0\n"
        "Note: Simulation executed from .control section\n"
    )
    figures = parse_figures(log)
    assert figures["final_code"] == 19
    assert figures["t_done_rise"] == pytest.approx(6.45176e-6)
    assert figures["clock_period"] == pytest.approx(1e-7)


@pytest.mark.parametrize("log", ["", "final_code = \nscan_flag = 1\n",
                                 "final_code = 31\nscan_flag = 1\n"])
def test_parse_figures_rejects_incomplete_log(log):
    with pytest.raises(ValueError):
        parse_figures(log)
