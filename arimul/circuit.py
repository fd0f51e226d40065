"""LDO operating point from the gm/ID tables"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import kit as kitmod
from . import lut
from . import model
from .errors import InputError

# Devices of the LDO and the table each one reads
TRANSISTORS = {
    "M1": "nfet_01v8_lvt", "M2": "nfet_01v8_lvt",
    "M3": "pfet_01v8_lvt", "M4": "pfet_01v8_lvt", "M7": "pfet_01v8_lvt", "M8": "pfet_01v8_lvt",
    "M5": "nfet_01v8_lvt", "M6": "nfet_01v8_lvt", "M5C": "nfet_01v8_lvt", "M6C": "nfet_01v8_lvt",
    "M9": "nfet_01v8_lvt", "M11": "nfet_01v8_lvt", "M14": "nfet_01v8_lvt", "M16": "nfet_01v8_lvt",
    "M10": "nfet_03v3_nvt",
    "M12": "pfet_01v8_lvt_10um", "M13": "nfet_01v8_lvt", "M15": "nfet_01v8_lvt",
    "Mp": "pfet_01v8_lvt_10um",
}
# Lowest drain-source voltage the tables hold (V)
VDS_FLOOR = 0.05
# Bisection steps of the inner solves, and the width at which they stop
STEPS = 40
TOLERANCE = 1e-9
# Highest source-to-body voltage the lvt tables hold (V)
VSB_CEILING = 0.6


@dataclass(frozen=True)
class Conditions:
    process: str          # tt, ss or ff: the corners the tables hold
    temp_c: float
    vin: float
    ibias_scale: float = 1.0
    res_corner: str = "nom"
    cap_corner: str = "nom"

    @property
    def name(self):
        return f"{self.process} {self.temp_c:g} C, VIN {self.vin:g} V"


class Tables:
    """The tables of one folder, loaded once each."""

    def __init__(self, folder, kit="sky130A"):
        self.folder = folder
        self.kit = kit
        self._cache = {}

    def get(self, device, corner, temp):
        key = (device, corner, int(round(temp)))
        if key not in self._cache:
            self._cache[key] = lut.load_table(self.folder, device, corner, int(round(temp)), kit=self.kit)
        return self._cache[key]


@dataclass
class Transistor:
    name: str
    table: object
    width: float          # m, every finger of every instance
    length: float

    def current(self, vgs, vds, vsb=0.0):
        return self.table.at_vgs("id", self.length, vgs, max(vds, VDS_FLOOR), vsb) * self.width

    def vgs(self, current, vds, vsb=0.0):
        return self.table.vgs_for_id(current / self.width, self.length, max(vds, VDS_FLOOR), vsb)

    def small_signal(self, vgs, vds, vsb=0.0):
        values = {q: self.table.at_vgs(q, self.length, vgs, max(vds, VDS_FLOOR), vsb) * self.width
                  for q in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")}
        values["vgs"], values["vds"], values["vsb"] = vgs, vds, vsb
        return values


def _bisect(function, low, high, what):
    """Root of a function that changes sign between low and high (regula falsi, Illinois variant)."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ValueError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    side = 0
    for _ in range(STEPS):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0 or abs(high - low) < TOLERANCE:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
        if abs(f_middle) < 1e-15:
            return middle
    return (low * f_high - high * f_low) / (f_high - f_low)


def diode_vgs(device, current, vsb=0.0, start=0.5, steps=30):
    """VGS of a diode-connected device (its VDS equals its VGS); refused when it does not settle."""
    vgs = start
    for _ in range(steps):
        new = device.vgs(current, vgs, vsb)
        if abs(new - vgs) < 1e-7:
            return new
        vgs = new
    raise ValueError(f"{device.name}: diode VGS did not settle in {steps} steps (last {vgs:.6f} V)")


@dataclass
class OperatingPoint:
    conditions: Conditions
    load: float
    vout: float
    nodes: dict
    currents: dict
    devices: dict = field(default_factory=dict)
    regulating: bool = True
    note: str = ""

    @property
    def iq(self):
        """Everything drawn from VIN but the load."""
        return self.currents["vin"] - self.load


class Ldo:
    """The LDO of a sizing file, evaluated from the tables at given conditions."""

    def __init__(self, sizing, tables, spec):
        self.sizing = sizing
        self.tables = tables
        self.spec = spec
        self.kit = sizing["kit"]
        self.kx = float(sizing["kx"])
        self.ibias = float(sizing["bias"]["ibias_a"])
        self.vref = float(spec["reference"]["v"])
        self.vout_target = float(spec["output"]["v"])
        self.cl = float(spec["load"]["cap_f"])
        d = sizing["devices"]
        self.beta = d["Rf2"]["segments"] / (d["Rf1"]["segments"] + d["Rf2"]["segments"])

    # ---- devices and passives at a condition ----

    def transistor(self, name, cond):
        spec = self.sizing["devices"][name]
        table = self.tables.get(TRANSISTORS[name], cond.process, cond.temp_c)
        return Transistor(name, table, spec["w"] * spec["m"], spec["l"])

    def divider_resistance(self, cond, temperature_coefficient=True):
        d = self.sizing["devices"]
        unit = d["Rf1"]
        segments = d["Rf1"]["segments"] + d["Rf2"]["segments"]
        temp = cond.temp_c if temperature_coefficient else 25.0
        return segments * kitmod.xhigh_po_resistance(self.kit, unit["w"], unit["l"], cond.res_corner, temp)

    def mim(self, name, cond):
        c = self.sizing["devices"][name]
        return kitmod.mim_capacitance(self.kit, c["w"], c["l"], cond.cap_corner, c["m"])

    # ---- DC ----

    def bias(self, cond):
        """IBIAS at the corner's scale (A) and the VGS of its diode M14, which M9, M11 and M16 share."""
        ib = self.ibias * cond.ibias_scale
        m14 = self.transistor("M14", cond)
        return ib, diode_vgs(m14, ib)

    def dynamic_sink(self, cond, ng, nd, vgs_bias):
        """The dynamic sink's current (A) and its middle node: M13, driven by nd, under the limiting
        device M16 on the bias line."""
        m13, m16 = self.transistor("M13", cond), self.transistor("M16", cond)
        if nd <= 0:
            return 0.0, 0.0
        top = max(min(ng - VDS_FLOOR, vgs_bias), VDS_FLOOR)

        def mismatch(ns):
            return m13.current(nd, ns) - m16.current(vgs_bias - ns, ng - ns, min(ns, VSB_CEILING))
        if top <= VDS_FLOOR or mismatch(VDS_FLOOR) >= 0:
            ns = VDS_FLOOR
        elif mismatch(top) <= 0:
            ns = top
        else:
            ns = _bisect(mismatch, VDS_FLOOR, top, "dynamic sink node")
        return m13.current(nd, ns), ns

    def buffer_sink(self, cond, ng, vgs_bias):
        """The current the sinks draw from ng (A): the static mirror and the dynamic one behind the sense
        device, whose gate is ng. Returns (total, sense current, nd, ns)."""
        m11, m12, m15 = self.transistor("M11", cond), self.transistor("M12", cond), self.transistor("M15", cond)
        vsg = cond.vin - ng
        sense, nd = 0.0, 0.0
        if vsg > 0:
            top = min(cond.vin, 1.8) - VDS_FLOOR

            def mismatch(v):
                return m15.current(v, v) - m12.current(vsg, cond.vin - v)
            if mismatch(0.0) >= 0:
                nd = 0.0
            elif mismatch(top) <= 0:
                nd = top
            else:
                nd = _bisect(mismatch, 0.0, top, "sense diode node")
            sense = m15.current(nd, nd) if nd > 0 else 0.0
        dynamic, ns = self.dynamic_sink(cond, ng, nd, vgs_bias)
        return m11.current(vgs_bias, ng) + dynamic, sense, nd, ns

    def follower_gate(self, cond, ng, sink):
        """n1 for the native follower to carry sink into ng."""
        m10 = self.transistor("M10", cond)
        return ng + m10.vgs(sink, cond.vin - ng, ng)

    def pass_gate(self, cond, current, vout):
        """The pass gate's voltage for a current; refused below the tables' floor, where the buffer's sinks
        have no headroom left."""
        mp = self.transistor("Mp", cond)
        ng = cond.vin - mp.vgs(current, cond.vin - vout)
        if ng < VDS_FLOOR:
            raise ValueError(f"Mp: {current * 1e3:.3g} mA at VSD {cond.vin - vout:.3f} V needs its gate at "
                             f"{ng:.3f} V, below the {VDS_FLOOR:g} V the buffer's sinks can reach, at {cond.name}")
        return ng

    def amplifier(self, cond, n1, vgs_bias):
        """Balance the amplifier for n1: the pair's split, the mirrors and the cascodes. Returns the
        input offset FB - VREF (V), node voltages and currents, or raises ValueError when n1 is out of
        the amplifier's reach."""
        m1, m2 = self.transistor("M1", cond), self.transistor("M2", cond)
        m3, m4 = self.transistor("M3", cond), self.transistor("M4", cond)
        m7, m8 = self.transistor("M7", cond), self.transistor("M8", cond)
        m5, m6 = self.transistor("M5", cond), self.transistor("M6", cond)
        m5c, m6c = self.transistor("M5C", cond), self.transistor("M6C", cond)
        m9 = self.transistor("M9", cond)
        vin, vref = cond.vin, self.vref

        def branch(share):
            """Everything that follows from the tail current's split share (I2 / I9)."""
            tail = 0.15
            for _ in range(6):
                itail = m9.current(vgs_bias, tail)
                i1, i2 = itail * (1 - share), itail * share
                vsg3 = diode_vgs(m3, i1)
                n2 = vin - vsg3
                tail = vref - m1.vgs(i1, n2 - tail, tail)
            vsg4 = diode_vgs(m4, i2)
            nb = vin - vsg4

            # fold M7 through the cascoded M5 diode; both cascode gates are on VREF
            n3, n5 = 0.5, 0.2
            for _ in range(40):
                i7 = m7.current(vsg3, vin - n3)
                n5_new = min(vref - m5c.vgs(i7, n3 - n5, n5), VSB_CEILING)
                n3_new = m5.vgs(i7, n5_new)
                done = abs(n5_new - n5) < 1e-7 and abs(n3_new - n3) < 1e-7
                n3, n5 = n3_new, n5_new
                if done:
                    break
            i7 = m7.current(vsg3, vin - n3)
            i8 = m8.current(vsg4, vin - n1)

            # M6 and its cascode share one current
            def mismatch(n6):
                return m6.current(n3, n6) - m6c.current(vref - n6, n1 - n6, n6)
            high = min(n1, vref, VSB_CEILING) - 1e-4
            if mismatch(VDS_FLOOR) >= 0:
                n6 = VDS_FLOOR
            elif mismatch(high) <= 0:
                n6 = high
            else:
                n6 = _bisect(mismatch, VDS_FLOOR, high, "M6 cascode node")
            i6 = m6.current(n3, n6)
            return dict(tail=tail, itail=itail, i1=i1, i2=i2, n2=n2, nb=nb, n3=n3, n5=n5, n6=n6,
                        i7=i7, i8=i8, i6=i6, vsg3=vsg3, vsg4=vsg4)

        low, high = 0.02, 0.98
        if branch(low)["i8"] - branch(low)["i6"] > 0:
            raise ValueError(f"n1 {n1:.3f} V is above the amplifier's reach at {cond.name}")
        if branch(high)["i8"] - branch(high)["i6"] < 0:
            raise ValueError(f"n1 {n1:.3f} V is below the amplifier's reach at {cond.name}")
        share = _bisect(lambda s: branch(s)["i8"] - branch(s)["i6"], low, high, "amplifier balance")
        b = branch(share)
        vgs1 = m1.vgs(b["i1"], b["n2"] - b["tail"], b["tail"])
        vgs2 = m2.vgs(b["i2"], b["nb"] - b["tail"], b["tail"])
        b["share"] = share
        b["offset"] = vgs2 - vgs1
        return b

    def operating_point(self, cond, load):
        """The regulating operating point at a load current (A): VOUT from the amplifier's offset."""
        ib, vgs_bias = self.bias(cond)
        rdiv = self.divider_resistance(cond)
        vout = self.vout_target
        for _ in range(3):
            ipass = load + vout / rdiv
            ng = self.pass_gate(cond, ipass, vout)
            sink, sense, nd, ns = self.buffer_sink(cond, ng, vgs_bias)
            n1 = self.follower_gate(cond, ng, sink)
            amp = self.amplifier(cond, n1, vgs_bias)
            vout_new = (self.vref + amp["offset"]) / self.beta
            if abs(vout_new - vout) < 1e-6:
                vout = vout_new
                break
            vout = vout_new
        nodes = dict(vout=vout, ng=ng, n1=n1, nd=nd, ns=ns, fb=self.vref + amp["offset"],
                     **{k: amp[k] for k in ("tail", "n2", "nb", "n3", "n5", "n6")})
        currents = dict(ibias=ib, tail=amp["itail"], m1=amp["i1"], m2=amp["i2"], m7=amp["i7"], m8=amp["i8"],
                        m6=amp["i6"], sink=sink, sense=sense, divider=vout / rdiv, passing=ipass)
        currents["vin"] = ib + amp["itail"] + amp["i7"] + amp["i8"] + sink + sense + ipass
        op = OperatingPoint(cond, load, vout, nodes, currents)
        op.devices = self._small_signal(cond, op, vgs_bias)
        return op

    def _small_signal(self, cond, op, vgs_bias):
        n, vin, vref = op.nodes, cond.vin, self.vref
        c = op.currents
        t = lambda name: self.transistor(name, cond)
        bias = {
            "M1": (vref - n["tail"], n["n2"] - n["tail"], n["tail"]),
            "M2": (n["fb"] - n["tail"], n["nb"] - n["tail"], n["tail"]),
            "M3": (vin - n["n2"], vin - n["n2"], 0.0),
            "M4": (vin - n["nb"], vin - n["nb"], 0.0),
            "M7": (vin - n["n2"], vin - n["n3"], 0.0),
            "M8": (vin - n["nb"], vin - n["n1"], 0.0),
            "M5": (n["n3"], n["n5"], 0.0),
            "M6": (n["n3"], n["n6"], 0.0),
            "M5C": (vref - n["n5"], n["n3"] - n["n5"], n["n5"]),
            "M6C": (vref - n["n6"], n["n1"] - n["n6"], n["n6"]),
            "M9": (vgs_bias, n["tail"], 0.0),
            "M11": (vgs_bias, n["ng"], 0.0),
            "M14": (vgs_bias, vgs_bias, 0.0),
            "M10": (n["n1"] - n["ng"], vin - n["ng"], n["ng"]),
            "M12": (vin - n["ng"], vin - n["nd"], 0.0),
            "M13": (n["nd"], n["ns"], 0.0),
            "M16": (vgs_bias - n["ns"], n["ng"] - n["ns"], min(n["ns"], VSB_CEILING)),
            "M15": (n["nd"], n["nd"], 0.0),
            "Mp": (vin - n["ng"], vin - op.vout, 0.0),
        }
        devices = {}
        for name, (vgs, vds, vsb) in bias.items():
            if name in ("M12", "M13", "M15", "M16") and c["sense"] <= 0:
                devices[name] = {q: 0.0 for q in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")}
                continue
            devices[name] = t(name).small_signal(vgs, vds, vsb)
        return devices

    # ---- small signal ----

    def loop_parameters(self, op, split_input=True):
        """LoopParameters of the paper's model at an operating point (SI)."""
        cond, d = op.conditions, op.devices
        rdiv = self.divider_resistance(cond)
        m6, m6c = d["M6"], d["M6C"]
        r6 = 1 / m6["gds"]
        r6c = 1 / m6c["gds"]
        cascode = r6 + r6c + (m6c["gm"] + m6c["gmb"]) * r6 * r6c
        ro1 = 1 / (d["M8"]["gds"] + 1 / cascode)
        gm_sense = d["M15"]["gm"] + d["M15"]["gds"]
        mirror = d["M13"]["gm"] / gm_sense if gm_sense > 0 else 0.0
        m13, m16 = d["M13"], d["M16"]
        stack = m13["gds"] + m16["gm"] + m16["gmb"] + m16["gds"]
        if stack > 0:
            gm_dyn = mirror * d["M12"]["gm"] * (m16["gm"] + m16["gmb"] + m16["gds"]) / stack
            g_stack = m13["gds"] * m16["gds"] / stack
        else:
            gm_dyn = g_stack = 0.0
        z = self.sizing["devices"]
        rz = kitmod.xhigh_po_resistance(self.kit, z["Rz"]["w"], z["Rz"]["l"], cond.res_corner, cond.temp_c) \
            * z["Rz"]["segments"]
        cz = self.mim("Cz", cond) + d["M13"]["cgg"]
        return model.LoopParameters(
            gm2=d["M2"]["gm"],
            ro1=ro1,
            c1=d["M8"]["cdd"] + d["M6C"]["cdd"] + d["M10"]["cgd"] + 0.1 * d["M10"]["cgs"],
            gmp=d["Mp"]["gm"],
            rl=1 / (1 / rdiv + d["Mp"]["gds"]),
            cl=self.cl,
            cc=self.mim("Cc", cond),
            gm3=d["M3"]["gm"] + d["M3"]["gds"],
            kx=self.kx,
            beta=self.beta,
            cc2=self.mim("Cc2", cond),
            gm4=d["M4"]["gm"] + d["M4"]["gds"],
            cx=d["M4"]["cgg"] + d["M8"]["cgg"] + d["M2"]["cdd"],
            cb=self.mim("Cb", cond),
            cn2=d["M3"]["cgg"] + d["M7"]["cgg"] + d["M1"]["cdd"],
            split_input=split_input,
            gm10=d["M10"]["gm"],
            g_ng=d["M10"]["gm"] + d["M10"]["gmb"] + d["M10"]["gds"] + d["M11"]["gds"] + g_stack,
            c_ng=d["Mp"]["cgg"] - d["Mp"]["cgd"] + d["M12"]["cgg"] + d["M10"]["cgs"] + d["M11"]["cdd"]
            + d["M16"]["cdd"],
            cgd_p=d["Mp"]["cgd"],
            gm_dyn=gm_dyn,
            w_dyn=1 / (rz * cz) if cz > 0 else math.inf,
        )
