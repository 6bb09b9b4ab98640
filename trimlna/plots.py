"""Datasheet plots of TheTrimLNA from signoff sim runs."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

# The arrays are small, and idle BLAS threads would only load the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from trimlna import measure  # noqa: E402
from trimlna.runs import missing_corners, pick, read_values  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/trimlna.toml"
LIMITS = ROOT / "signoff" / "trimlna.limits.toml"
RUNS = Path("build/plots")

BAND = (0.4e9, 3e9)
STABILITY_BAND = (10e6, 20e9)
NF_FREQUENCY = 1e9
TONE_LEVELS = (-35, -30, -25, -20)
CODES = (0, 31)
CODE_RANGE = (0, 31)
MODEL_COLUMNS = ["code", "model_iip3_dbm", "transistor_iip3_dbm"]

# values.csv holds the bench figures to 4 or 5 significant digits
AGREEMENT = 0.01
FREQUENCY_TOLERANCE = 1e-6

SIZE_INCHES = (6.4, 4.0)
DPI = 100
CAPTION_CHARACTERS = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}

class RunError(Exception):
    """A signoff sim run that failed or left a figure unmeasured."""


# Reading

def read_curve(path, scale, vector):
    """Scale and one vector from a wrdata file, with a finite, strictly rising scale."""
    f, values = measure.read_wrdata(path, vector, scale=scale)
    if f.size < 2:
        raise ValueError(f"{path}: {f.size} data rows, need at least 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(values))):
        raise ValueError(f"{path}: values are not all finite")
    if not np.all(np.diff(f) > 0):
        raise ValueError(f"{path}: {scale} does not increase strictly")
    return f, values


def s11_db(network):
    """Frequency and |S11| in dB of a network."""
    s11 = np.abs(np.asarray(network.s)[:, 0, 0])
    if not np.all(np.isfinite(s11)):
        raise ValueError("S11 is not finite")
    if np.any(s11 == 0):
        raise ValueError("S11 is exactly zero, so its level in dB is undefined")
    return np.asarray(network.f, dtype=float), 20 * np.log10(s11)


def rollett_k(network):
    """Frequency and Rollett stability factor K of a two-port."""
    s = np.asarray(network.s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"expected a two-port, got S of shape {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters are not finite")
    return np.asarray(network.f, dtype=float), measure.rollett_k(s)


def band(f, values, fmin, fmax):
    """The part of a curve from fmin to fmax, which the curve must cover."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f.shape != values.shape or f.ndim != 1:
        raise ValueError(f"frequency and values differ in shape ({f.shape} and {values.shape})")
    if f.size == 0 or f.min() > fmin * (1 + FREQUENCY_TOLERANCE) or f.max() < fmax * (1 - FREQUENCY_TOLERANCE):
        raise ValueError(f"curve does not cover {fmin:g} to {fmax:g} Hz")
    inside = (f >= fmin * (1 - FREQUENCY_TOLERANCE)) & (f <= fmax * (1 + FREQUENCY_TOLERANCE))
    return f[inside], values[inside]


def value_at(f, values, frequency):
    """The value of a curve at one of its own frequency points."""
    f = np.asarray(f, dtype=float)
    hits = np.flatnonzero(np.abs(f - frequency) <= FREQUENCY_TOLERANCE * frequency)
    if hits.size != 1:
        raise ValueError(f"curve has {hits.size} points at {frequency:g} Hz, expected 1")
    return float(np.asarray(values, dtype=float)[hits[0]])


def find_run(out, bench, corner, **params):
    """Run folder of one corner and parameter setting under a signoff sim output folder."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run folder")
    matches = [path for path in folder.iterdir() if path.is_dir() and _folder_matches(path.name, corner, params)]
    if len(matches) != 1:
        raise ValueError(f"{folder}: {len(matches)} run folders for {corner} {params}, expected 1")
    return matches[0]


def run_view(out):
    """'extracted' when the core and the DAC were simulated from their layouts, else 'schematic'."""
    netlists = Path(out) / "netlists"
    drawn = [(netlists / f"{cell}.spice").is_file() for cell in ("lna_core", "dac_id4")]
    schematic = [(netlists / f"{cell}.schematic.spice").is_file() for cell in ("lna_core", "dac_id4")]
    if all(drawn) and not any(schematic):
        return "extracted"
    if all(schematic) and not any(drawn):
        return "schematic"
    raise ValueError(f"{netlists}: cannot tell whether the core and the DAC were extracted")


def read_model_csv(path):
    """Codes, model IIP3 and transistor IIP3 (NaN where not simulated) from model.csv."""
    path = Path(path)
    reader = csv.DictReader(measure.read_text(path).splitlines())
    missing = [name for name in MODEL_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in the header {reader.fieldnames}")

    codes, model, transistor = [], [], []
    for number, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise ValueError(f"{path}:{number}: {len(reader.fieldnames)} columns expected")
        try:
            code = int(record["code"])
            model_value = float(record["model_iip3_dbm"])
            text = record["transistor_iip3_dbm"].strip()
            transistor_value = float(text) if text else math.nan
        except ValueError:
            raise ValueError(f"{path}:{number}: code, model or transistor IIP3 is not a number") from None
        if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
            raise ValueError(f"{path}:{number}: code {code} outside {CODE_RANGE[0]} to {CODE_RANGE[1]}")
        if not math.isfinite(model_value) or math.isinf(transistor_value):
            raise ValueError(f"{path}:{number}: IIP3 is not finite")
        codes.append(code)
        model.append(model_value)
        transistor.append(transistor_value)

    codes = np.array(codes, dtype=int)
    if codes.size < 2:
        raise ValueError(f"{path}: {codes.size} codes, need at least 2")
    if not np.all(np.diff(codes) > 0):
        raise ValueError(f"{path}: codes do not increase strictly")
    transistor = np.array(transistor)
    if np.all(np.isnan(transistor)):
        raise ValueError(f"{path}: no transistor IIP3 at any code")
    return codes, np.array(model), transistor


def model_run(path):
    """Run folder, corner folder and view of a model.csv inside a signoff sim output folder."""
    path = Path(path)
    where = path.parent
    if path.name != "model.csv" or where.parent.name != "model" or where.parent.parent.name != "spec":
        raise ValueError(f"{path}: expected OUT/spec/model/CORNER/model.csv from the model bench")
    out = where.parent.parent.parent
    return out, where.name, run_view(out)


def limit(row, path=LIMITS):
    """Bound of a locked row, as ('min' or 'max', value)."""
    rows = [spec for spec in tomllib.loads(measure.read_text(Path(path))).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows named {row}, expected 1")
    bounds = [(kind, float(rows[0][kind])) for kind in ("min", "max") if kind in rows[0]]
    if len(bounds) != 1:
        raise ValueError(f"{path}: row {row} has {len(bounds)} bounds, expected 1")
    return bounds[0]


def agree(label, plotted, printed, tolerance=AGREEMENT):
    """Check a figure taken from a plotted curve against the one the bench printed."""
    if not abs(plotted - printed) <= tolerance:
        raise ValueError(f"{label}: the curve gives {plotted:.4f}, the bench printed {printed:.4f}")


def _folder_matches(name, corner, params):
    if name != corner and not name.startswith(corner + "_"):
        return False
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        return False
    given = {}
    for key, value in zip(words[::2], words[1::2]):
        try:
            given[key] = float(value)
        except ValueError:
            return False
    return given == {key: float(value) for key, value in params.items()}


# Running

class Run:
    """One signoff sim command on one bench, its output folder and its view."""

    def __init__(self, bench, corners, rows, runs, at=(), schematic=False):
        self.bench = bench
        self.rows = list(rows)
        self.corners = list(corners)
        self.out = Path(runs) / bench
        self.arguments = [CONFIG, bench, "--corner", ",".join(self.corners)]
        for setting in at:
            self.arguments += ["--at", setting]
        if schematic:
            self.arguments.append("--schematic")
        self.view = None

    @property
    def command(self):
        return " ".join(["signoff sim"] + self.arguments)

    @property
    def caption(self):
        return f"{self.command}, {self.view}"

    def simulate(self):
        run_command(["signoff", "sim"] + self.arguments + ["--out", str(self.out)], ROOT / self.out,
                    self.rows, self.corners)
        self.view = run_view(ROOT / self.out)

    def folder(self, corner, **params):
        return find_run(ROOT / self.out, self.bench, corner, **params)

    def values(self, row):
        return read_values(ROOT / self.out / "spec" / "values.csv", row)


def run_command(command, out, rows, corners):
    """Run signoff sim from the project root, echo its output, and fail on an error or on a plotted row without a value."""
    print("plots: " + " ".join(command), flush=True)

    # the benches' posts call python3, so the project's venv goes first on PATH
    env = dict(os.environ)
    env["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), env.get("PATH", "")])

    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)

    # signoff sim exits with 1 for a missed row, which the plot shows against its limit,
    # and for a row left unmeasured, which values.csv then lacks
    if result.returncode not in (0, 1):
        raise RunError(f"{' '.join(command)} exited with {result.returncode}")
    values = Path(out) / "spec" / "values.csv"
    for row in rows:
        try:
            gaps = missing_corners(values, row, corners)
        except ValueError as error:
            raise RunError(f"{' '.join(command)}: {error}") from None
        if gaps:
            raise RunError(f"{' '.join(command)} left {row} with no value at {', '.join(gaps)}")


# Drawing

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def draw_limit(axes, row, label=None):
    kind, value = limit(row)
    axes.axhline(value, color="0.3", linestyle="--", linewidth=1, label=label or f"limit ({kind} {value:g})")


def save(figure, axes, caption, path):
    figure.suptitle(caption, x=0.01, ha="left", fontsize=8 if len(caption) <= CAPTION_CHARACTERS else 7)
    for each in axes:
        each.grid(True, color="0.85", linewidth=0.6)
        each.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"plots: wrote {path}")


def draw_band(curves, caption, path, row, label):
    figure, axes = new_figure()
    for corner, (f, values) in curves.items():
        axes[0].plot(f / 1e9, values, color=CORNER_COLOURS.get(corner), label=corner)
    draw_limit(axes[0], row)
    axes[0].set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes[0].set_xlabel("Frequency (GHz)")
    axes[0].set_ylabel(label)
    save(figure, axes, caption, path)


def draw_gain(curves, caption, path):
    draw_band(curves, caption, path, "gain", "Gain, rf_in to rf_out (dB)")


def draw_s11(curves, caption, path):
    draw_band(curves, caption, path, "s11", "S11 (dB)")


def draw_nf(curves, caption, path):
    figure, axes = new_figure()
    for corner, (f, nf) in curves.items():
        axes[0].plot(f / 1e9, nf, marker="o", markersize=3, color=CORNER_COLOURS.get(corner), label=corner)
    draw_limit(axes[0], "nf", label="limit at 1 GHz")
    axes[0].axvline(NF_FREQUENCY / 1e9, color="0.6", linewidth=0.8)
    axes[0].set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes[0].set_xlabel("Frequency (GHz)")
    axes[0].set_ylabel("Noise figure (dB)")
    save(figure, axes, caption, path)


def draw_stability(curves, caption, path):
    figure, axes = new_figure()
    for (corner, code), (f, k) in curves.items():
        axes[0].semilogx(f, k, color=CORNER_COLOURS.get(corner), linestyle="-" if code == CODES[0] else ":",
                         label=f"{corner}, code {code}")
    draw_limit(axes[0], "stability")
    axes[0].set_xlim(*STABILITY_BAND)
    axes[0].set_xlabel("Frequency (Hz)")
    axes[0].set_ylabel("Rollett K")
    save(figure, axes, caption, path)


def draw_iip3(levels, iip3, improvement, caption, path):
    figure, axes = new_figure(rows=2)
    axes[0].plot(levels, iip3, marker="o", color=CORNER_COLOURS["tt"], label="IIP3, I_D4 trimmed")
    draw_limit(axes[0], "iip3")
    axes[0].set_ylabel("IIP3 (dBm)")
    axes[1].plot(levels, improvement, marker="o", color="tab:orange", label="over I_D4 off")
    draw_limit(axes[1], "iip3_improvement", label="limit at -30 dBm")
    axes[1].set_ylabel("Improvement (dB)")
    axes[1].set_xlabel("Available power per tone (dBm)")
    axes[1].set_xticks(levels)
    save(figure, axes, caption, path)


def draw_model(codes, model, transistor, caption, path):
    figure, axes = new_figure()
    axes[0].plot(codes, model, color="tab:gray", label="model")
    simulated = ~np.isnan(transistor)
    axes[0].plot(codes[simulated], transistor[simulated], "o", color=CORNER_COLOURS["tt"], label="transistors")
    axes[0].set_xlim(CODE_RANGE[0] - 0.5, CODE_RANGE[1] + 0.5)
    axes[0].set_xlabel("Code")
    axes[0].set_ylabel("IIP3 (dBm)")
    save(figure, axes, caption, path)


# Plots

def gain_plot(args):
    run = Run("ac", ["tt", "ss_hot"], ["gain"], args.runs, schematic=args.schematic)
    curves = band_curves(run, "gain", lambda folder: read_curve(folder / "gain.txt", "frequency", "gain_db"),
                         "least gain", lambda f, gain: gain.min())
    draw_gain(curves, run.caption, args.out / "gain.png")


def s11_plot(args):
    run = Run("sparam", ["tt", "ss_cold"], ["s11"], args.runs, schematic=args.schematic)
    curves = band_curves(run, "s11", lambda folder: s11_db(measure.read_touchstone(folder / "sparam.s2p")),
                         "greatest S11", lambda f, s11: s11.max())
    draw_s11(curves, run.caption, args.out / "s11.png")


def nf_plot(args):
    run = Run("noise", ["tt", "ss_hot"], ["nf"], args.runs, schematic=args.schematic)
    curves = band_curves(run, "nf", lambda folder: read_curve(folder / "noise.txt", "frequency", "nf_curve_db"),
                         "NF at 1 GHz", lambda f, nf: value_at(f, nf, NF_FREQUENCY))
    draw_nf(curves, run.caption, args.out / "nf.png")


def band_curves(run, row, read, label, figure):
    """Curves over the band at each corner, each held against the figure that its bench printed."""
    run.simulate()
    printed = run.values(row)
    curves = {}
    for corner in run.corners:
        f, values = band(*read(run.folder(corner)), *BAND)
        agree(f"{label} at {corner}", figure(f, values), pick(printed, corner))
        curves[corner] = (f, values)
    return curves


def stability_plot(args):
    at = ["code=" + ",".join(str(code) for code in CODES)]
    run = Run("stability", ["tt", "ff_cold"], ["stability"], args.runs, at=at, schematic=args.schematic)
    run.simulate()
    printed = run.values("stability")
    curves = {}
    for corner in run.corners:
        for code in CODES:
            network = measure.read_touchstone(run.folder(corner, code=code) / "stability.s2p")
            f, k = band(*rollett_k(network), *STABILITY_BAND)
            agree(f"least K at {corner}, code {code}", k.min(), pick(printed, corner, code=code))
            curves[corner, code] = (f, k)
    draw_stability(curves, run.caption, args.out / "stability.png")


def iip3_plot(args):
    # Hold held and slope at their defaults, because the rows that set them would
    # otherwise triple the runs with records the plot does not use. The IM3 slope
    # row is then left unmeasured, and signoff sim says so.
    at = ["pin=" + ",".join(str(level) for level in TONE_LEVELS), "held=0", "slope=0"]
    run = Run("iip3", ["tt"], ["iip3", "iip3_improvement"], args.runs, at=at, schematic=args.schematic)
    run.simulate()
    iip3 = run.values("iip3")
    improvement = run.values("iip3_improvement")
    levels = np.array(TONE_LEVELS, dtype=float)
    setting = {"held": 0, "slope": 0}
    draw_iip3(levels, [pick(iip3, "tt", pin=level, **setting) for level in levels],
              [pick(improvement, "tt", pin=level, **setting) for level in levels], run.caption, args.out / "iip3.png")


def model_plot(args):
    path = args.model_csv
    if path is None:
        run = Run("model", ["tt"], ["model_iip3"], args.runs, schematic=args.schematic)
        run.simulate()
        path = run.folder("tt") / "model.csv"
    codes, model, transistor = read_model_csv(path)
    out, corner, view = model_run(path)
    caption = f"model.csv of run {_shown(out)} at {corner}, model against {view} transistors"
    draw_model(codes, model, transistor, caption, args.out / "model_iip3.png")


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


PLOTS = {
    "gain": gain_plot,
    "s11": s11_plot,
    "nf": nf_plot,
    "stability": stability_plot,
    "iip3": iip3_plot,
    "model": model_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS), metavar="NAME",
                        help=f"plots to draw, of {', '.join(PLOTS)}")
    parser.add_argument("--model-csv", type=Path,
                        help="model.csv from a model bench run folder; without it the model bench runs at tt")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for the signoff sim runs, under the project root")
    parser.add_argument("--schematic", action="store_true", help="simulate every block from its schematic")
    args = parser.parse_args(argv)

    # fail before any simulation when the model plot has nothing to read
    if "model" in args.only and args.model_csv is not None:
        if not args.model_csv.is_file():
            parser.error(f"--model-csv {args.model_csv}: no such file")

    failed = []
    for name in args.only:
        try:
            PLOTS[name](args)
        except (RunError, ValueError) as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
