#!/usr/bin/env python3
"""Model bench: parameters of the power-series model from block simulations, against the transistors."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from trimlna import measure, model  # noqa: E402

CODES = range(32)
OFF = 99
STEP = 0.01
SPAN = 4
PIN_DBM = -30.0
# two-tone step and stop of the iip3 bench, from its convergence runs
TONE_STEP = 20e-12
# the simulator's step is held to 10 ps, as in the two-tone bench
TONE_MAX_STEP = 10e-12
TONE_STOP = 53.34e-9
TONE = 1.5e9
SOURCE = 50.0
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# core nets that the sweeps hold, as the flattened netlist names them
FORCED = {
    "fb": "xdut.xcore.fb",
    "g3": "xdut.xcore.g3",
    "g4": "xdut.xcore.g4",
    "in": "rf_in",
    "out": "rf_out",
    "vb5": "xdut.vb5",
    "vb1": "xdut.vb1",
    "vbc": "xdut.vbc",
}

TOP = """
.include {root}/cells/trimlna.spice
.param enable=1 select=0
vdd vdd 0 dc {{vdd}}
vsf vdd vdd_sf 0
vpf vss_pf 0 0
xdut rf_in rf_out vdd 0 vdd_sf vss_pf en_pf test clk rst_n atest_sel atest code0 code1 code2 code3 code4 cmp trimlna
c_load rf_out 0 150f
r_atest atest 0 10meg
ven en_source 0 {{enable*vdd}}
ren en_source en_pf 1k
vsel select_source 0 {{select*vdd}}
rsel select_source atest_sel 1k
"""

SEARCH = """
alterparam testing=1
let found = 0
let step = 16
while step >= 1
  let trial = found + step
  alterparam code = $&trial
  reset
  op
  if v(xdut.decision) < v(vdd)/2
    let found = trial
  end
  let step = floor(step/2)
end
echo "search_code = $&found"
alterparam testing=0
"""

POINT = re.compile(r"^point (\d+) (.+)$", re.M)
TONE_LINE = re.compile(r"^tone (\d+) (\S+) (\S+) (\S+)\s*$", re.M)
SEARCHED = re.compile(r"^search_code = (\d+)\s*$", re.M)


def preamble(title, header, netlist):
    text = netlist.read_text()
    lines = [title, f".include {header}", f".include {netlist}"]
    if ".subckt sg13g2_buf_1" not in text.lower():
        lines.append(f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}")
    lines.append(TOP.format(root=ROOT))
    lines.append((ROOT / "benches/include/code.inc").read_text())
    return "\n".join(lines)


def run(deck, folder, name):
    path = folder / f"{name}.cir"
    path.write_text(deck)
    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=errors)
    text = log.read_text()
    failed = re.compile(r"^Error|simulation\(s\) aborted|no convergence", re.M | re.I)
    if result.returncode != 0 or failed.search(text) or failed.search(messages.read_text()):
        raise RuntimeError(f"ngspice failed on {path}, see {log}")
    return text


def points_deck(header, netlist, vdd):
    """Searched code, then the operating point at every code with TEST low."""
    measured = " ".join(f"$&v{index}" for index in range(len(FORCED)))
    loads = "\n".join(f"let v{index} = v({net})" for index, net in enumerate(FORCED.values()))

    def state(label):
        """Operating point, then gain and feedback taps at the tone frequency."""
        return ["op", loads, "let i3 = i(vsf)", "let i4 = i(vpf)",
                f'echo "point {label} $&i3 $&i4 {measured}"',
                f"ac lin 1 {TONE:.6g} {TONE:.6g}",
                "let gain = mag(v(rf_out)/v(rf_in))",
                f"let tap3 = mag(v({FORCED['g3']})/v(rf_out))",
                f"let tap4 = mag(v({FORCED['g4']})/v(rf_out))",
                f'echo "tone {label} $&gain $&tap3 $&tap4"']

    body = [
        preamble("TheTrimLNA model: searched code and operating points against code", header, netlist),
        "vrf rf_source 0 dc 0 ac 1", "rrf rf_source rf_block 50", "cblock rf_block rf_in 1n",
        ".control", "set numdgt=12", SEARCH,
    ]
    # The code lines are altered in place rather than through alterparam, which needs a
    # reset and costs each operating point a new setup of the extracted netlist.
    body += [f"alterparam code = {CODES[0]}", "reset", *state(CODES[0])]
    for code in CODES[1:]:
        bits = [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        body += [*bits, *state(code)]
    # I_D4 removed at the searched code, for the improvement
    body += ["alterparam enable = 0", "alterparam code = $&found", "reset", *state(OFF)]
    body += [".endc", ".end"]
    return "\n".join(body)


def sweeps_deck(header, netlist, points, search_code):
    """Each device's current against its control voltage, the other core nets held at their bias."""
    body = [preamble("TheTrimLNA model: device sweeps at each code's bias", header, netlist)]
    for key, net in FORCED.items():
        body.append(f"vforce_{key} {net} 0 dc 0")
    body += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for code in [*CODES, OFF]:
        bias = points[code]["v"]
        for key in FORCED:
            body.append(f"alter vforce_{key} dc={bias[key]:.9f}")
        sweeps = [("g3", "i(vsf)")] if code == OFF else [("g4", "i(vpf)"), ("g3", "i(vsf)")]
        if code == search_code:
            sweeps += [("in", "i(vforce_out) i(vforce_in)"), ("out", "i(vforce_out)"),
                       ("fb", "i(vforce_fb)"), ("vb5", "i(vforce_fb)")]
        for key, vectors in sweeps:
            low, high = bias[key] - SPAN * STEP, bias[key] + SPAN * STEP + STEP / 2
            body.append(f"dc vforce_{key} {low:.9f} {high:.9f} {STEP}")
            body.append(f"wrdata sweep_{key}_{code}.txt {vectors}")
            body.append(f"alter vforce_{key} dc={bias[key]:.9f}")
    body += [".endc", ".end"]
    return "\n".join(body)


def two_tone_deck(header, netlist, code):
    """Two tones at the searched code, I_D4 on, as the iip3 bench drives them."""
    amplitude = measure.source_amplitude(PIN_DBM)
    body = [
        preamble("TheTrimLNA model: transistor IIP3 at the searched code", header, netlist),
        f"vtone1 tone1 0 dc 0 sin(0 {amplitude:.9g} {measure.F1:.6g})",
        f"vtone2 tone2 tone1 dc 0 sin(0 {amplitude:.9g} {measure.F2:.6g})",
        "rrf tone2 rf_block 50", "cblock rf_block rf_in 1n",
        ".save v(rf_out)",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"alterparam code = {code}", "reset",
        f"tran {TONE_STEP:.6g} {TONE_STOP:.6g} 0 {TONE_MAX_STEP:.6g}", "linearize v(rf_out)",
        "wrdata two_tone.txt v(rf_out)",
        ".endc", ".end",
    ]
    return "\n".join(body)


def read_points(text):
    points = {}
    for code, values in POINT.findall(text):
        numbers = [float(value) for value in values.split()]
        if len(numbers) != 2 + len(FORCED):
            raise ValueError(f"point {code}: {len(numbers)} values, expected {2 + len(FORCED)}")
        points[int(code)] = {"i3": numbers[0], "i4": numbers[1], "v": dict(zip(FORCED, numbers[2:]))}
    for code, gain, tap3, tap4 in TONE_LINE.findall(text):
        if int(code) in points:
            points[int(code)]["tone"] = {"gain": float(gain), "tap3": float(tap3), "tap4": float(tap4)}
    missing = [code for code in [*CODES, OFF] if code not in points or "tone" not in points[code]]
    if missing:
        raise ValueError(f"no operating point for codes {missing}")
    found = SEARCHED.findall(text)
    if len(found) != 1:
        raise ValueError("the search printed no single search_code line")
    return points, int(found[0])


def read_sweep(path, columns):
    """Swept voltage and current columns of a wrdata file; the first column is the sweep."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path}: no data")
    data = np.array(rows[1:], dtype=float)
    if data.shape[1] != 1 + columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {1 + columns}")
    return data[:, 0], data[:, 1:]


def slope(voltages, currents, center):
    """First derivative at center, from the same polynomial fit as the series."""
    return np.polynomial.polynomial.polyfit(np.asarray(voltages) - center, currents, 4)[1]


def build_cores(folder, points, search_code):
    """Model of the core at every code, and what only the searched code's sweeps give."""
    bias = points[search_code]["v"]
    voltages, currents = read_sweep(folder / f"sweep_in_{search_code}.txt", 2)
    m1 = model.fit_series(voltages, -currents[:, 0], bias["in"])
    rb = 1 / slope(voltages, -currents[:, 1], bias["in"])
    voltages, currents = read_sweep(folder / f"sweep_out_{search_code}.txt", 1)
    rl = -1 / slope(voltages, currents[:, 0], bias["out"])
    if not rl > 0:
        raise ValueError(f"load resistance {rl} ohm from the output sweep is not positive")
    voltages, currents = read_sweep(folder / f"sweep_fb_{search_code}.txt", 1)
    fb_conductance = slope(voltages, currents[:, 0], bias["fb"])
    voltages, currents = read_sweep(folder / f"sweep_vb5_{search_code}.txt", 1)
    sink = -slope(voltages, currents[:, 0], bias["vb5"])

    print(f"load {rl:.1f} ohm, Rb {rb:.0f} ohm, gm1 {m1.gm * 1e3:.1f} mS, low-frequency gain {m1.gm * rl:.2f}",
          file=sys.stderr)
    def device(gate, code):
        voltages, currents = read_sweep(folder / f"sweep_{gate}_{code}.txt", 1)
        return model.fit_series(voltages, currents[:, 0], points[code]["v"][gate])

    def core(code, positive):
        follower = device("g3", code)
        # quasi-static at the tones: the load's magnitude there sets the gain
        tone = points[code]["tone"]
        return model.Core(SOURCE, tone["gain"] / m1.gm, rb, m1, follower, positive,
                          follower_gmb=max(fb_conductance - follower.gm, 0.0),
                          tap3=tone["tap3"], tap4=tone["tap4"])

    cores = {code: core(code, device("g4", code)) for code in CODES}
    return cores, core(OFF, model.OFF), sink


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--no-transistors", action="store_true", help="skip the two-tone transient")
    args = parser.parse_args()
    try:
        folder = measure.run_folder(args.dir)
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} is not set or not valid", file=sys.stderr)
        return 1

    try:
        points, search_code = read_points(run(points_deck(header, netlist, vdd), folder, "points"))
        with ThreadPoolExecutor(max_workers=2) as pool:
            sweeps = pool.submit(run, sweeps_deck(header, netlist, points, search_code), folder, "sweeps")
            tones = None if args.no_transistors else pool.submit(
                run, two_tone_deck(header, netlist, search_code), folder, "two_tone")
            sweeps.result()
            if tones is not None:
                tones.result()
        cores, disabled, sink = build_cores(folder, points, search_code)
        transistor = None
        if not args.no_transistors:
            record = measure.read_wrdata(folder / "two_tone.txt", measure.OUTPUT)
            transistor = measure.iip3_dbm(*record, PIN_DBM, stop=TONE_STOP)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # against code
    with open(folder / "model.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "i_d4_ma", "i_d3_ma", "ratio", "cancellation", "cubic_sum",
                         "model_iip3_dbm", "model_improvement_db", "transistor_iip3_dbm"])
        for code in CODES:
            core, point = cores[code], points[code]
            writer.writerow([code, f"{point['i4'] * 1e3:.4f}", f"{point['i3'] * 1e3:.4f}",
                             f"{point['i4'] / point['i3']:.4f}", f"{model.cancellation(core):.4f}",
                             f"{model.cubic_sum(core):.4f}", f"{model.iip3_dbm(core):.3f}",
                             f"{model.improvement_db(core, disabled):.3f}",
                             f"{transistor:.3f}" if transistor is not None and code == search_code else ""])
            tone = point["tone"]
            print(f"code {code:2d}: gain {tone['gain']:.2f}, taps {tone['tap3']:.3f}/{tone['tap4']:.3f}, I_D4/I_D3 {point['i4'] / point['i3']:.3f}, cancellation "
                  f"{model.cancellation(core):.2f}, model IIP3 {model.iip3_dbm(core):+.2f} dBm, "
                  f"improvement {model.improvement_db(core, disabled):.2f} dB", file=sys.stderr)

    core = cores[search_code]
    shares = model.noise_shares(core, core.follower.gm * model.GAMMA, sink * model.GAMMA)
    print(f"search_code = {search_code}")
    print(f"model_code = {model.best_code(cores)}")
    print(f"model_cancellation = {model.cancellation(core):.4f}")
    print(f"model_iip3_dbm = {model.iip3_dbm(core):.4f}")
    print(f"model_improvement_db = {model.improvement_db(core, disabled):.4f}")
    print(f"model_nf_db = {model.noise_figure_db(shares, temperature):.4f}")
    if transistor is not None:
        print(f"transistor_iip3_dbm = {transistor:.4f}")
        print(f"iip3_error_db = {abs(model.iip3_dbm(core) - transistor):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
