"""Budget lines of TheTrimLNA from the sg13_lv gm/ID tables, at every corner."""

import argparse
import math
import sys

from scipy.optimize import brentq

from trimlna import gmid, model

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Sizes as netlisted. Devices are (fingers, finger width, length) in um;
# rppd resistors and MIM capacitors are (w, l) in um.
DESIGN = {
    "m1": (74, 5.0, 0.13),
    "m2": (72, 5.0, 0.13),
    "m3": (16, 1.8, 0.22),
    "m4": (10, 2.76, 0.354),
    "m5": (10, 10.0, 0.5),
    "rl": (40.0, 10.486),
    "rb": (1.0, 2.438),
    "r3s": (12.0, 1.093),
    "r5": (4.0, 1.271),
    "rg": 97e3,
    "cfb": (77.46, 77.46),
    "cg3": (36.51, 36.51),
    "cg4": (36.51, 36.51),
    # bleed into x, mirrored 100 to 1 from the level loop's diode; the loop holds
    # RL's drop at this share of vdd (rhigh dividers out/2 against vdd/3)
    "bleed": (40, 5.0, 0.5),
    "bleed_diode": (1, 2.0, 0.5),
    "bleed_gate": (36.51, 36.51),
    "drop_share": 1 / 3,
    # level amplifier: PMOS pair, tail from vbp, NMOS mirror, compensation at its output,
    # NMOS drive into the bleed diode, sense divider of two 100 kohm rhigh units and its capacitor
    "pair": (2, 5.0, 1.0),
    "tail": (1, 2.0, 1.0),
    "load_mirror": (1, 4.0, 2.0),
    "drive": (2, 8.0, 1.0),
    "compensation": (51.6, 51.6),
    "sense_unit": (0.5, 33.7),
    "sense_cap": (10.0, 10.0),
    # wiring of the drawn core to every other net, from its extraction
    "wire": {"in": 58.7e-15, "out": 74.1e-15, "fb": 88.3e-15, "x": 72.4e-15},
    "load": 150e-15,
    "source": 50.0,
    # constant-gm loop of M1 fingers: unit, K, its rppd, PMOS mirror device
    "unit": (1, 5.0, 0.13),
    "wide": 4,
    "r_ref": (2.0, 6.442),
    "mirror": (4, 20.0, 1.0),
    # vbc diode (fingers, finger, l) on its rppd, fed a quarter of the loop current
    "vbc_diode": (1, 1.225, 0.13),
    "r_vbc": (0.5, 15.08),
    # vbc's source PMOS, fed from a copy of the same quarter through two mirrors
    "vbc_source": (8, 20.0, 1.0),
    "vbc_share": 0.25,
    "vb1_share": 2.0,
    # sink reference: one M5 finger on ten times R5, fed by this PMOS
    "vb5_source": (10, 4.05, 1.0),
    # DAC: base and binary units from the mirror, into one M4 finger
    "dac_unit": (1, 2.29, 6.0),
    "dac_base": 62,
    "codes": 32,
    "comparator_source": 6.0,
    # replicas: copies of I_D3 and of twice I_D4, loads R3/R4 = 0.9
    "replica_i3": 1.0,
    "replica_i4": 2.0,
    "replica_unit": (2.0, 14.39),
    "replica_units": (10, 9),
    "r0": 0.45,
    # M1, M3 and M4 on the schematic at tt, code 15, TEST high, from the margins bench
    # (signoff sim sweeps/margins.toml margins --schematic --corner tt --at code=15):
    # I_D in A, gm/ID in 1/V, Vds and Vsb in V
    "tt_point": {
        "m1": (8.555e-3, 10.01, 0.303, 0.0),
        "m3": (1.343e-3, 6.561, 0.696, 0.504),
        "m4": (0.598e-3, 8.352, 0.465, 0.0),
    },
}

# Sign-off corners, then the three crossings of supply, temperature and passives;
# "table" names the gm/ID table of the transistors' corner and temperature
TYPICAL = {"rppd": 260.0, "rhigh": 1360.0, "mim": 1.0}
WCS = {"rppd": 286.0, "rhigh": 1700.0, "mim": 1.1}
BCS = {"rppd": 234.0, "rhigh": 1020.0, "mim": 0.9}
CORNERS = {
    "tt": {"table": "tt", "vdd": 1.2, "temp": 27.0, **TYPICAL},
    "ss_hot": {"table": "ss_hot", "vdd": 1.08, "temp": 85.0, **WCS},
    "ss_cold": {"table": "ss_cold", "vdd": 1.08, "temp": -20.0, **WCS},
    "ff_cold": {"table": "ff_cold", "vdd": 1.32, "temp": -20.0, **BCS},
    "ff_hot_low": {"table": "ff_hot", "vdd": 1.08, "temp": 85.0, **BCS},
    "ss_hot_bcs": {"table": "ss_hot", "vdd": 1.08, "temp": 85.0, **BCS},
    "ff_cold_wcs": {"table": "ff_cold", "vdd": 1.32, "temp": -20.0, **WCS},
}
SIGNOFF_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

GAMMA = model.GAMMA
REST_SHARE = model.REST_SHARE
HEADROOM = 0.05
UPPER_HEADROOM = 0.10
BAND_LOW = 0.4e9
BAND_HIGH = 3e9

# Kit mismatch per device: threshold (V um), current factor (um), length (um)
AVT_N = 3.9e-3
AVT_P = 2.2e-3
ABETA = 0.5e-2
SIGMA_L = 2e-3
SIGMAS = 3.2
COMPARATOR_OFFSET = 0.8e-3
SWITCH_DROP = 0.03
MAX_FINGER = 10.0

# Kit values: rppd width offset and end resistance (ohm um at each end),
# cap_cmim area and edge capacitance
RPPD_DW = 0.006
RPPD_END = 35.0
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18


class TableMissing(Exception):
    pass


# Passives and devices

def rppd(geometry, sheet):
    width, length = geometry
    return sheet * length / (width + RPPD_DW) + 2 * RPPD_END / width


def mim(geometry, factor):
    width, length = geometry
    return factor * MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def series_capacitance(a, b):
    return a * b / (a + b)


def width(device):
    fingers, finger, _ = device
    return fingers * finger


def area(device):
    fingers, finger, length = device
    return fingers * finger * length


def code_factor(code):
    base = DESIGN["dac_base"]
    return (base + code) / (base + DESIGN["codes"] // 2)


def load_tables(folder):
    tables = {}
    for corner in sorted({settings["table"] for settings in CORNERS.values()}):
        for device in (NMOS, PMOS):
            try:
                tables[device, corner] = gmid.load(device, corner, folder)
            except FileNotFoundError as error:
                raise TableMissing(str(error)) from None
    return tables


def point(table, device, vds, vsb, vgs):
    """Whole-device values of a (fingers, finger, l) device at one bias.

    Above the table's last Vsb the threshold is extended linearly."""
    _, finger, length = device
    vds = min(max(vds, table.vds[0]), table.vds[-1])
    vsb = max(vsb, 0.0)
    top = float(table.vsb[-1])
    if vsb <= top:
        result = table.at(length, vds, vsb=vsb, vgs=vgs, finger=finger)
    else:
        low = table.at(length, vds, 0.0, vgs=vgs, finger=finger)
        high = table.at(length, vds, top, vgs=vgs, finger=finger)
        shift = (high["vth"] - low["vth"]) / top * (vsb - top)
        result = table.at(length, vds, top, vgs=max(vgs - shift, 0.0), finger=finger)
        result["vth"] += shift
        result["vgs"] = vgs
    result["id"] = result["id_per_um"] * width(device)
    result["gm"] = result["gm_id"] * result["id"]
    result["gm1"] = result["gm1_gm"] * result["gm"]
    result["gm2"] = result["gm2_gm"] * result["gm"]
    result["gmb"] = result["gmb_gm"] * result["gm"]
    result["gds"] = result["gds_id"] * result["id"]
    result["cgg"] = result["cgg_per_um"] * width(device)
    return result


def vgs_for(table, device, current, vds=None, vsb=0.0):
    """Vgs at which the device carries current; a diode when vds is None."""
    def error(vgs):
        drain = vgs if vds is None else vds
        return math.log(point(table, device, drain, vsb, vgs)["id"] / current)
    return brentq(error, 0.05, 1.3, xtol=1e-6)


def overlap_per_um(table):
    """Gate-drain overlap, taken as half of cgg at the shortest L with the channel off."""
    return table.at(table.l[0], table.vds[1], 0.0, vgs=0.0)["cgg_per_um"] / 2


def pmos_ratio(table, target, reference):
    """Current of a (fingers, finger, l) PMOS against the loop's mirror device carrying reference.

    Both sit at a Vsd of 0.6 V; fingers wider than the table's are read at its widest."""
    fingers, finger, length = DESIGN["mirror"]
    mirror = (fingers, min(finger, MAX_FINGER), length)
    vsg = vgs_for(table, mirror, reference * min(finger, MAX_FINGER) / finger, vds=0.6)
    device = (target[0], min(target[1], MAX_FINGER), target[2])
    return point(table, device, 0.6, 0.0, vsg)["id"] * target[1] / device[1] / reference


# Bias and operating point at one corner

class Corner:
    def __init__(self, tables, name):
        self.name = name
        settings = CORNERS[name]
        self.n = tables[NMOS, settings["table"]]
        self.p = tables[PMOS, settings["table"]]
        self.vdd = settings["vdd"]
        self.temp = settings["temp"] + 273.15
        sheet = settings["rppd"]
        self.rl = rppd(DESIGN["rl"], sheet)
        self.rb = rppd(DESIGN["rb"], sheet)
        self.r3s = rppd(DESIGN["r3s"], sheet)
        self.r5 = rppd(DESIGN["r5"], sheet)
        self.r_ref = rppd(DESIGN["r_ref"], sheet)
        self.r_vbc = rppd(DESIGN["r_vbc"], sheet)
        self.rg = DESIGN["rg"] * settings["rhigh"] / CORNERS["tt"]["rhigh"]
        self.cfb = mim(DESIGN["cfb"], settings["mim"])
        self.cg3 = mim(DESIGN["cg3"], settings["mim"])
        self.cg4 = mim(DESIGN["cg4"], settings["mim"])
        self.rhigh_sheet = settings["rhigh"]
        self.mim_factor = settings["mim"]
        unit_rppd = rppd(DESIGN["replica_unit"], sheet)
        self.r3 = unit_rppd / DESIGN["replica_units"][0]
        self.r4 = unit_rppd / DESIGN["replica_units"][1]
        self.points = {}
        self.bias_loop()
        self.dac_ratio = pmos_ratio(self.p, DESIGN["dac_unit"], self.unit_current)
        self.vb5_ratio = pmos_ratio(self.p, DESIGN["vb5_source"], self.unit_current)
        self.tail_ratio = pmos_ratio(self.p, DESIGN["tail"], self.unit_current)
        self.input_stage()
        self.level_loop()

    def bias_loop(self):
        """Loop current with both loop devices at the cascode node of the vbc branch."""
        unit, wide_fingers = DESIGN["unit"], DESIGN["wide"]
        wide = (wide_fingers, unit[1], unit[2])

        def x_of(current):
            diode = DESIGN["vbc_diode"]
            branch = DESIGN["vbc_share"] * current
            drop = branch * self.r_vbc
            vbc = vgs_for(self.n, diode, branch, vsb=drop) + drop
            cascode = vgs_for(self.n, unit, current, vds=0.3, vsb=0.2)
            return vbc, max(vbc - cascode, 0.05)

        def loop(current):
            _, x = x_of(current)
            source = current * self.r_ref
            return (vgs_for(self.n, unit, current, vds=x)
                    - vgs_for(self.n, wide, current, vds=max(x - source, 0.05), vsb=source) - source)

        self.unit_current = brentq(loop, 10e-6, 400e-6, xtol=1e-10)
        self.vbc, _ = x_of(self.unit_current)

    def input_stage(self):
        """M1 at its mirrored current; the level loop holds out at vdd less the drop share,
        and the bleed takes what RL does not."""
        m1, m2, bleed = DESIGN["m1"], DESIGN["m2"], DESIGN["bleed"]
        current = m1[0] * self.unit_current
        out = self.vdd * (1 - DESIGN["drop_share"])
        load = self.vdd * DESIGN["drop_share"] / self.rl
        self.railed = load >= current
        if self.railed:
            load, out = current, self.vdd - current * self.rl
        bled = current - load
        x = self.vbc - vgs_for(self.n, m2, load, vds=max(out - 0.3, 0.05), vsb=0.3)
        for _ in range(30):
            x = self.vbc - vgs_for(self.n, m2, load, vds=max(out - x, 0.05), vsb=x)
        vgs1 = vgs_for(self.n, m1, current, vds=x)
        self.x, self.out, self.load_current, self.bled = x, out, load, bled
        self.m1 = point(self.n, m1, x, 0.0, vgs1)
        self.m2 = point(self.n, m2, out - x, x, self.vbc - x)
        if bled > 0:
            vsg = vgs_for(self.p, bleed, bled, vds=self.vdd - x)
            self.bleed = point(self.p, bleed, self.vdd - x, 0.0, vsg)
            self.bleed["vsg"] = vsg
        else:
            self.bleed = {name: 0.0 for name in ("id", "gm", "gds", "vdsat", "cgg", "gm_id", "vsg")}
        self.gain = self.m1["gm"] * self.rl

    def level_loop(self):
        """Small-signal terms of the level loop, broken at the amplifier's output."""
        tail = self.tail_ratio * self.unit_current
        pair, mirror = DESIGN["pair"], DESIGN["load_mirror"]
        sense = self.out / 2
        vsg_pair = vgs_for(self.p, pair, tail / 2, vds=0.3, vsb=0.0)
        self.pair = point(self.p, pair, 0.3, 0.0, vsg_pair)
        vgs_mirror = vgs_for(self.n, mirror, tail / 2)
        self.mirror = point(self.n, mirror, vgs_mirror, 0.0, vgs_mirror)
        self.tail_node = sense + vsg_pair
        diode_current = self.bled * width(DESIGN["bleed_diode"]) / width(DESIGN["bleed"])
        if diode_current > 0:
            vsg_diode = self.bleed["vsg"]
            diode = point(self.p, DESIGN["bleed_diode"], vsg_diode, 0.0, vsg_diode)
            vbleed = self.vdd - vsg_diode
            vgs_drive = vgs_for(self.n, DESIGN["drive"], diode_current, vds=max(vbleed, 0.05))
            drive = point(self.n, DESIGN["drive"], max(vbleed, 0.05), 0.0, vgs_drive)
        else:
            diode = drive = {"gm": 0.0, "gds": 0.0, "vdsat": 0.0, "cgg": 0.0}
            vbleed, vgs_drive = self.vdd, 0.0
        self.vbleed, self.control = vbleed, vgs_drive
        self.drive = drive
        amplifier = self.pair["gm"] / (self.pair["gds"] + self.mirror["gds"])
        # bleed current through M2 into RL, half of out back at the pair
        mirror_gain = self.bleed["gm"] / diode["gm"] if diode["gm"] else 0.0
        downstream = drive["gm"] * mirror_gain * self.rl / 2
        self.loop_dc = amplifier * downstream
        compensation = mim(DESIGN["compensation"], self.mim_factor)
        self.loop_crossover = self.pair["gm"] * downstream / (2 * math.pi * compensation)
        gate = mim(DESIGN["bleed_gate"], self.mim_factor) + self.bleed["cgg"] + diode["cgg"]
        self.gate_pole = diode["gm"] / (2 * math.pi * gate) if diode["gm"] else 0.0
        unit = DESIGN["sense_unit"]
        sense_r = self.rhigh_sheet * unit[1] / (unit[0] - 0.04) / 2
        self.sense_pole = 1 / (2 * math.pi * sense_r * mim(DESIGN["sense_cap"], self.mim_factor))
        self.loop_margin = 90 - sum(math.degrees(math.atan(self.loop_crossover / pole))
                                    for pole in (self.gate_pole, self.sense_pole) if pole > 0)

    def currents(self, code, enabled=True):
        """Sink and M4 currents from their mirrors at one code."""
        reference = self.unit_current
        sink = DESIGN["m5"][0] * self.vb5_ratio * reference
        units = DESIGN["dac_base"] + code
        pulled = DESIGN["m4"][0] * units * self.dac_ratio * reference if enabled else 0.0
        return sink, pulled

    def feedback(self, code, enabled=True):
        """M3, M4 and the sink at one code, with fb from M3's gate at vdd."""
        key = (code, enabled)
        if key in self.points:
            return self.points[key]
        m3, m4, m5 = DESIGN["m3"], DESIGN["m4"], DESIGN["m5"]
        sink, pulled = self.currents(code, enabled)
        total = sink + pulled

        fb = 0.4
        for _ in range(30):
            source = fb + total * self.r3s
            vgs3 = vgs_for(self.n, m3, total, vds=self.vdd - source, vsb=source)
            fb = self.vdd - vgs3 - total * self.r3s
        follower = point(self.n, m3, self.vdd - source, source, vgs3)

        diode = (1, m4[1], m4[2])
        vb4 = vgs_for(self.n, diode, pulled / m4[0]) if enabled else 0.0
        positive = point(self.n, m4, fb, 0.0, vb4) if enabled else {
            name: 0.0 for name in ("id", "gm", "gm1", "gm2", "gds", "gm_id", "vdsat", "cgg", "gmb")}
        if enabled:
            positive["id"] = pulled

        finger5 = (1, m5[1], m5[2])
        drop5 = sink * self.r5
        vb5 = vgs_for(self.n, finger5, sink / m5[0], vsb=drop5) + drop5
        sinking = point(self.n, m5, fb - drop5, drop5, vb5 - drop5)

        result = {"code": code, "enabled": enabled, "fb": fb, "m3": follower, "m4": positive,
                  "m5": sinking, "vb4": vb4, "vb5": vb5, "sink": sink, "i4": pulled, "i3": total}
        result["ratio"] = pulled / total
        self.points[key] = result
        return result

    def trimmed(self):
        """Code that an ideal search reaches, nearest r0."""
        return min((self.feedback(code) for code in range(DESIGN["codes"])),
                   key=lambda state: abs(state["ratio"] - DESIGN["r0"]))


def derived_widths(table):
    """Width of M1, M3 and M4 that carries the schematic's current at its gm/ID, from the tables."""
    widths = {}
    for name, (current, gm_id, vds, vsb) in DESIGN["tt_point"].items():
        _, finger, length = DESIGN[name]
        device = (1, finger, length)
        vgs = brentq(lambda v: point(table, device, vds, vsb, v)["gm_id"] - gm_id, 0.3, 1.3, xtol=1e-6)
        widths[name] = finger * current / point(table, device, vds, vsb, vgs)["id"]
    return widths


# Budget formulas, through the power-series model

def series(device_point):
    return model.Series(device_point["gm"], device_point["gm1"], device_point["gm2"])


def follower_terms(corner, state):
    """M3 with its source resistor as one transconductor: g, g', g'' and 1 + gm3 R3s."""
    follower = model.degenerated(series(state["m3"]), corner.r3s)
    return follower.gm, follower.gm1, follower.gm2, 1 + state["m3"]["gm"] * corner.r3s


def core_model(corner, state):
    g3, g31, g32, loop = follower_terms(corner, state)
    return model.Core(
        source=DESIGN["source"], rl=corner.rl, rb=corner.rb,
        m1=series(corner.m1), follower=model.Series(g3, g31, g32), positive=series(state["m4"]),
        follower_gmb=state["m3"]["gmb"] / loop, positive_gds=state["m4"]["gds"])


def output_capacitance(corner, state):
    overlap = overlap_per_um(corner.n)
    m2 = DESIGN["m2"]
    g3 = state["m3"]["cgg"]
    parts = {
        "M2 drain, overlap": overlap * width(m2),
        "M2 drain, junction": overlap * width(m2) * 0.6,
        "M3 gate through Cg3": series_capacitance(corner.cg3, g3 * (1 + 1 / corner.gain)),
        "wiring, extracted": DESIGN["wire"]["out"],
    }
    if state["enabled"]:
        parts["M4 gate through Cg4"] = series_capacitance(corner.cg4, state["m4"]["cgg"])
    return parts


def cascode_capacitance(corner):
    """At x: M1's drain, M2's source and the bleed's drain; sets the pole gm2/(2 pi Cx)."""
    overlap_n = overlap_per_um(corner.n)
    overlap_p = overlap_per_um(corner.p)
    return {
        "M1 drain, overlap and junction": overlap_n * width(DESIGN["m1"]) * 1.6,
        "M2 source, Cgs and junction": corner.m2["cgg"] * 0.7 + overlap_n * width(DESIGN["m2"]) * 0.6,
        "bleed drain, overlap and junction": overlap_p * width(DESIGN["bleed"]) * 1.6,
        "wiring, extracted": DESIGN["wire"]["x"],
    }


def input_capacitance(corner, state):
    overlap = overlap_per_um(corner.n)
    m4 = DESIGN["m4"]
    parts = {
        "M1 Cgs": corner.m1["cgg"],
        "M1 Cgd": overlap * width(DESIGN["m1"]),
        "wiring with Cfb top, extracted": DESIGN["wire"]["in"],
        "fb wiring, Cfb bottom, extracted": DESIGN["wire"]["fb"],
    }
    if state["enabled"]:
        parts["M4 Cgd (1 + A)"] = overlap * width(m4) * (1 + corner.gain)
    return parts


def input_conductance(corner, state):
    return model.input_conductance(core_model(corner, state))


def noise_shares(corner, state):
    """The model's shares, with the bleed's drain noise, which enters at x as M1's does."""
    follower = model.degenerated_noise(series(state["m3"]), corner.r3s, GAMMA)
    sink = model.degenerated_noise(series(state["m5"]), corner.r5, GAMMA)
    shares = model.noise_shares(core_model(corner, state), follower, sink, GAMMA, REST_SHARE)
    rest = shares.pop("rest (allocated)")
    shares["bleed"] = shares["M1"] * corner.bleed["gm"] / corner.m1["gm"]
    shares["rest (allocated)"] = rest
    return shares


def noise_figure(corner, shares):
    return model.noise_figure_db(shares, corner.temp)


def distortion(corner, state):
    core = core_model(corner, state)
    terms = model.cubic_terms(core)
    return {
        "c2": model.second_order(core),
        "terms": terms,
        "total": sum(terms.values()),
        "iip3": model.iip3_dbm(core),
    }


def current_sigma(table_point, device, avt, instances=1):
    """Relative current mismatch of one device from threshold, current factor and length."""
    threshold = table_point["gm_id"] * avt / math.sqrt(area(device) * instances)
    factor = ABETA / math.sqrt(area(device) * instances)
    length = SIGMA_L / device[2] / math.sqrt(instances)
    return math.sqrt(threshold ** 2 + factor ** 2 + length ** 2)


def trim_terms(corner, state):
    """3.2-sigma ratio error after the search: random terms in quadrature, the rest added."""
    r0 = DESIGN["r0"]
    m4, m5 = state["m4"], state["m5"]
    lsb = 1 / (DESIGN["dac_base"] + state["code"])

    # The search balances I4b = r0 (I4a + I5a) in the replicas, so the core ratio
    # moves by -(e4b - r0 e4a) + (1 - r0) e5a.
    core4 = current_sigma(m4, DESIGN["m4"], AVT_N)
    replica_b = current_sigma(m4, DESIGN["m4"], AVT_N, instances=DESIGN["replica_i4"])
    sink_loop = 1 + m5["gm"] * corner.r5
    sink = current_sigma(m5, DESIGN["m5"], AVT_N) / sink_loop
    random = {
        "M4 against its two copies": math.hypot(core4, replica_b),
        "M4 against its copy in I_D3, times r0": r0 * math.hypot(core4, core4),
        "sink against its copy, times 1 - r0": (1 - r0) * math.hypot(sink, sink),
    }
    step = (DESIGN["replica_i4"] * corner.r4 - DESIGN["replica_i3"] * corner.r3) * state["i4"] * lsb
    random["comparator offset"] = COMPARATOR_OFFSET / step * (1 - r0) * lsb
    fixed = {"quantisation, half an LSB": 0.5 * (1 - r0) * lsb}
    random_total = SIGMAS * math.sqrt(sum(value ** 2 for value in random.values()))
    untrimmed = SIGMAS * (1 - r0) * current_sigma(m4, DESIGN["m4"], AVT_N) * math.sqrt(1 + DESIGN["m4"][0])
    return {
        "random": random,
        "fixed": fixed,
        "total": random_total + sum(fixed.values()),
        "random_total": random_total,
        "step": step,
        "lsb": lsb,
        "untrimmed": untrimmed,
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
        print(f"  {label:<46}{limit:>8}" + "".join(f"{cell:>15}" for cell in cells))


def report(corners):
    names = list(corners)
    out = Report(names)
    trimmed = {name: corner.trimmed() for name, corner in corners.items()}
    top = {name: corner.feedback(DESIGN["codes"] - 1) for name, corner in corners.items()}
    bottom = {name: corner.feedback(0) for name, corner in corners.items()}
    disabled = {name: corner.feedback(trimmed[name]["code"], enabled=False) for name, corner in corners.items()}

    def each(function, states=trimmed):
        return {name: function(corners[name], states[name]) for name in names}

    print(f"{'':<48}{'limit':>8}" + "".join(f"{name:>15}" for name in names))

    out.section("Operating point, code nearest r0")
    out.line("loop unit current (uA)", {n: c.unit_current * 1e6 for n, c in corners.items()}, "{:.1f}")
    out.line("I_D1 (mA)", {n: c.m1["id"] * 1e3 for n, c in corners.items()})
    out.line("M1 gm/ID (/V)", {n: c.m1["gm_id"] for n, c in corners.items()})
    out.line("vbc, x, out (V)", {n: f"{c.vbc:.2f}/{c.x:.2f}/{c.out:.2f}" for n, c in corners.items()}, "{}")
    out.line("I_RL, bleed (mA)", {n: f"{c.load_current * 1e3:.2f}/{c.bled * 1e3:.2f}" for n, c in corners.items()},
             "{}")
    bleed_width = width(DESIGN["bleed"])
    out.line(f"bleed {bleed_width:.0f} um: output resistance (kohm)",
             {n: 1e-3 / c.bleed["gds"] if c.bleed["gds"] > 0 else None for n, c in corners.items()}, "{:.2f}")
    out.line("bleed above zero (level loop not railed)", {n: c.bled * 1e3 for n, c in corners.items()}, "{:.2f}",
             "> 0", lambda v: v > 0)
    out.line("code", each(lambda c, s: s["code"]), "{:d}")
    out.line("I_D3, I_D4, I_sink (mA)",
             each(lambda c, s: f"{s['i3'] * 1e3:.2f}/{s['i4'] * 1e3:.2f}/{s['sink'] * 1e3:.2f}"), "{}")
    out.line("I_D4/I_D3", each(lambda c, s: s["ratio"]), "{:.3f}")
    out.line("I_D4/I_D3 at codes 0 and 31", {n: f"{bottom[n]['ratio']:.2f}/{top[n]['ratio']:.2f}" for n in names},
             "{}")
    out.line("fb (V)", each(lambda c, s: s["fb"]), "{:.3f}")
    out.line("M3 gm/ID, gm'/gm (/V)", each(lambda c, s: f"{s['m3']['gm_id']:.2f}/{s['m3']['gm1_gm']:.2f}"), "{}")
    out.line("M4 gm/ID, gm'/gm (/V)", each(lambda c, s: f"{s['m4']['gm_id']:.2f}/{s['m4']['gm1_gm']:.2f}"), "{}")
    out.line("M3 degeneration 1 + gm3 R3s", each(lambda c, s: follower_terms(c, s)[3]))

    out.section("Power")
    bias = {n: c.unit_current * (2 + 2 * DESIGN["vbc_share"] + DESIGN["vb1_share"] + c.tail_ratio)
            + trimmed[n]["sink"] / 10 + trimmed[n]["i4"] / 10 for n, c in corners.items()}
    out.line("bias, DAC and level loop (mA)", {n: v * 1e3 for n, v in bias.items()})
    level = {n: c.bled * width(DESIGN["bleed_diode"]) / width(DESIGN["bleed"]) + 2 * c.vdd / (3 * 100e3)
             for n, c in corners.items()}
    for name in names:
        bias[name] += level[name]
    power = each(lambda c, s: c.vdd * (c.m1["id"] + s["i3"] + bias[c.name]) * 1e3)
    out.line("supply power (mW)", power, limit="<= 15", check=lambda v: v <= 15, only=("tt",))

    out.section("Gain")
    out.line("RL (ohm)", {n: c.rl for n, c in corners.items()}, "{:.1f}")
    out.line("RL drop, held by the level loop (V)", {n: c.vdd - c.out for n, c in corners.items()}, "{:.3f}")
    out.line("gm1 (mS)", {n: c.m1["gm"] * 1e3 for n, c in corners.items()}, "{:.1f}")
    out.line("A = gm1 RL", {n: c.gain for n, c in corners.items()})
    loads = each(output_capacitance)
    for part in loads["tt"]:
        out.line(f"  at out: {part} (fF)", {n: parts[part] * 1e15 for n, parts in loads.items()}, "{:.0f}")
    own = {n: sum(parts.values()) for n, parts in loads.items()}
    out.line("core's own capacitance (fF)", {n: v * 1e15 for n, v in own.items()}, "{:.0f}")
    pole = {n: 1 / (2 * math.pi * corners[n].rl * (DESIGN["load"] + own[n])) for n in names}
    out.line("output pole with 150 fF (GHz)", {n: v / 1e9 for n, v in pole.items()}, "{:.1f}")
    cascode = {n: cascode_capacitance(c) for n, c in corners.items()}
    for part in cascode["tt"]:
        out.line(f"  at x: {part} (fF)", {n: parts[part] * 1e15 for n, parts in cascode.items()}, "{:.0f}")
    x_pole = {n: corners[n].m2["gm"] / (2 * math.pi * sum(cascode[n].values())) for n in names}
    out.line("cascode pole gm2/(2 pi Cx) (GHz)", {n: v / 1e9 for n, v in x_pole.items()}, "{:.1f}")
    out.line("gain at 3 GHz (dB)",
             {n: 20 * math.log10(corners[n].gain) - 10 * math.log10(1 + (BAND_HIGH / pole[n]) ** 2)
              - 10 * math.log10(1 + (BAND_HIGH / x_pole[n]) ** 2) for n in names},
             "{:.1f}", ">= 10", lambda v: v >= 10)

    out.section("Headroom, Vds - Vdsat")
    out.line("M1 (mV)", {n: (c.x - c.m1["vdsat"]) * 1e3 for n, c in corners.items()},
             "{:.0f}", ">= 50", lambda v: v >= HEADROOM * 1e3)
    out.line("M2 (mV)", {n: (c.out - c.x - c.m2["vdsat"]) * 1e3 for n, c in corners.items()},
             "{:.0f}", ">= 100", lambda v: v >= UPPER_HEADROOM * 1e3)
    out.line("bleed (mV)", {n: (c.vdd - c.x - abs(c.bleed["vdsat"])) * 1e3 for n, c in corners.items()},
             "{:.0f}", ">= 100", lambda v: v >= UPPER_HEADROOM * 1e3)
    out.line("bleed drive, vbleed over its Vdsat (mV)",
             {n: (c.vbleed - c.drive["vdsat"]) * 1e3 for n, c in corners.items()}, "{:.0f}")

    def vbc_source(c):
        fingers, finger, length = DESIGN["vbc_source"]
        device = (fingers * finger / min(finger, MAX_FINGER), min(finger, MAX_FINGER), length)
        branch = DESIGN["vbc_share"] * c.unit_current
        vsg = vgs_for(c.p, device, branch)
        return (c.vdd - c.vbc - abs(point(c.p, device, c.vdd - c.vbc, 0.0, vsg)["vdsat"])) * 1e3
    out.line("vbc source PMOS (mV)", {n: vbc_source(c) for n, c in corners.items()}, "{:.0f}", ">= 50",
             lambda v: v >= HEADROOM * 1e3)
    for label, states in (("code 0", bottom), ("code 31", top)):
        out.line(f"{label}: fb (V)", each(lambda c, s: s["fb"], states), "{:.3f}")
        out.line(f"{label}: M4 (mV)", each(lambda c, s: (s["fb"] - s["m4"]["vdsat"]) * 1e3, states),
                 "{:.0f}", ">= 50", lambda v: v >= HEADROOM * 1e3)
        out.line(f"{label}: sink (mV)",
                 each(lambda c, s: (s["fb"] - s["sink"] * c.r5 - s["m5"]["vdsat"]) * 1e3, states),
                 "{:.0f}", ">= 50", lambda v: v >= HEADROOM * 1e3)
    out.line("DAC unit sources at code 31 (mV)",
             each(lambda c, s: (c.vdd - s["vb4"] - 0.1) * 1e3, top), "{:.0f}", ">= 50",
             lambda v: v >= HEADROOM * 1e3)
    out.line("vb5 source PMOS (mV)", each(lambda c, s: (c.vdd - s["vb5"] - 0.15) * 1e3), "{:.0f}", ">= 50",
             lambda v: v >= HEADROOM * 1e3)
    out.line("replica copies of M3, drain over fb (mV)",
             each(lambda c, s: (c.vdd - s["i3"] * c.r3 - SWITCH_DROP - s["fb"] - s["m3"]["vdsat"]) * 1e3),
             "{:.0f}", ">= 50",
             lambda v: v >= HEADROOM * 1e3)

    out.section("Level loop, broken at the amplifier's output")
    out.line("amplifier tail (uA)", {n: c.tail_ratio * c.unit_current * 1e6 for n, c in corners.items()}, "{:.2f}")
    out.line("bleed gate vbleed, amplifier output (V)",
             {n: f"{c.vbleed:.2f}/{c.control:.2f}" for n, c in corners.items()}, "{}")
    out.line("pair input range, tail node below vdd less 0.1 V",
             {n: (c.vdd - 0.1 - c.tail_node) * 1e3 for n, c in corners.items()}, "{:.0f}", "> 0", lambda v: v > 0)
    out.line("DC loop gain (dB)", {n: 20 * math.log10(c.loop_dc) for n, c in corners.items()}, "{:.0f}")
    out.line("DC level error, drop over loop gain (mV)",
             {n: c.vdd * DESIGN["drop_share"] / c.loop_dc * 1e3 for n, c in corners.items()}, "{:.1f}",
             "<= 25", lambda v: v <= 25)
    out.line("crossover, one-pole estimate (MHz)", {n: c.loop_crossover / 1e6 for n, c in corners.items()},
             "{:.2f}", "<= 2", lambda v: v <= 2)
    out.line("bleed gate pole (MHz)", {n: c.gate_pole / 1e6 for n, c in corners.items()}, "{:.1f}")
    out.line("sense divider pole (MHz)", {n: c.sense_pole / 1e6 for n, c in corners.items()}, "{:.1f}")
    out.line("phase margin, two poles (deg)", {n: c.loop_margin for n, c in corners.items()}, "{:.0f}",
             ">= 45", lambda v: v >= 45)

    out.section("Cancellation, code nearest r0")
    out.line("g3' (1 + A)^2 (mS/V)", each(lambda c, s: follower_terms(c, s)[1] * (1 + c.gain) ** 2 * 1e3), "{:.0f}")
    out.line("gm4' A^2 (mS/V)", each(lambda c, s: s["m4"]["gm1"] * c.gain ** 2 * 1e3), "{:.0f}")
    out.line("cancellation fraction",
             each(lambda c, s: s["m4"]["gm1"] * c.gain ** 2 / (follower_terms(c, s)[1] * (1 + c.gain) ** 2)))
    on = each(distortion)
    off = each(distortion, disabled)
    for part in on["tt"]["c2"]:
        out.line(f"  second-order current, {part} (mA/V^2)", {n: d["c2"][part] * 1e3 for n, d in on.items()},
                 "{:+.1f}")
    for part in on["tt"]["terms"]:
        out.line(f"  cubic term: {part} (1/V^2)", {n: d["terms"][part] for n, d in on.items()}, "{:+.2f}")
    out.line("cubic sum (1/V^2)", {n: d["total"] for n, d in on.items()}, "{:+.2f}")
    out.line("cubic sum, I_D4 disabled (1/V^2)", {n: d["total"] for n, d in off.items()}, "{:+.2f}")
    out.line("IIP3, memoryless estimate (dBm)", {n: d["iip3"] for n, d in on.items()}, "{:.1f}")
    out.line("IIP3, I_D4 disabled (dBm)", {n: d["iip3"] for n, d in off.items()}, "{:.1f}")
    out.line("improvement, memoryless estimate (dB)", {n: on[n]["iip3"] - off[n]["iip3"] for n in names}, "{:.1f}")

    out.section("Match, code nearest r0")
    conductance = each(input_conductance)
    out.line("input conductance (mS)", {n: v * 1e3 for n, v in conductance.items()}, "{:.1f}")
    inputs = each(input_capacitance)
    for part in inputs["tt"]:
        out.line(f"  at in: {part} (fF)", {n: parts[part] * 1e15 for n, parts in inputs.items()}, "{:.0f}")
    capacitance = {n: sum(parts.values()) for n, parts in inputs.items()}
    out.line("input capacitance (fF)", {n: v * 1e15 for n, v in capacitance.items()}, "{:.0f}")
    rs = DESIGN["source"]

    def s11(name):
        admittance = complex(conductance[name], 2 * math.pi * BAND_HIGH * capacitance[name])
        return 20 * math.log10(abs((1 / rs - admittance) / (1 / rs + admittance)))
    out.line("S11 at 3 GHz, lumped estimate (dB)", {n: s11(n) for n in names}, "{:.1f}")
    out.line("Cfb corner gm3/(2 pi Cfb) (MHz)",
             each(lambda c, s: follower_terms(c, s)[0] / (2 * math.pi * c.cfb) / 1e6), "{:.0f}")
    out.line("gm3/(w Cfb) at 0.4 GHz", each(lambda c, s: follower_terms(c, s)[0] / (2 * math.pi * BAND_LOW * c.cfb)),
             "{:.3f}", "<= 0.3", lambda v: v <= 0.3)

    out.section("Stability, codes 0 and 31")
    short = {n: min(1 / c.rb + follower_terms(c, state)[0] for state in (bottom[n], top[n]))
             for n, c in corners.items()}
    out.line("output shorted: 1/Rb + g3 (mS)", {n: v * 1e3 for n, v in short.items()}, "{:.1f}", "> 0",
             lambda v: v > 0)
    out.line("Cg3 and Rg3 corner (MHz)", {n: 1 / (2 * math.pi * c.rg * c.cg3) / 1e6 for n, c in corners.items()},
             "{:.2f}", "<= 1.5", lambda v: v <= 1.5)

    out.section(f"Noise, code nearest r0, gamma {GAMMA:g}")
    shares = {n: noise_shares(corners[n], trimmed[n]) for n in names}
    for part in shares["tt"]:
        out.line(f"  share {part}", {n: s[part] for n, s in shares.items()}, "{:.3f}")
    out.line("F at 290 K", {n: 1 + sum(s.values()) for n, s in shares.items()})
    out.line("NF, excess times T/290 (dB)", {n: noise_figure(corners[n], s) for n, s in shares.items()},
             "{:.2f}", "<= 4.5", lambda v: v <= 4.5)

    out.section(f"Trim, ratio error in %, mismatch at tt, {SIGMAS:g} sigma")
    out.line("nearest code's error from r0",
             each(lambda c, s: (s["ratio"] / DESIGN["r0"] - 1) * 100), "{:+.2f}", "<= 5", lambda v: abs(v) <= 5)
    out.line("code range over the corners", each(lambda c, s: s["code"]), "{:d}", "8..23", lambda v: 8 <= v <= 23)
    trim = {"tt": trim_terms(corners["tt"], trimmed["tt"])}
    out.line("LSB of I_D4 (%)", {n: t["lsb"] * 100 for n, t in trim.items()})
    for part in trim["tt"]["random"]:
        out.line(f"  sigma: {part}", {n: t["random"][part] * 100 for n, t in trim.items()}, "{:.2f}")
    out.line(f"  random terms in quadrature, {SIGMAS:g} sigma", {n: t["random_total"] * 100 for n, t in trim.items()})
    for part in trim["tt"]["fixed"]:
        out.line(f"  {part}", {n: t["fixed"][part] * 100 for n, t in trim.items()}, "{:.2f}")
    out.line("total after trim", {n: t["total"] * 100 for n, t in trim.items()},
             "{:.2f}", "<= 5", lambda v: v <= 5)
    out.line("replica step at the comparator (mV/LSB)", {n: t["step"] * 1e3 for n, t in trim.items()}, "{:.2f}")
    out.line("untrimmed ratio error, M4 against its DAC diode", {n: t["untrimmed"] * 100 for n, t in trim.items()},
             "{:.1f}")

    out.section("Widths at tt from the schematic's current and gm/ID, code 15")
    derived = derived_widths(corners["tt"].n)
    for name, value in derived.items():
        drawn = width(DESIGN[name])
        print(f"  {name.upper()} W {value:7.1f} um   netlist {drawn:6.1f} um   ({value / drawn - 1:+.1%})")

    out.section("Area")
    mims = [DESIGN["cfb"], DESIGN["cg3"], DESIGN["cg4"], DESIGN["bleed_gate"]] + [DESIGN["cg3"]] * 3
    print(f"  MIM {sum(w * l for w, l in mims):.0f} um2")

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
    corners = {name: Corner(tables, name) for name in CORNERS}
    report(corners)
    return 0


if __name__ == "__main__":
    sys.exit(main())
