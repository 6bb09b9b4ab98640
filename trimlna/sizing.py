"""Budget lines of the TheTrimLNA core from the sg13_lv gm/ID tables."""

import argparse
import math
import sys

from scipy.optimize import brentq

from trimlna import gmid

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Core as netlisted, with the tt operating point of the transistor netlist
# (currents, x, vbc). Lengths and widths in um, currents in A, rppd
# resistors and MIM capacitors as (w, l) in um.
DESIGN = {
    "m1": {"w": 280.0, "l": 0.13, "fingers": 28, "current": 9.05e-3, "gm_id": 9.0},
    "m2": {"w": 280.0, "l": 0.13, "fingers": 28},
    "m3": {"w": 10.0, "l": 0.13, "fingers": 2, "current": 1.9e-3},
    "m4": {"w": 60.0, "l": 0.5, "fingers": 6, "current": 1.17e-3, "code": 16},
    "dac_diode": {"w": 3.0, "l": 0.5},
    "vbc_diode": {"w": 2.8, "l": 0.13},
    "gm_unit": {"w": 4.0, "l": 1.0, "wide": 4},
    "mirror": {"w": 8.0, "l": 1.0},
    "m3_replica": {"w": 0.5, "l": 0.13},
    "m4_replica": {"w": 3.0, "l": 0.5},
    "x": 0.32,
    "vbc": 0.974,
    "rl1": (40.0, 5.5),
    "rl2": (40.0, 1.65),
    "rsink": (4.0, 5.1),
    "rb": (2.0, 3.6),
    "r_ref": (1.0, 8.0),
    "r_vbc": (0.5, 30.0),
    "replica_load3": (1.0, 8.6),
    "replica_load4": (1.0, 14.4),
    "replica_sink": (1.0, 25.0),
    "rg": 97e3,
    "cfb": (77.0, 77.0),
    "cg3": (36.0, 36.0),
    "cg4": (36.0, 36.0),
    "wire": {"in": 20e-15, "out": 20e-15, "fb": 15e-15, "tap": 10e-15},
    "load": 150e-15,
    "source": 50.0,
    "r0": 0.6,
    "replica_scale": 20,
    "codes": 32,
    "dac_base_units": 62,
    # PMOS mirrors against the 8u/1u reference diode
    "dac_unit": (0.5 / 7.0) / 8.0,
    "bias_branches": 2 + 10.0 / 8.0 + 4.0 / 8.0,
}

CORNERS = {
    "tt": {"vdd": 1.2, "temp": 27.0, "rppd": 260.0, "rhigh": 1360.0, "mim": 1.0},
    "ss_hot": {"vdd": 1.08, "temp": 85.0, "rppd": 286.0, "rhigh": 1700.0, "mim": 1.1},
    "ss_cold": {"vdd": 1.08, "temp": -20.0, "rppd": 286.0, "rhigh": 1700.0, "mim": 1.1},
    "ff_cold": {"vdd": 1.32, "temp": -20.0, "rppd": 234.0, "rhigh": 1020.0, "mim": 0.9},
}

GAMMA = 1.0
AVT = 3.9e-3
SIGMAS = 3.2
COMPARATOR_OFFSET = 1e-3
REST_SHARE = 0.10
HEADROOM = 0.05
BAND_LOW = 0.4e9
BAND_HIGH = 3e9
T0 = 290.0

# Kit values: rppd width offset and end resistance (ohm um at each end),
# cap_cmim area and edge capacitance, sg13_lv_nmos junction rules and
# JUNCAP zero-bias capacitance, built-in voltage and grading
RPPD_DW = 0.006
RPPD_END = 35.0
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18
JUNCTION_Z1 = 0.34
JUNCTION_Z2 = 0.38
JUNCTIONS = (
    (0.97636e-15, 0.70829, 0.31309),
    (2.5279e-17, 0.79368, 0.27362),
    (3e-17, 2.0, 0.5424),
)


class TableMissing(Exception):
    pass


# Passives

def rppd(geometry, sheet):
    width, length = geometry
    return sheet * length / (width + RPPD_DW) + 2 * RPPD_END / width


def mim(geometry, factor):
    width, length = geometry
    return factor * MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def series(a, b):
    return a * b / (a + b)


def junction(device, terminal, reverse):
    finger = device["w"] / device["fingers"]
    fingers = device["fingers"]
    z1, z2 = JUNCTION_Z1, JUNCTION_Z2
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
    elif terminal == "drain":
        area = finger * z2 / 2 * fingers
        perimeter = (finger + z2) * fingers
    else:
        inner = max(fingers - 2, 0) / 2
        area = finger * (2 * z1 + inner * z2)
        perimeter = 2 * (finger * (2 + inner) + 2 * z1 + inner * z2)
    sizes = (area, perimeter, device["w"])
    return sum(size * zero_bias / (1 + reverse / built_in) ** grading
               for size, (zero_bias, built_in, grading) in zip(sizes, JUNCTIONS))


def sigma_vth(*devices):
    return AVT * math.sqrt(sum(1 / (device["w"] * device["l"]) for device in devices))


def code_factor(code):
    return 0.8 + 0.4 * code / (DESIGN["codes"] - 1)


def lsb_fraction(code):
    return 0.4 / (DESIGN["codes"] - 1) / code_factor(code)


# Table lookups

def load_tables(folder):
    tables = {}
    for corner in CORNERS:
        for device in (NMOS, PMOS):
            try:
                tables[device, corner] = gmid.load(device, corner, folder)
            except FileNotFoundError as error:
                raise TableMissing(str(error)) from None
    return tables


def point(table, l, vds, vsb, vgs):
    """Table point at vgs, with vds held inside the table.

    Above the table's last Vsb the threshold is extended linearly, because
    x and the vbc diode's source sit a little above it."""
    vds = min(max(vds, table.vds[0]), table.vds[-1])
    vsb = max(vsb, 0.0)
    top = float(table.vsb[-1])
    if vsb <= top:
        return table.at(l, vds, vsb=vsb, vgs=vgs)
    slope = (table.at(l, vds, top, vgs=vgs)["vth"] - table.at(l, vds, 0.0, vgs=vgs)["vth"]) / top
    shift = slope * (vsb - top)
    result = table.at(l, vds, top, vgs=max(vgs - shift, 0.0))
    result["vth"] += shift
    result["vgs"] = vgs
    return result


def vgs_for(table, l, density, vds=None, vsb=0.0):
    """Vgs at which the table carries density (A/um), a diode when vds is None."""
    def error(vgs):
        drain = vgs if vds is None else vds
        return math.log(point(table, l, drain, vsb, vgs)["id_per_um"] / density)
    return brentq(error, 0.1, 1.3, xtol=1e-6)


def device_point(table, l, width, vds, vsb, vgs):
    p = point(table, l, vds, vsb, vgs)
    p["id"] = p["id_per_um"] * width
    p["gm"] = p["gm_id"] * p["id"]
    p["gm1"] = p["gm1_gm"] * p["gm"]
    p["gm2"] = p["gm2_gm"] * p["gm"]
    p["gmb"] = p["gmb_gm"] * p["gm"]
    p["gds"] = p["gds_id"] * p["id"]
    return p


def overlap_per_um(table):
    """Gate-drain overlap, taken as half of cgg at the shortest L with the channel off."""
    return table.at(table.l[0], table.vds[1], 0.0, vgs=0.0)["cgg_per_um"] / 2


# Sizing at tt

def size_at_tt(tables, folder):
    """Widths of M1, M3 and M4 from their tt currents and gm/ID.

    The tables hold 5 um fingers. M1 and M4 have 10 um fingers, which in the
    kit's models carry 14 to 18 % more current per um at equal bias, so their
    table widths come out wider than drawn. Currents use the table widths,
    while capacitance and mismatch use the drawn widths."""
    n = tables[NMOS, "tt"]
    vdd = CORNERS["tt"]["vdd"]
    m1, m3, m4 = DESIGN["m1"], DESIGN["m3"], DESIGN["m4"]

    w1 = gmid.width_for(NMOS, "tt", m1["l"], DESIGN["x"], m1["gm_id"], m1["current"], folder)
    vgs1 = n.at(m1["l"], DESIGN["x"], 0.0, gm_id=m1["gm_id"])["vgs"]

    # M3's gate is at vdd, and fb follows from the sink current
    fb = (m3["current"] - m4["current"]) * rppd(DESIGN["rsink"], CORNERS["tt"]["rppd"])
    vds3 = min(vdd - fb, float(n.vds[-1]))
    gm_id3 = point(n, m3["l"], vds3, fb, vdd - fb)["gm_id"]
    w3 = gmid.width_for(NMOS, "tt", m3["l"], vds3, gm_id3, m3["current"], folder, vsb=fb)

    # M4 mirrors the DAC diode 20:1, so its gm/ID is set by the diode's density
    diode = DESIGN["dac_diode"]
    dac_density = m4["current"] / (DESIGN["replica_scale"] * diode["w"])
    vb4 = vgs_for(n, diode["l"], dac_density)
    gm_id4 = point(n, m4["l"], fb, 0.0, vb4)["gm_id"]
    w4 = gmid.width_for(NMOS, "tt", m4["l"], fb, gm_id4, m4["current"], folder)

    # reference current that gives M4's current through the DAC and the mirrors
    reference = m4["current"] / DESIGN["replica_scale"] / (
        (DESIGN["dac_base_units"] + m4["code"]) * DESIGN["dac_unit"])
    return {
        "widths": {"m1": w1, "m3": w3, "m4": w4},
        "gm_id": {"m1": m1["gm_id"], "m3": gm_id3, "m4": gm_id4},
        "vb1_density": point(n, m1["l"], vgs1, 0.0, vgs1)["id_per_um"],
        "dac_density": dac_density / code_factor(m4["code"]),
        "reference": reference,
    }


# Bias at each corner

def loop_current(tables, corner):
    """Reference current of the constant-gm cell, solved on the tables."""
    n, p = tables[NMOS, corner], tables[PMOS, corner]
    unit, mirror = DESIGN["gm_unit"], DESIGN["mirror"]
    resistor = rppd(DESIGN["r_ref"], CORNERS[corner]["rppd"])
    vdd = CORNERS[corner]["vdd"]

    def loop(current):
        diode = vgs_for(n, unit["l"], current / unit["w"])
        source = current * resistor
        vbp = vdd - vgs_for(p, mirror["l"], current / mirror["w"])
        wide = vgs_for(n, unit["l"], current / (unit["w"] * unit["wide"]), vds=vbp - source, vsb=source)
        return diode - wide - source

    return brentq(loop, 5e-6, 200e-6, xtol=1e-9)


def cascode_bias(table, corner, branch):
    """vbc from the vbc diode and its rppd.

    The branch current is taken to follow the reference, so the drop across
    the PMOS source, and with it any pull of vdd on vbc, is left out."""
    diode = DESIGN["vbc_diode"]
    drop = branch * rppd(DESIGN["r_vbc"], CORNERS[corner]["rppd"])
    return vgs_for(table, diode["l"], branch / diode["w"], vsb=drop) + drop


def cascode_node(table, vbc, current, width, out, x):
    return vbc - vgs_for(table, DESIGN["m2"]["l"], current / width, vds=out - x, vsb=x)


def prepare(tables, folder):
    base = size_at_tt(tables, folder)
    base["loop"] = {name: loop_current(tables, name) for name in CORNERS}

    # vbc branch current and M2 offset that put the tables on the tt netlist values
    n = tables[NMOS, "tt"]
    highest = 0.9 * DESIGN["vbc"] / rppd(DESIGN["r_vbc"], CORNERS["tt"]["rppd"])
    base["vbc_branch"] = brentq(lambda branch: cascode_bias(n, "tt", branch) - DESIGN["vbc"],
                                0.1e-6, highest, xtol=1e-10)
    current = DESIGN["m1"]["current"]
    out = CORNERS["tt"]["vdd"] - current * (
        rppd(DESIGN["rl1"], CORNERS["tt"]["rppd"]) + rppd(DESIGN["rl2"], CORNERS["tt"]["rppd"]))
    x = cascode_node(n, DESIGN["vbc"], current, base["widths"]["m1"], out, DESIGN["x"])
    base["x_offset"] = DESIGN["x"] - x
    return base


class Corner:
    def __init__(self, tables, base, name):
        self.name = name
        self.base = base
        self.n = tables[NMOS, name]
        settings = CORNERS[name]
        self.vdd = settings["vdd"]
        self.temp = settings["temp"] + 273.15
        self.rl1 = rppd(DESIGN["rl1"], settings["rppd"])
        self.rl2 = rppd(DESIGN["rl2"], settings["rppd"])
        self.rl = self.rl1 + self.rl2
        self.k = self.rl1 / self.rl
        self.rsink = rppd(DESIGN["rsink"], settings["rppd"])
        self.rb = rppd(DESIGN["rb"], settings["rppd"])
        self.load3 = rppd(DESIGN["replica_load3"], settings["rppd"])
        self.load4 = rppd(DESIGN["replica_load4"], settings["rppd"])
        self.replica_sink = rppd(DESIGN["replica_sink"], settings["rppd"])
        self.rg = DESIGN["rg"] * settings["rhigh"] / CORNERS["tt"]["rhigh"]
        self.cfb = mim(DESIGN["cfb"], settings["mim"])
        self.cg3 = mim(DESIGN["cg3"], settings["mim"])
        self.cg4 = mim(DESIGN["cg4"], settings["mim"])
        self.scale = base["loop"][name] / base["loop"]["tt"]
        self.reference = base["reference"] * self.scale
        self.points = {}
        self.input_stage()

    def input_stage(self):
        m1 = DESIGN["m1"]
        w1 = self.base["widths"]["m1"]
        self.vbc = cascode_bias(self.n, self.name, self.base["vbc_branch"] * self.scale)
        self.vb1 = vgs_for(self.n, m1["l"], self.base["vb1_density"] * self.scale)

        x = DESIGN["x"]
        for _ in range(40):
            current = device_point(self.n, m1["l"], w1, x, 0.0, self.vb1)["id"]
            out = self.vdd - current * self.rl
            x = cascode_node(self.n, self.vbc, current, w1, out, x) + self.base["x_offset"]
        self.x = x
        self.out = out
        self.m1 = device_point(self.n, m1["l"], w1, x, 0.0, self.vb1)
        m2 = DESIGN["m2"]
        vgs2 = vgs_for(self.n, m2["l"], self.m1["id"] / w1, vds=out - x, vsb=x)
        self.m2 = device_point(self.n, m2["l"], w1, out - x, x, vgs2)
        self.gain = self.m1["gm"] * self.rl

    def feedback(self, code, enabled=True):
        """M3 and M4 at one code, with fb from KCL at fb.

        Below the table's 0.2 V Vds M4 keeps its 0.2 V current, so where fb
        falls that low M4's triode loss is not shown."""
        key = (code, enabled)
        if key in self.points:
            return self.points[key]
        m3, m4, diode = DESIGN["m3"], DESIGN["m4"], DESIGN["dac_diode"]
        w3, w4 = self.base["widths"]["m3"], self.base["widths"]["m4"]
        density = self.base["dac_density"] * self.scale * code_factor(code)
        vb4 = vgs_for(self.n, diode["l"], density)

        def follower(fb):
            return device_point(self.n, m3["l"], w3, self.vdd - fb, fb, self.vdd - fb)

        def pull(fb):
            return device_point(self.n, m4["l"], w4, fb, 0.0, vb4)

        def balance(fb):
            pulled = pull(fb)["id"] if enabled else 0.0
            return follower(fb)["id"] - pulled - fb / self.rsink

        fb = brentq(balance, 0.02, self.vdd - 0.3, xtol=1e-7)
        if enabled:
            positive = pull(fb)
        else:
            positive = {name: 0.0 for name in ("id", "gm", "gm1", "gm2", "gds", "gm_id", "vdsat", "cgg_per_um")}
        result = {
            "code": code,
            "enabled": enabled,
            "fb": fb,
            "m3": follower(fb),
            "m4": positive,
            "dac": density * diode["w"] if enabled else 0.0,
        }
        result["ratio"] = positive["id"] / result["m3"]["id"]
        self.points[key] = result
        return result

    def trimmed(self):
        """Code that an ideal search reaches, nearest r0."""
        return min((self.feedback(code) for code in range(DESIGN["codes"])),
                   key=lambda state: abs(state["ratio"] - DESIGN["r0"]))


# Budget formulas

def output_capacitance(corner, state):
    overlap = overlap_per_um(corner.n)
    m2, m3, m4 = DESIGN["m2"], DESIGN["m3"], DESIGN["m4"]
    gate3 = state["m3"]["cgg_per_um"] * m3["w"]
    source3 = gate3 - overlap * m3["w"]
    parts = {
        "M2 junction": junction(m2, "drain", corner.out),
        "M2 Cgd": overlap * m2["w"],
        "M3 gate": series(corner.cg3, gate3 + source3 / corner.gain),
    }

    # tap capacitance reaches the pole through RL1 only, so it counts k times
    tap = DESIGN["wire"]["tap"]
    if state["enabled"]:
        gate4 = state["m4"]["cgg_per_um"] * m4["w"]
        tap += series(corner.cg4, gate4 + overlap * m4["w"] / (corner.k * corner.gain))
    parts["tap, times k"] = corner.k * tap
    parts["wire"] = DESIGN["wire"]["out"]
    return parts


def input_capacitance(corner, state):
    overlap = overlap_per_um(corner.n)
    m1, m3, m4 = DESIGN["m1"], DESIGN["m3"], DESIGN["m4"]
    cgs3 = (state["m3"]["cgg_per_um"] - overlap) * m3["w"]
    return {
        "M1 Cgg, Cgd over x": (corner.m1["cgg_per_um"] + overlap) * m1["w"],
        "M4 Cgd (1 + kA)": overlap * m4["w"] * (1 + corner.k * corner.gain) if state["enabled"] else 0.0,
        "M3 Cgs (1 + A)": cgs3 * (1 + corner.gain),
        "fb junctions": junction(m4, "drain", state["fb"]) + junction(m3, "source", state["fb"]),
        "wiring": DESIGN["wire"]["in"] + DESIGN["wire"]["fb"],
    }


def input_conductance(corner, state):
    m3, m4 = state["m3"], state["m4"]
    return (1 / corner.rb + 1 / corner.rsink + m3["gm"] * (1 + corner.gain) + m3["gmb"]
            + m3["gds"] + m4["gds"] - m4["gm"] * corner.k * corner.gain)


def noise_shares(corner, state, full):
    rs = DESIGN["source"]
    m3, m4 = state["m3"], state["m4"]
    gm1 = corner.m1["gm"]
    loop = m3["gm"]
    if full:
        loop += m3["gmb"] + 1 / corner.rb + 1 / corner.rsink
    factor = (1 + loop * rs) ** 2
    return {
        "M1": GAMMA * factor / (gm1 * rs),
        "RL": factor / (corner.gain * gm1 * rs),
        "M3": GAMMA * m3["gm"] * rs,
        "M4": GAMMA * m4["gm"] * rs,
        "Rsink": rs / corner.rsink,
        "Rb": rs / corner.rb,
        "rest (allocated)": REST_SHARE,
    }


def noise_figure(corner, shares):
    return 10 * math.log10(1 + sum(shares.values()) * corner.temp / T0)


def distortion(corner, state):
    """Power series of the output against the source EMF.

    Cfb, Cg3 and Cg4 are taken as shorts, so fb is the input node and M3's
    gate is the output. Terms are the third-order coefficient over the
    first, in 1/V^2."""
    rs = DESIGN["source"]
    m1, m3, m4 = corner.m1, state["m3"], state["m4"]
    rl, k, gain = corner.rl, corner.k, corner.gain
    e2 = -rl * m1["gm1"] / 2
    e3 = -rl * m1["gm2"] / 6
    net = m4["gm"] * k - m3["gm"]

    c2 = {
        "M3": -m3["gm1"] * (1 + gain) ** 2 / 2,
        "M4": m4["gm1"] * (k * gain) ** 2 / 2,
        "M1": net * e2,
    }
    c3 = {
        "M1": net * e3,
        "M3": m3["gm2"] * (1 + gain) ** 3 / 6,
        "M4": -m4["gm2"] * (k * gain) ** 3 / 6,
        "mixed": (m3["gm1"] * (1 + gain) - m4["gm1"] * k ** 2 * gain) * e2,
    }
    a1 = 1 + rs * input_conductance(corner, state)
    a2 = rs * sum(c2.values())

    terms = {
        "second order, squared": 2 * a2 ** 2 / a1 ** 4,
        "second order with M1 gm'": -(m1["gm1"] / m1["gm"]) * a2 / a1 ** 3,
        "M1 gm' mixed in M3, M4": -rs * c3["mixed"] / a1 ** 3,
        "M1 gm''": m1["gm2"] / (6 * m1["gm"]) / a1 ** 2 - rs * c3["M1"] / a1 ** 3,
        "M3 gm''": -rs * c3["M3"] / a1 ** 3,
        "M4 gm''": -rs * c3["M4"] / a1 ** 3,
    }
    total = sum(terms.values())
    amplitude_squared = 4 / 3 / abs(total)
    return {
        "c2": c2,
        "terms": terms,
        "total": total,
        "iip3": 10 * math.log10(amplitude_squared / (8 * rs) / 1e-3),
    }


def trim_terms(corner, state):
    r0 = DESIGN["r0"]
    m3, m4 = state["m3"], state["m4"]
    lsb = lsb_fraction(state["code"])
    follower = m3["gm"] + m3["gmb"]
    share = follower * corner.rsink / (1 + follower * corner.rsink)

    # The search balances I4b = r0 (I4a + Isink) in the replicas, so the
    # core ratio moves by -(e4b - r0 e4a) + (1 - r0) e_sink.
    replica = sigma_vth(DESIGN["m4_replica"])
    core = sigma_vth(DESIGN["m4"])
    m4_sigma = m4["gm_id"] * math.sqrt(replica ** 2 * (1 + r0 ** 2) + ((1 - r0) * core) ** 2)
    fb_shift = m3["gm"] * corner.rsink / (1 + follower * corner.rsink)
    m3_sigma = (1 - r0) * fb_shift * sigma_vth(DESIGN["m3"], DESIGN["m3_replica"]) / state["fb"]

    replica_lsb = m4["id"] / DESIGN["replica_scale"] * lsb
    step = replica_lsb * (corner.load4 - share * corner.load3)
    sink_error = DESIGN["replica_scale"] * corner.rsink / corner.replica_sink - 1
    systematic = (1 - r0) * share * sink_error + corner.load3 / corner.load4 / r0 - 1

    terms = {
        "quantisation, half an LSB": 0.5 * (1 - r0) * lsb,
        "M4 against its replicas": SIGMAS * m4_sigma,
        "M3 against its replica": SIGMAS * m3_sigma,
        "comparator offset": SIGMAS * COMPARATOR_OFFSET / step * (1 - r0) * lsb,
        "replica resistor ratios": systematic,
    }
    untrimmed = SIGMAS * m4["gm_id"] * sigma_vth(DESIGN["m4"], DESIGN["dac_diode"])
    return {
        "terms": terms,
        "total": sum(abs(value) for value in terms.values()),
        "step": step,
        "lsb": lsb,
        "untrimmed": untrimmed,
        "reach": (code_factor(0) / code_factor(state["code"]) - 1,
                  code_factor(DESIGN["codes"] - 1) / code_factor(state["code"]) - 1),
    }


# Report

class Report:
    def __init__(self, corners):
        self.corners = corners
        self.misses = []

    def section(self, title):
        print(f"\n{title}")

    def line(self, label, values, fmt="{:.2f}", limit="", check=None, only=None):
        cells = []
        for name in self.corners:
            value = values.get(name)
            if value is None:
                cells.append("-")
                continue
            text = fmt.format(value)
            if check is not None and (only is None or name in only) and not check(value):
                text += "*"
                self.misses.append(f"{label.strip()} at {name}")
            cells.append(text)
        print(f"  {label:<44}{limit:>8}" + "".join(f"{cell:>11}" for cell in cells))


def print_widths(base):
    print("Widths at tt from current and gm/ID (table widths, 5 um fingers)")
    for device in ("m1", "m3", "m4"):
        derived = base["widths"][device]
        drawn = DESIGN[device]["w"]
        print(f"  {device.upper()} W {derived:7.1f} um   netlist {drawn:6.1f} um   ({derived / drawn - 1:+.1%})"
              f"   gm/ID {base['gm_id'][device]:.2f} /V at {DESIGN[device]['current'] * 1e3:.2f} mA")


def report(base, corners):
    names = list(corners)
    out = Report(names)
    trimmed = {name: corner.trimmed() for name, corner in corners.items()}
    top = {name: corner.feedback(DESIGN["codes"] - 1) for name, corner in corners.items()}
    bottom = {name: corner.feedback(0) for name, corner in corners.items()}
    disabled = {name: corner.feedback(trimmed[name]["code"], enabled=False) for name, corner in corners.items()}

    def each(function, states=trimmed):
        return {name: function(corners[name], states[name]) for name in names}

    print_widths(base)
    print(f"\n{'':<46}{'limit':>8}" + "".join(f"{name:>11}" for name in names))

    out.section("Operating point, code nearest r0")
    out.line("bias reference (uA)", {n: c.reference * 1e6 for n, c in corners.items()}, "{:.1f}")
    out.line("I_D1 (mA)", {n: c.m1["id"] * 1e3 for n, c in corners.items()})
    out.line("M1 Vgs (V)", {n: c.m1["vgs"] for n, c in corners.items()}, "{:.3f}")
    out.line("M1 gm/ID (/V)", {n: c.m1["gm_id"] for n, c in corners.items()})
    out.line("vbc (V)", {n: c.vbc for n, c in corners.items()}, "{:.3f}")
    out.line("x (V)", {n: c.x for n, c in corners.items()}, "{:.3f}")
    out.line("out (V)", {n: c.out for n, c in corners.items()}, "{:.3f}")
    out.line("code", each(lambda c, s: s["code"]), "{:d}")
    out.line("I_D3, I_D4 (mA)", each(lambda c, s: f"{s['m3']['id'] * 1e3:.2f}/{s['m4']['id'] * 1e3:.2f}"), "{}")
    out.line("I_D4/I_D3", each(lambda c, s: s["ratio"]), "{:.3f}")
    out.line("I_D4/I_D3 at codes 0 and 31", {n: f"{bottom[n]['ratio']:.2f}/{top[n]['ratio']:.2f}" for n in names},
             "{}")
    out.line("fb (V)", each(lambda c, s: s["fb"]), "{:.3f}")
    out.line("M3 gm/ID, gm'/gm (/V)", each(lambda c, s: f"{s['m3']['gm_id']:.2f}/{s['m3']['gm1_gm']:.2f}"), "{}")
    out.line("M4 gm/ID, gm'/gm (/V)", each(lambda c, s: f"{s['m4']['gm_id']:.2f}/{s['m4']['gm1_gm']:.2f}"), "{}")

    out.section("Power")
    bias = {n: DESIGN["bias_branches"] * c.reference + trimmed[n]["dac"] for n, c in corners.items()}
    out.line("bias and DAC (mA)", {n: v * 1e3 for n, v in bias.items()})
    power = each(lambda c, s: c.vdd * (c.m1["id"] + s["m3"]["id"] + bias[c.name]) * 1e3)
    out.line("supply power (mW)", power, limit="<= 15", check=lambda v: v <= 15, only=("tt",))

    out.section("Gain")
    out.line("RL (ohm), k", {n: f"{c.rl:.1f}/{c.k:.2f}" for n, c in corners.items()}, "{}")
    out.line("RL drop (V)", {n: c.m1["id"] * c.rl for n, c in corners.items()}, "{:.3f}")
    out.line("gm1 (mS)", {n: c.m1["gm"] * 1e3 for n, c in corners.items()}, "{:.1f}")
    out.line("A = gm1 RL", {n: c.gain for n, c in corners.items()})
    loads = each(output_capacitance)
    for part in loads["tt"]:
        out.line(f"  at out: {part} (fF)", {n: parts[part] * 1e15 for n, parts in loads.items()}, "{:.0f}")
    own = {n: sum(parts.values()) for n, parts in loads.items()}
    out.line("core's own capacitance (fF)", {n: v * 1e15 for n, v in own.items()}, "{:.0f}")
    pole = {n: 1 / (2 * math.pi * corners[n].rl * (DESIGN["load"] + own[n])) for n in names}
    out.line("output pole with 150 fF (GHz)", {n: v / 1e9 for n, v in pole.items()}, "{:.1f}")
    out.line("gain at 3 GHz (dB)",
             {n: 20 * math.log10(corners[n].gain) - 10 * math.log10(1 + (BAND_HIGH / pole[n]) ** 2) for n in names},
             "{:.1f}", ">= 10", lambda v: v >= 10)

    out.section("Headroom")
    out.line("M1 Vds - Vdsat (mV)", {n: (c.x - c.m1["vdsat"]) * 1e3 for n, c in corners.items()},
             "{:.0f}", ">= 50", lambda v: v >= HEADROOM * 1e3)
    out.line("M2 Vds - Vdsat (mV)", {n: (c.out - c.x - c.m2["vdsat"]) * 1e3 for n, c in corners.items()},
             "{:.0f}", ">= 50", lambda v: v >= HEADROOM * 1e3)
    out.line("code 31: fb (V)", each(lambda c, s: s["fb"], top), "{:.3f}")
    out.line("code 31: M3 Vth with body effect (V)", each(lambda c, s: s["m3"]["vth"], top), "{:.3f}")
    out.line("code 31: M4 Vdsat (V)", each(lambda c, s: s["m4"]["vdsat"], top), "{:.3f}")
    out.line("code 31: fb - M4 Vdsat (mV)", each(lambda c, s: (s["fb"] - s["m4"]["vdsat"]) * 1e3, top),
             "{:.0f}", ">= 50", lambda v: v >= HEADROOM * 1e3)

    out.section("Cancellation, code nearest r0")
    out.line("gm3' (1 + A)^2 (mS/V)", each(lambda c, s: s["m3"]["gm1"] * (1 + c.gain) ** 2 * 1e3), "{:.0f}")
    out.line("gm4' k^2 A^2 (mS/V)", each(lambda c, s: s["m4"]["gm1"] * (c.k * c.gain) ** 2 * 1e3), "{:.0f}")
    out.line("cancellation fraction",
             each(lambda c, s: s["m4"]["gm1"] * (c.k * c.gain) ** 2 / (s["m3"]["gm1"] * (1 + c.gain) ** 2)))
    on = each(distortion)
    off = each(distortion, disabled)
    for part in on["tt"]["c2"]:
        out.line(f"  second-order current, {part} (mA/V^2)", {n: d["c2"][part] * 1e3 for n, d in on.items()},
                 "{:+.1f}")
    out.line("residual second-order current (mA/V^2)", {n: sum(d["c2"].values()) * 1e3 for n, d in on.items()},
             "{:+.1f}")
    for part in on["tt"]["terms"]:
        out.line(f"  cubic term: {part} (1/V^2)", {n: d["terms"][part] for n, d in on.items()}, "{:+.2f}")
    out.line("cubic sum (1/V^2)", {n: d["total"] for n, d in on.items()}, "{:+.2f}")
    out.line("cubic sum, I_D4 disabled (1/V^2)", {n: d["total"] for n, d in off.items()}, "{:+.2f}")
    out.line("IIP3, memoryless estimate (dBm)", {n: d["iip3"] for n, d in on.items()},
             "{:.1f}", ">= -6", lambda v: v >= -6)
    out.line("IIP3, I_D4 disabled (dBm)", {n: d["iip3"] for n, d in off.items()}, "{:.1f}")
    out.line("improvement (dB)", {n: on[n]["iip3"] - off[n]["iip3"] for n in names},
             "{:.1f}", ">= 6", lambda v: v >= 6)
    best = {}
    for name, corner in corners.items():
        estimates = [(distortion(corner, corner.feedback(code))["iip3"], code) for code in range(DESIGN["codes"])]
        best[name] = max(estimates)
    out.line("estimate's best code, I_D4/I_D3 there",
             {n: f"{code:d}/{corners[n].feedback(code)['ratio']:.2f}" for n, (_, code) in best.items()}, "{}")

    out.section("Match, code nearest r0")
    out.line("gm3 (1 + A) - gm4 k A (mS)",
             each(lambda c, s: (s["m3"]["gm"] * (1 + c.gain) - s["m4"]["gm"] * c.k * c.gain) * 1e3), "{:.1f}", "20")
    conductance = each(input_conductance)
    out.line("  adding 1/Rb, 1/Rsink, gmb3, gds3, gds4 (mS)", {n: v * 1e3 for n, v in conductance.items()}, "{:.1f}")
    rs = DESIGN["source"]
    out.line("S11 from that conductance alone (dB)",
             {n: 20 * math.log10(abs((v * rs - 1) / (v * rs + 1))) for n, v in conductance.items()},
             "{:.1f}", "<= -8", lambda v: v <= -8)
    out.line("Cfb (pF)", {n: c.cfb * 1e12 for n, c in corners.items()})
    out.line("Cfb corner gm3/(2 pi Cfb) (MHz)", each(lambda c, s: s["m3"]["gm"] / (2 * math.pi * c.cfb) / 1e6),
             "{:.0f}")
    out.line("gm3/(w Cfb) at 0.4 GHz", each(lambda c, s: s["m3"]["gm"] / (2 * math.pi * BAND_LOW * c.cfb)),
             "{:.3f}", "<= 0.3", lambda v: v <= 0.3, only=("ff_cold",))
    inputs = each(input_capacitance)
    for part in inputs["tt"]:
        out.line(f"  at in: {part} (fF)", {n: parts[part] * 1e15 for n, parts in inputs.items()}, "{:.0f}")
    out.line("input capacitance (fF)", {n: sum(parts.values()) * 1e15 for n, parts in inputs.items()},
             "{:.0f}", "<= 600", lambda v: v <= 600)

    out.section("Stability, codes 0 and 31")
    short = {n: min(1 / c.rb + state["m3"]["gm"] + state["m3"]["gmb"] for state in (bottom[n], top[n]))
             for n, c in corners.items()}
    out.line("output shorted: 1/Rb + gm3 + gmb3 (mS)", {n: v * 1e3 for n, v in short.items()},
             "{:.1f}", "> 0", lambda v: v > 0)
    out.line("Rb (ohm)", {n: c.rb for n, c in corners.items()}, "{:.0f}")
    out.line("Cg3 and Rg3 corner (MHz)", {n: 1 / (2 * math.pi * c.rg * c.cg3) / 1e6 for n, c in corners.items()},
             "{:.2f}", "<= 1", lambda v: v <= 1)
    out.line("Cg4 and Rg4 corner (MHz)", {n: 1 / (2 * math.pi * c.rg * c.cg4) / 1e6 for n, c in corners.items()},
             "{:.2f}", "<= 1", lambda v: v <= 1)

    out.section(f"Noise, code nearest r0, gamma {GAMMA:g} for M1, M3 and M4")
    shares = {n: noise_shares(corners[n], trimmed[n], full=False) for n in names}
    for part in shares["tt"]:
        out.line(f"  share {part}", {n: s[part] for n, s in shares.items()}, "{:.3f}")
    out.line("F at 290 K", {n: 1 + sum(s.values()) for n, s in shares.items()})
    out.line("NF, excess times T/290 (dB)", {n: noise_figure(corners[n], s) for n, s in shares.items()},
             "{:.2f}", "<= 4.5", lambda v: v <= 4.5)
    full = {n: noise_shares(corners[n], trimmed[n], full=True) for n in names}
    out.line("  M1 share, gm3 + gmb3 + 1/Rb + 1/Rsink", {n: s["M1"] for n, s in full.items()}, "{:.3f}")
    out.line("  RL share, same", {n: s["RL"] for n, s in full.items()}, "{:.3f}")
    out.line("NF with that factor (dB)", {n: noise_figure(corners[n], s) for n, s in full.items()},
             "{:.2f}", "<= 4.5", lambda v: v <= 4.5)

    out.section(f"Trim, ratio error in %, mismatch at tt, {SIGMAS:g} sigma, AVT {AVT * 1e3:g} mV um")
    out.line("nearest code's error from r0",
             each(lambda c, s: (s["ratio"] / DESIGN["r0"] - 1) * 100), "{:+.2f}", "<= 5", lambda v: abs(v) <= 5)
    trim = {"tt": trim_terms(corners["tt"], trimmed["tt"])}
    out.line("LSB of I_D4 (%)", {n: t["lsb"] * 100 for n, t in trim.items()})
    for part in trim["tt"]["terms"]:
        out.line(f"  {part}", {n: t["terms"][part] * 100 for n, t in trim.items()}, "{:+.2f}")
    out.line("total after trim", {n: t["total"] * 100 for n, t in trim.items()},
             "{:.2f}", "<= 5", lambda v: v <= 5)
    out.line("replica step at the comparator (mV/LSB)", {n: t["step"] * 1e3 for n, t in trim.items()},
             "{:.2f}", ">= 3", lambda v: v >= 3)
    out.line("untrimmed I_D4, M4 against DAC diode (%)", {n: t["untrimmed"] * 100 for n, t in trim.items()},
             "{:.1f}")
    out.line("untrimmed ratio error", {n: (1 - DESIGN["r0"]) * t["untrimmed"] * 100 for n, t in trim.items()},
             "{:.1f}")
    out.line("DAC reach from the code (%)",
             {n: f"{t['reach'][0] * 100:+.0f}/{t['reach'][1] * 100:+.0f}" for n, t in trim.items()}, "{}")

    out.section("Area")
    area = sum(w * l for w, l in (DESIGN["cfb"], DESIGN["cg3"], DESIGN["cg4"]))
    print(f"  MIM {area:.0f} um2")

    print("\n* misses its limit")
    for miss in out.misses:
        print(f"  {miss}")
    return out.misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    arguments = parser.parse_args(argv)
    try:
        tables = load_tables(arguments.tables)
    except TableMissing as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    base = prepare(tables, arguments.tables)
    corners = {name: Corner(tables, base, name) for name in CORNERS}
    report(base, corners)
    return 0


if __name__ == "__main__":
    sys.exit(main())
