"""Predictions at the run's own conditions."""

from dataclasses import dataclass
from pathlib import Path

from . import circuit, lut, model
from . import sizing as sizingmod
from .errors import InputError

M4_TABLE = "pfet_01v8_lvt"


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


def m4_table(folder, cond):
    """M4's gm/ID table at the run's process and temperature."""
    temp = round(cond.temp_c)
    path = Path(folder) / lut.file_name(M4_TABLE, cond.process, temp)
    if temp != cond.temp_c or not path.is_file():
        command = f"arimul lut --out {folder} --corners {cond.process} --temps {temp} --devices {M4_TABLE}"
        reason = (f"missing, so M4 has no table at {cond.process} {cond.temp_c:g} C; the tables are made "
                  f"with `{command}`")
        if cond.process not in lut.KIT_CORNERS or temp not in lut.TEMPS or temp != cond.temp_c:
            reason += (f". Note that arimul lut builds only corners {', '.join(lut.KIT_CORNERS)} at "
                       f"{', '.join(str(t) for t in lut.TEMPS)} C")
        raise InputError(path, "table", reason)
    return lut.load_table(folder, M4_TABLE, cond.process, temp)


def capmult_op(sizing, cond, tables):
    """gM4 and M4's gate capacitance from the gm/ID tables in the folder tables. M4 is a diode at i_m4_a
    times the run's IBIAS scale, with its VSD equal to its VSG and its body on VIN."""
    m4 = sizing["devices"]["M4"]
    table = m4_table(tables, cond)
    width = sizingmod.total_width(m4)
    current = sizing["bias"]["i_m4_a"] * cond.ibias_scale

    # Solve the diode, VSG = f(ID at VSD = VSG)
    vsg = circuit.diode_vgs(circuit.Transistor("M4", table, width, m4["l"]), current)

    # Read the small-signal values there
    values = {q: table.at_vgs(q, m4["l"], vsg, vsg) * width for q in ("gm", "gds", "cgg")}
    op = CapmultOp(gm4=values["gm"], gds4=values["gds"], cgg4=values["cgg"], vsg4=vsg)
    if not (op.gm4 > 0 and op.cgg4 > 0 and op.gds4 >= 0):
        raise ValueError(f"{table.path}: implausible operating point {op}")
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
