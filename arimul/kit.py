"""Process kit access."""

import os
import re
from functools import lru_cache
from pathlib import Path

from .errors import InputError

MODEL_LIB = "libs.tech/combined/sky130.lib.spice"
CONTINUOUS = "libs.tech/combined/continuous"
CAP_CORNERS = ("nom", "high", "low")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(kit, source="kit"):
    """The kit's folder; refused when this machine does not have it."""
    d = pdk_root() / kit
    if not (d / MODEL_LIB).is_file():
        raise InputError(source, "kit", f"kit '{kit}' is not on this machine (no {d / MODEL_LIB})")
    return d


def model_lib(kit):
    return kit_dir(kit) / MODEL_LIB


@lru_cache(maxsize=4)
def _subckt_names(kit_path):
    names = set()
    pattern = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    for f in sorted((Path(kit_path) / CONTINUOUS).glob("models_*.spice")):
        names.update(m.group(1).lower() for m in pattern.finditer(f.read_text(errors="replace")))
    return frozenset(names)


def has_device(kit, name):
    return name.lower() in _subckt_names(str(kit_dir(kit)))


def _param(text, name, path):
    m = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^+}}]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.MULTILINE)
    if not m:
        raise InputError(path, name, "parameter not found in the kit's file")
    return float(m.group(1)) + float(m.group(2))


def mim_parameters(kit, cap_corner):
    """Area capacitance (F/m2) and width bias (m) of cap_mim_m3_1 at a cap corner ('nom', 'high', 'low').
    They are read from the kit's continuous/parameters_cap_*.spice with corner_factor = 1."""
    if cap_corner not in CAP_CORNERS:
        raise InputError("corner", "cap", f"'{cap_corner}' is not one of {', '.join(CAP_CORNERS)}")
    path = kit_dir(kit) / CONTINUOUS / f"parameters_cap_{cap_corner}.spice"
    text = path.read_text()
    ca_f_per_um2 = _param(text, "sw_cap_mim_ca", path)
    dw_m = _param(text, "sw_cap_mim_dw", path)
    return ca_f_per_um2 * 1e12, dw_m


def mim_capacitance(kit, w, l, cap_corner="nom", m=1):
    """Capacitance (F) of a cap_mim_m3_1 of drawn w x l (m), as the kit's model computes it:
    C = Ca (w + dW) (l + dW), times m."""
    ca, dw = mim_parameters(kit, cap_corner)
    return m * ca * (w + dw) * (l + dw)


def _res_parameters(kit, res_corner):
    if res_corner not in CAP_CORNERS:
        raise InputError("corner", "res", f"'{res_corner}' is not one of {', '.join(CAP_CORNERS)}")
    path = kit_dir(kit) / CONTINUOUS / f"parameters_res_{res_corner}.spice"
    text = path.read_text()
    return {name: _param(text, name, path)
            for name in ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res")}


def xhigh_po_resistance(kit, w, l, res_corner="nom", temp_c=27.0):
    """Resistance (ohm) of a res_xhigh_po of drawn w x l (m) at a res corner and temperature, as the kit's
    subcircuit computes it at low voltage: two heads and the body, each with its own temperature
    coefficients (tnom 25 C). The voltage coefficients are left out, and so is the poly CD shift of the FET
    corners, which is a few nm against widths of tenths of a micron."""
    p = _res_parameters(kit, res_corner)
    rs = p["sw_sky130_fd_pr__res_xhigh_po_rs"]
    w_um, l_um = w * 1e6, l * 1e6
    leff = l_um - 0.0592
    weff = w_um - 0.056
    crowding = 0.0672 * max(0.69 - w_um, 0.0)
    head = 188.2 / (weff - crowding + 1.41) * p["sw_poly_head_res"]
    body = rs * leff / (weff - crowding)
    dt = temp_c - 25.0
    body_tc = 1 + (-1.47e-3 - 5e-7 * rs) * dt + 2.7e-6 * dt ** 2
    head_tc = 1 + -4.3e-4 * dt + -1.3e-5 * dt ** 2
    return 2 * head * head_tc + body * body_tc
