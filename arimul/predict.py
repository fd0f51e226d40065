"""Predictions at the run's own conditions."""

from dataclasses import dataclass

from . import kit as kitmod
from . import model, render, spice
from . import sizing as sizingmod

OP_PRINTS = ("gm4_s", "gds4_s", "cgg4_f", "vsg4_v")


@dataclass(frozen=True)
class Conditions:
    process: str      # tt, ss, ff, ...
    temp_c: float     # degrees C
    vin: float        # V
    ibias_scale: float
    cap_corner: str   # nom, high, low


@dataclass(frozen=True)
class CapmultOp:
    gm4: float        # S, M4's transconductance
    gds4: float       # S
    cgg4: float       # F, M4's gate capacitance (all its units)
    vsg4: float       # V

    @property
    def gm_sense(self):
        """The diode's small-signal conductance, gM4 = gm + gds (VSB = 0): the paper's 1/Rc."""
        return self.gm4 + self.gds4


def capmult_op(sizing, cond, folder):
    """gM4 and M4's gate capacitance from a single-device ngspice op of M4 and M8 at cond, run in folder.
    The op stands in for the gm/ID tables, which are not built yet."""
    env = render.environment()
    d = sizing["devices"]
    deck = env.get_template("capmult_op.sp.j2").render(
        process=cond.process, temp_c=cond.temp_c, vin=cond.vin,
        i_m4=sizing["bias"]["i_m4_a"] * cond.ibias_scale,
        v_n1=round(cond.vin - sizing["operating_point"]["n1_below_vin_v"], 6),
        model_lib=kitmod.model_lib(sizing["kit"]), m4=d["M4"], m8=d["M8"])
    v = spice.run(deck, folder, OP_PRINTS, deck_name="capmult_op.sp")
    op = CapmultOp(gm4=v["gm4_s"], gds4=v["gds4_s"], cgg4=v["cgg4_f"], vsg4=v["vsg4_v"])
    if not (op.gm4 > 0 and op.cgg4 > 0 and op.gds4 >= 0):
        raise spice.SimulationError(f"{folder}: implausible operating point {op}")
    return op


@dataclass(frozen=True)
class CeqPrediction:
    kx: float
    cc2: float        # F, at the run's cap corner
    gm_sense: float   # S
    cx: float         # F, (1 + Kx) times M4's gate capacitance
    fp: float         # Hz

    def effective(self, f):
        return model.ceq_effective(self.kx, self.cc2, self.gm_sense, f, self.cx)


def ceq_prediction(sizing, cond, op):
    """Ceq and fp at cond, with Cc2 from the kit's MiM parameters at the run's cap corner."""
    kx = float(sizing["kx"])
    cc2 = sizingmod.cc2_nominal(sizing, cond.cap_corner)
    cx = (1 + kx) * op.cgg4
    return CeqPrediction(kx=kx, cc2=cc2, gm_sense=op.gm_sense, cx=cx,
                         fp=model.ceq_pole_hz(cc2, op.gm_sense, cx))
