import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:")

BENCH_INCLUDES = {
    "ac.sp": ("gain.inc", "known_gain.cir"),
    "noise.sp": ("noise_figure.inc", "known_noise_figure.cir"),
    "power.sp": ("power.inc", "known_power.cir"),
    "held_ratio.sp": ("held_ratio.inc", "known_held_ratio.cir"),
    "standby.sp": ("standby.inc", "known_standby.cir"),
    "dac_span.sp": ("dac_span.inc", "known_dac_span.cir"),
    "core_current.sp": ("core_current.inc", "known_core_current.cir"),
}


class Run:
    def __init__(self, result):
        self.output = result.stdout + result.stderr
        self.returncode = result.returncode
        self.errors = [line for line in self.output.splitlines() if ERROR.search(line)]
        self.figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    self.figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass

    def clean(self):
        assert self.returncode == 0 and not self.errors, self.output
        return self.figures


def run_known(deck, folder, changes=()):
    """Run a known-answer deck in plain ngspice, after replacing each given whole line."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = (CASES / deck).read_text().splitlines()
    for old, new in changes:
        assert lines.count(old) == 1, f"{old!r} is not a line of {deck} exactly once"
        lines[lines.index(old)] = new
    text = "\n".join(lines) + "\n"
    path = Path(folder) / deck
    path.write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    environment.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    return Run(result)


def without(run, name):
    assert name not in run.figures, run.output
    return run


# Benches and known-answer decks read the same file

@pytest.mark.parametrize("bench", sorted(BENCH_INCLUDES))
def test_bench_and_known_deck_read_one_include(bench):
    include, deck = BENCH_INCLUDES[bench]
    line = f".include $ROOT/benches/include/{include}"
    assert (ROOT / "benches" / "include" / include).is_file()
    assert line in (ROOT / "benches" / bench).read_text().splitlines()
    assert line in (CASES / deck).read_text().splitlines()


def test_figure_reader_takes_names_and_numbers_only():
    result = subprocess.CompletedProcess([], 0, stdout="nf_db = 4.771210e+00\n"
                                         "supply_current      =  -1.2e-03 from=  1.5e-05 to=  2e-05\n"
                                         "Doing analysis at TEMP = 27.000000\n"
                                         "code = $&found\n", stderr="")
    assert Run(result).figures == {"nf_db": pytest.approx(4.77121), "supply_current": -1.2e-3}


# Least gain over the band

LOW_PASS = "cfilter rf_out 0 {1/(2*3.14159265358979*1000*3e9/sqrt(3))}"


def test_gain_of_a_low_pass_is_least_at_3ghz(tmp_path):
    figures = run_known("known_gain.cir", tmp_path).clean()
    assert figures["gain_min_db"] == pytest.approx(-6.0206, abs=0.002)


def test_gain_of_a_high_pass_is_least_at_0_4ghz(tmp_path):
    run = run_known("known_gain.cir", tmp_path, [
        ("rfilter rf_in rf_out 1k", "cfilter rf_in rf_out {1/(2*3.14159265358979*1000*0.4e9*sqrt(3))}"),
        (LOW_PASS, "rfilter rf_out 0 1k"),
    ])
    assert run.clean()["gain_min_db"] == pytest.approx(-6.0206, abs=0.002)


def test_gain_fails_on_a_dead_output(tmp_path):
    without(run_known("known_gain.cir", tmp_path, [(LOW_PASS, "vshort rf_out 0 0")]), "gain_min_db")


def test_gain_fails_on_a_sweep_short_of_the_band(tmp_path):
    without(run_known("known_gain.cir", tmp_path, [("ac lin 105 0.4g 3g", "ac lin 105 0.4g 2.9g")]), "gain_min_db")


# Noise figure

def test_noise_figure_at_the_1ghz_point(tmp_path):
    figures = run_known("known_noise_figure.cir", tmp_path).clean()
    assert figures["nf_db"] == pytest.approx(4.7712, abs=0.005)


def test_noise_figure_of_a_matched_shunt(tmp_path):
    run = run_known("known_noise_figure.cir", tmp_path,
                    [("cseries rf_series rf_out 3.1831p", "cseries rf_series rf_out 1")])
    assert run.clean()["nf_db"] == pytest.approx(3.0103, abs=0.005)


def test_noise_figure_holds_the_source_at_290k_in_a_hot_circuit(tmp_path):
    run = run_known("known_noise_figure.cir", tmp_path,
                    [("rshunt rf_out 0 50 dtemp=-10.15", "rshunt rf_out 0 50 dtemp=-68.15\n.temp 85")])
    assert run.clean()["nf_db"] == pytest.approx(4.7712, abs=0.005)


@pytest.mark.xfail(strict=True, reason="ngspice 45 gives a resistor with temp=16.85 the thermal noise "
                   "of 317 K and ignores dtemp beside it, so such a source reads F 27/290 high")
def test_noise_figure_with_a_source_written_with_temp(tmp_path):
    run = run_known("known_noise_figure.cir", tmp_path,
                    [("rrf rf_source rf_series 50", "rrf rf_source rf_series 50 temp=16.85")])
    assert run.clean()["nf_db"] == pytest.approx(4.7712, abs=0.005)


def test_noise_figure_fails_on_a_dead_output(tmp_path):
    run = run_known("known_noise_figure.cir", tmp_path, [("rshunt rf_out 0 50 dtemp=-10.15", "vshort rf_out 0 0")])
    without(run, "nf_db")


def test_noise_figure_fails_without_its_source(tmp_path):
    run = run_known("known_noise_figure.cir", tmp_path,
                    [("vrf rf_source 0 dc 0 ac 1", "vinput rf_source 0 dc 0 ac 1")])
    without(run, "nf_db")


# Supply power

def test_power_of_1k_on_1v2(tmp_path):
    figures = run_known("known_power.cir", tmp_path).clean()
    assert figures["supply_current"] == pytest.approx(-1.2e-3, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(1.44, rel=1e-4)


def test_power_fails_on_a_record_that_stops_early(tmp_path):
    run = run_known("known_power.cir", tmp_path, [(".tran 10n 20u 0 10n", ".tran 10n 10u 0 10n")])
    without(run, "power_mw")


def test_power_fails_without_supply_current(tmp_path):
    run = run_known("known_power.cir", tmp_path, [("rload vdd 0 1k", "rload spare 0 1k")])
    without(run, "power_mw")


def test_power_fails_on_a_missing_vector(tmp_path):
    run = run_known("known_power.cir", tmp_path, [(".save i(vdd)", ".save v(vdd)")])
    without(run, "power_mw")


# I_D4/I_D3 error

def test_held_ratio_below_r0(tmp_path):
    figures = run_known("known_held_ratio.cir", tmp_path).clean()
    assert figures["ratio"] == pytest.approx(0.36, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(20.0, rel=1e-4)


def test_held_ratio_above_r0(tmp_path):
    run = run_known("known_held_ratio.cir", tmp_path,
                    [("vfeedback feedback 0 -0.36", "vfeedback feedback 0 -0.63")])
    figures = run.clean()
    assert figures["ratio"] == pytest.approx(0.63, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(40.0, rel=1e-4)


@pytest.mark.parametrize("dead", ["vfollower follower 0 0", "vfeedback feedback 0 0"])
def test_held_ratio_fails_without_a_branch_current(tmp_path, dead):
    live = {"vfollower": "vfollower follower 0 1", "vfeedback": "vfeedback feedback 0 -0.36"}
    run = run_known("known_held_ratio.cir", tmp_path, [(live[dead.split()[0]], dead)])
    without(run, "ratio")
    without(run, "ratio_error_pct")


# Sensing-block current

SENSING = {"replica_a": 100e-9, "comparator_a": 20e-9, "comparator_bias_a": -30e-9,
           "flip_flop_a": 50e-9, "mux_a": -7e-9}


def test_standby_sums_magnitudes(tmp_path):
    figures = run_known("known_standby.cir", tmp_path).clean()
    for name, current in SENSING.items():
        assert figures[name] == pytest.approx(current, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(0.207, rel=1e-3)


def test_standby_sums_magnitudes_with_signs_swapped(tmp_path):
    run = run_known("known_standby.cir", tmp_path,
                    [("xreplica positive replica_load", "xreplica negative replica_load"),
                     ("xmux 0 0 0 0 0 negative mux_load", "xmux 0 0 0 0 0 positive mux_load")])
    figures = run.clean()
    assert figures["replica_a"] == pytest.approx(-100e-9, rel=1e-3)
    assert figures["mux_a"] == pytest.approx(7e-9, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(0.207, rel=1e-3)


def test_standby_fails_on_a_record_that_stops_early(tmp_path):
    run = run_known("known_standby.cir", tmp_path, [(".tran 1n 3u 0 2n", ".tran 1n 2u 0 2n")])
    without(run, "current_ua")


def test_standby_fails_on_a_missing_vector(tmp_path):
    run = run_known("known_standby.cir", tmp_path,
                    [(".probe i(xreplica,1) i(xcomparator,4) i(xcomparator,6) i(xsample,6) i(xmux,6)",
                      ".probe i(xreplica,1) i(xcomparator,4) i(xcomparator,6) i(xsample,6)")])
    without(run, "current_ua")


# DAC span

def test_dac_span_of_known_currents(tmp_path):
    figures = run_known("known_dac_span.cir", tmp_path).clean()
    assert figures["span"] == pytest.approx(1.5, rel=1e-4)


@pytest.mark.parametrize("dead", ["rzero spare 0 1.2k", "rfull spare 0 800"])
def test_dac_span_fails_without_supply_current(tmp_path, dead):
    live = {"rzero": "rzero supply_zero 0 1.2k", "rfull": "rfull supply_full 0 800"}
    run = run_known("known_dac_span.cir", tmp_path, [(live[dead.split()[0]], dead)])
    without(run, "span")


# Core supply current

def test_core_current_of_known_branches(tmp_path):
    figures = run_known("known_core_current.cir", tmp_path).clean()
    assert figures["current_ma"] == pytest.approx(4.2, rel=1e-4)
    assert figures["input_ma"] == pytest.approx(1.2, rel=1e-4)
    assert figures["follower_ma"] == pytest.approx(3.0, rel=1e-4)


def test_core_current_with_branches_swapped(tmp_path):
    run = run_known("known_core_current.cir", tmp_path,
                    [("rload load 0 1k", "rload load 0 400"),
                     ("rfollower follower 0 400", "rfollower follower 0 1k")])
    figures = run.clean()
    assert figures["current_ma"] == pytest.approx(4.2, rel=1e-4)
    assert figures["input_ma"] == pytest.approx(3.0, rel=1e-4)
    assert figures["follower_ma"] == pytest.approx(1.2, rel=1e-4)


@pytest.mark.parametrize("dead", ["rload spare 0 1k", "rfollower spare 0 400"])
def test_core_current_fails_without_supply_current(tmp_path, dead):
    live = {"rload": "rload load 0 1k", "rfollower": "rfollower follower 0 400"}
    run = run_known("known_core_current.cir", tmp_path, [(live[dead.split()[0]], dead)])
    without(run, "current_ma")
