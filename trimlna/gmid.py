"""gm/ID tables of the sg13_lv devices, built from DC sweeps of the PDK models in ngspice."""

import argparse
import bisect
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_hot": ("mos_ss", 85.0),
    "ss_cold": ("mos_ss", -20.0),
    "ff_cold": ("mos_ff", -20.0),
    "ff_hot": ("mos_ff", 85.0),
}

LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 6.0)
VDS = (0.2, 0.4, 0.6, 0.9)
VSB = (0.0, 0.3)
VGS_STOP = 1.32
VGS_STEP = 0.005
FINGERS = 2

# The kit's models carry up to 1.7 times more current per um in wide fingers than
# in narrow ones at L = 0.13 um, so the tables have a finger-width axis.
FINGER_WIDTHS_UM = (1.0, 2.0, 5.0, 10.0)

# PSP operating-point outputs read from every instance
OP_NAMES = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgsol", "cgdol")

# Local cubic over 11 points (50 mV) for gm' and gm''
FIT_POINTS = 11
FIT_ORDER = 3

MAX_PARALLEL = 4
SAVE_CHUNK = 200


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise FileNotFoundError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


def check_names(devices, corners):
    for device in devices:
        if device not in DEVICES:
            raise ValueError(f"unknown device {device!r}, expected one of {DEVICES}")
    for corner in corners:
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner!r}, expected one of {tuple(CORNERS)}")


# Run folder setup

def osdi_lines():
    """Return the kit's osdi lines with the kit path resolved.

    The kit's .spiceinit builds the path from $PDK, which may name another
    PDK in this shell, so the path is substituted here instead."""
    kit = pdk_root()
    source = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise FileNotFoundError(f"no ngspice init file in the PDK at {source}")
    lines = []
    for line in source.read_text().splitlines():
        if not line.strip().lower().startswith("osdi"):
            continue
        line = line.replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT/ihp-sg13g2", str(kit))
        library = line.split(None, 1)[1].strip().strip("'\"")
        if not Path(library).is_file():
            raise FileNotFoundError(f"OSDI library missing: {library}")
        lines.append(f"osdi '{library}'")
    if not lines:
        raise RuntimeError(f"no osdi lines found in {source}")
    return lines


def instance_name(i, j, k, m):
    return f"xm{i}_{j}_{k}_{m}"


def netlist(device, corner):
    library, temperature = CORNERS[corner]
    model_file = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not model_file.is_file():
        raise FileNotFoundError(f"model library missing: {model_file}")

    # PMOS is swept with the source at ground and negative gate and drain
    sign = 1 if device == "sg13_lv_nmos" else -1
    lines = [
        f"gm/ID sweep {device} {corner}",
        f".lib {model_file} {library}",
        f".temp {temperature}",
        "vg g 0 0",
    ]
    for j, vds in enumerate(VDS):
        lines.append(f"vd{j} d{j} 0 {sign * vds}")
    for k, vsb in enumerate(VSB):
        lines.append(f"vb{k} b{k} 0 {-sign * vsb}")
    vectors = []
    for i, length in enumerate(LENGTHS_UM):
        for j in range(len(VDS)):
            for k in range(len(VSB)):
                for m, finger in enumerate(FINGER_WIDTHS_UM):
                    name = instance_name(i, j, k, m)
                    lines.append(f"{name} d{j} g 0 b{k} {device} w={finger * FINGERS}u l={length}u ng={FINGERS}")
                    vectors += [f"@n.{name}.n{device}[{op}]" for op in OP_NAMES]
    stop = sign * VGS_STOP
    step = sign * VGS_STEP
    # ngspice refuses a save line with too many arguments, so the list is split
    saves = ["save " + " ".join(vectors[start:start + SAVE_CHUNK]) for start in range(0, len(vectors), SAVE_CHUNK)]
    lines += [
        ".control",
        "set num_threads=1",
        *saves,
        f"dc vg 0 {stop:.6g} {step:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Sweep and post-processing

def run_sweep(device, corner, run_folder):
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text("\n".join(osdi_lines() + ["set num_threads=1"]) + "\n")
    (run_folder / "sweep.cir").write_text(netlist(device, corner))
    output = run_folder / "sweep.txt"
    if output.exists():
        output.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "sweep.cir"], cwd=run_folder, env=environment,
        capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (run_folder / "sweep.log").write_text(log)
    if result.returncode != 0 or not output.is_file() or re.search(r"^\s*error|too many args", log, re.I | re.M):
        raise RuntimeError(f"ngspice sweep failed for {device} {corner}, see {run_folder / 'sweep.log'}")
    return read_sweep(output)


def read_sweep(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    points = int(round(VGS_STOP / VGS_STEP)) + 1
    if data.shape != (points, len(header)):
        raise RuntimeError(f"sweep table {path} has shape {data.shape}, expected ({points}, {len(header)})")
    return dict(zip(header, data.T))


def fit_derivatives(y, step):
    """First and second derivative of y along its last axis from a sliding
    polynomial fit, with the window kept inside the data at both ends."""
    count = y.shape[-1]
    half = FIT_POINTS // 2
    first = np.empty_like(y)
    second = np.empty_like(y)
    offsets = np.arange(FIT_POINTS)
    for index in range(count):
        start = min(max(index - half, 0), count - FIT_POINTS)
        x = (start + offsets - index) * step
        vandermonde = np.vander(x, FIT_ORDER + 1, increasing=True)
        coefficients = y[..., start:start + FIT_POINTS] @ np.linalg.pinv(vandermonde).T
        first[..., index] = coefficients[..., 1]
        second[..., index] = 2 * coefficients[..., 2]
    return first, second


def build_table(device, corner, columns):
    vgs = np.abs(columns["v-sweep"])
    shape = (len(LENGTHS_UM), len(VDS), len(VSB), len(FINGER_WIDTHS_UM), vgs.size)
    fields = {op: np.empty(shape) for op in OP_NAMES}
    for i in range(len(LENGTHS_UM)):
        for j in range(len(VDS)):
            for k in range(len(VSB)):
                for m in range(len(FINGER_WIDTHS_UM)):
                    name = instance_name(i, j, k, m)
                    for op in OP_NAMES:
                        fields[op][i, j, k, m] = columns[f"@n.{name}.n{device}[{op}]"]

    # per um of total width
    width = (np.array(FINGER_WIDTHS_UM) * FINGERS)[:, None]
    gm = fields["gm"] / width
    gm1, gm2 = fit_derivatives(gm, VGS_STEP)
    library, temperature = CORNERS[corner]
    return {
        "device": device,
        "corner": corner,
        "library": library,
        "temperature": temperature,
        "fingers": FINGERS,
        "l": np.array(LENGTHS_UM),
        "vds": np.array(VDS),
        "vsb": np.array(VSB),
        "finger": np.array(FINGER_WIDTHS_UM),
        "vgs": vgs,
        "id": fields["ids"] / width,
        "gm": gm,
        "gds": fields["gds"] / width,
        "gmb": fields["gmb"] / width,
        "vth": fields["vth"],
        "vdsat": fields["vdss"],
        # intrinsic cgg plus both overlaps, matching the AC gate current
        "cgg": (fields["cgg"] + fields["cgsol"] + fields["cgdol"]) / width,
        "gm1": gm1,
        "gm2": gm2,
    }


def generate_one(device, corner, out):
    columns = run_sweep(device, corner, Path(out) / "run" / f"{device}_{corner}")
    table = build_table(device, corner, columns)
    target = table_path(out, device, corner)
    partial = target.with_suffix(".part.npz")
    np.savez_compressed(partial, **table)
    partial.replace(target)
    return target


def generate(out, devices=DEVICES, corners=tuple(CORNERS)):
    check_names(devices, corners)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for corner in corners for device in devices]
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = [pool.submit(generate_one, device, corner, out) for device, corner in jobs]
        return [future.result() for future in futures]


# Lookup

# Curves read from every table entry against Vgs
CURVES = ("log_id", "gm_id", "gm1_gm", "gm2_gm", "gds_id", "gmb_gm", "vth", "vdsat", "cgg_per_um")


class Table:
    def __init__(self, data):
        self.device = str(data["device"])
        self.corner = str(data["corner"])
        self.temperature = float(data["temperature"])
        self.l = data["l"]
        self.vds = data["vds"]
        self.vsb = data["vsb"]
        self.finger = data["finger"]
        self.vgs = data["vgs"]
        self.fields = {name: data[name] for name in
                       ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "gm1", "gm2")}
        self._axes = {name: [float(value) for value in axis] for name, axis in
                      (("l", self.l), ("vds", self.vds), ("vsb", self.vsb), ("finger", self.finger))}
        self._log_axes = {name: [float(value) for value in np.log(self._axes[name])] for name in ("l", "finger")}
        self._vgs = [float(value) for value in self.vgs]
        self._curves = {}

    def _bracket(self, axis, value, name, log=False):
        low, high = axis[0], axis[-1]
        tolerance = 1e-9 * max(abs(high), 1.0)
        if not low - tolerance <= value <= high + tolerance:
            raise ValueError(f"{name}={value} outside table range {low}..{high}")
        if axis.size == 1:
            return [(0, 1.0)]
        points = self._axes[name]
        index = min(max(bisect.bisect_left(points, value) - 1, 0), len(points) - 2)
        if log:
            logs = self._log_axes[name]
            a, b, x = logs[index], logs[index + 1], float(np.log(value))
        else:
            a, b, x = points[index], points[index + 1], value
        fraction = min(max((x - a) / (b - a), 0.0), 1.0)
        return [(index, 1.0 - fraction), (index + 1, fraction)]

    def _curve(self, i, j, k, m):
        """The curves of one table entry against Vgs, rows in CURVES order, with their slopes."""
        key = (i, j, k, m)
        if key not in self._curves:
            values = {name: array[i, j, k, m] for name, array in self.fields.items()}
            # current interpolated in log, since it scales roughly as W/L
            curve = {
                "log_id": np.log(values["id"]),
                "gm_id": values["gm"] / values["id"],
                "gm1_gm": values["gm1"] / values["gm"],
                "gm2_gm": values["gm2"] / values["gm"],
                "gds_id": values["gds"] / values["id"],
                "gmb_gm": values["gmb"] / values["gm"],
                "vth": values["vth"],
                "vdsat": values["vdsat"],
                "cgg_per_um": values["cgg"],
            }
            rows = np.array([curve[name] for name in CURVES])
            slopes = np.diff(rows, axis=1) / np.diff(self.vgs)
            self._curves[key] = (rows, slopes)
        return self._curves[key]

    def _curve_point(self, i, j, k, m, gm_id, vgs):
        rows, slopes = self._curve(i, j, k, m)
        if gm_id is not None:
            ratio = rows[CURVES.index("gm_id")]
            peak = int(np.argmax(ratio))
            falling = np.minimum.accumulate(ratio[peak:])
            if not falling[-1] <= gm_id <= falling[0]:
                raise ValueError(
                    f"gm/ID={gm_id} not reached at L={self.l[i]} Vds={self.vds[j]} Vsb={self.vsb[k]} "
                    f"finger={self.finger[m]} "
                    f"(range {falling[-1]:.3g}..{falling[0]:.3g} /V)")
            vgs = float(np.interp(gm_id, falling[::-1], self.vgs[peak:][::-1]))
        elif not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ValueError(f"vgs={vgs} outside table range {self.vgs[0]}..{self.vgs[-1]}")
        # linear in Vgs between the two samples around it, as numpy.interp
        index = bisect.bisect_right(self._vgs, vgs) - 1
        if index >= len(self._vgs) - 1:
            return rows[:, -1], vgs
        return slopes[:, index] * (vgs - self._vgs[index]) + rows[:, index], vgs

    def at(self, l, vds, vsb=0.0, gm_id=None, vgs=None, finger=5.0):
        """Per-um values at one bias, for a device of the given finger width in um."""
        if (gm_id is None) == (vgs is None):
            raise ValueError("give exactly one of gm_id and vgs")
        total = np.zeros(len(CURVES))
        bias = 0.0
        for i, wi in self._bracket(self.l, l, "l", log=True):
            for j, wj in self._bracket(self.vds, vds, "vds"):
                for k, wk in self._bracket(self.vsb, vsb, "vsb"):
                    for m, wm in self._bracket(self.finger, finger, "finger", log=True):
                        weight = wi * wj * wk * wm
                        if weight == 0:
                            continue
                        values, point_vgs = self._curve_point(i, j, k, m, gm_id, vgs)
                        total += weight * values
                        bias += weight * point_vgs
        result = {name: float(value) for name, value in zip(CURVES, total)}
        result["vgs"] = bias
        result["id_per_um"] = float(np.exp(result.pop("log_id")))
        return result


def load(device, corner, folder="build/gmid"):
    check_names([device], [corner])
    path = table_path(folder, device, corner)
    if not path.is_file():
        raise FileNotFoundError(f"no gm/ID table {path}, build it with python -m trimlna.gmid")
    with np.load(path) as data:
        return Table(dict(data))


def width_for(device, corner, l, vds, gm_id, current, folder="build/gmid", vsb=0.0, finger=5.0):
    point = load(device, corner, folder).at(l, vds, vsb=vsb, gm_id=gm_id, finger=finger)
    return current / point["id_per_um"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        check_names(arguments.devices, arguments.corners)
    except ValueError as error:
        parser.error(str(error))
    for path in generate(arguments.out, arguments.devices, arguments.corners):
        print(path)


if __name__ == "__main__":
    sys.exit(main())
