"""Sizing file reader."""

from pathlib import Path

import yaml

from . import kit as kitmod
from .errors import InputError

REQUIRED = ("block", "kit", "kx", "bias", "devices", "operating_point")
OPTIONAL = ("figures", "predictions")
GROUPS = {"bias": ("ibias_a", "i_m4_a"), "operating_point": ("n1_below_vin_v",)}

TRANSISTOR = "transistor"
MIM = "mim"
RESISTOR = "resistor"
KEYS = {
    TRANSISTOR: ("model", "w", "l", "nf", "m"),
    MIM: ("model", "w", "l", "m"),
    RESISTOR: ("model", "w", "l", "segments"),
}

# Bounds of each model (m)
# A transistor's w_min is one finger's width and its w_max one instance's width over all its fingers. The
# kit's lvt models have no bin past 1.01 mm an instance and the native none past 0.101 mm, so ngspice stops
# with "could not find a valid modelname" there.
RANGES = {
    "sky130_fd_pr__pfet_01v8_lvt": {"kind": TRANSISTOR, "w_min": 0.42e-6, "w_max": 1e-3,
                                    "l_min": 0.35e-6, "l_max": 20e-6},
    "sky130_fd_pr__nfet_01v8_lvt": {"kind": TRANSISTOR, "w_min": 0.42e-6, "w_max": 1e-3,
                                    "l_min": 0.15e-6, "l_max": 20e-6},
    "sky130_fd_pr__nfet_03v3_nvt": {"kind": TRANSISTOR, "w_min": 0.42e-6, "w_max": 0.1e-3,
                                    "l_min": 0.5e-6, "l_max": 0.9e-6},
    "sky130_fd_pr__cap_mim_m3_1": {"kind": MIM, "w_min": 2e-6, "w_max": 30e-6, "l_min": 2e-6, "l_max": 30e-6},
    "sky130_fd_pr__res_xhigh_po": {"kind": RESISTOR, "w_min": 0.35e-6},
}
# Values this close to a bound, relative, are taken as on it
TOLERANCE = 1e-6
CAPMULT = {"M4": TRANSISTOR, "M8": TRANSISTOR, "Cc2": MIM}


def _num(path, field, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise InputError(path, field, f"expected a number, got {value!r}")
    if not value > 0 or value == float("inf"):
        raise InputError(path, field, f"must be a positive, finite number, got {value!r}")
    return float(value)


def _int(path, field, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise InputError(path, field, f"expected a whole number of at least 1, got {value!r}")
    return value


def _text(path, field, value):
    if not isinstance(value, str) or value == "":
        raise InputError(path, field, f"expected a text, got {value!r}")
    return value


def _mapping(path, field, value):
    if not isinstance(value, dict):
        raise InputError(path, field, f"expected a mapping, got {type(value).__name__}")
    return value


def _um(x):
    return f"{x * 1e6:.4g} um"


def _at_least(path, field, value, bound, what):
    if value < bound * (1 - TOLERANCE):
        raise InputError(path, field, f"{_um(value)} is below the model's {what}, {_um(bound)}")


def _at_most(path, field, value, bound, what):
    if value > bound * (1 + TOLERANCE):
        raise InputError(path, field, f"{_um(value)} is above the model's {what}, {_um(bound)}")


def device_kind(model):
    """'transistor', 'mim' or 'resistor' for a model this reader knows, else None."""
    r = RANGES.get(model)
    return r["kind"] if r else None


def _device(path, name, d, kit):
    field = f"devices.{name}"
    _mapping(path, field, d)

    # Find the model and its kind
    if "model" not in d:
        raise InputError(path, f"{field}.model", "missing field")
    model = _text(path, f"{field}.model", d["model"])
    if not kitmod.has_device(kit, model):
        raise InputError(path, f"{field}.model", f"device '{model}' is not in kit '{kit}' on this machine")
    r = RANGES.get(model)
    if r is None:
        raise InputError(path, f"{field}.model", f"no model range known for '{model}'")
    kind = r["kind"]

    # Check the keys of that kind
    for key in d:
        if key not in KEYS[kind]:
            raise InputError(path, f"{field}.{key}", f"unknown key for a {kind}")
    for key in KEYS[kind]:
        if key not in d:
            raise InputError(path, f"{field}.{key}", "missing field")
    w = _num(path, f"{field}.w", d["w"])
    l = _num(path, f"{field}.l", d["l"])

    # Hold the sizes to the model's range
    if kind == TRANSISTOR:
        nf = _int(path, f"{field}.nf", d["nf"])
        _int(path, f"{field}.m", d["m"])
        _at_least(path, f"{field}.w", w / nf, r["w_min"], "least finger width")
        _at_most(path, f"{field}.w", w, r["w_max"], "largest width an instance")
    elif kind == MIM:
        _int(path, f"{field}.m", d["m"])
        _at_least(path, f"{field}.w", w, r["w_min"], "least side")
        _at_most(path, f"{field}.w", w, r["w_max"], "largest side")
    else:
        _int(path, f"{field}.segments", d["segments"])
        _at_least(path, f"{field}.w", w, r["w_min"], "least width")
    if "l_min" in r:
        _at_least(path, f"{field}.l", l, r["l_min"], "least length")
    if "l_max" in r:
        _at_most(path, f"{field}.l", l, r["l_max"], "largest length")
    return kind


def validate(data, path="sizing"):
    """Check a parsed sizing as strictly as the specification and return it unchanged."""
    # Check the top-level keys
    _mapping(path, "(top)", data)
    for key in data:
        if key not in REQUIRED + OPTIONAL:
            raise InputError(path, key, "unknown key")
    for key in REQUIRED:
        if key not in data:
            raise InputError(path, key, "missing field")
    for key in OPTIONAL:
        if key in data:
            _mapping(path, key, data[key])

    # Check the block, kit, Kx and the bias
    _text(path, "block", data["block"])
    kit = _text(path, "kit", data["kit"])
    kitmod.kit_dir(kit, source=path)
    kx = _num(path, "kx", data["kx"])
    for group, keys in GROUPS.items():
        _mapping(path, group, data[group])
        for key in data[group]:
            if key not in keys:
                raise InputError(path, f"{group}.{key}", "unknown key")
        for key in keys:
            if key not in data[group]:
                raise InputError(path, f"{group}.{key}", "missing field")
            _num(path, f"{group}.{key}", data[group][key])

    # Check every device against its model
    devices = _mapping(path, "devices", data["devices"])
    kinds = {}
    for name, d in devices.items():
        kinds[name] = _device(path, name, d, kit)

    # Require the test cell's devices
    for name, kind in CAPMULT.items():
        if name not in devices:
            raise InputError(path, f"devices.{name}", "missing field (the capacitor-multiplier test cell draws it)")
        if kinds[name] != kind:
            raise InputError(path, f"devices.{name}.model", f"the test cell needs a {kind}, got a {kinds[name]}")

    # Hold Kx to the drawn M8/M4 ratio
    m4, m8 = devices["M4"], devices["M8"]
    ratio = (m8["w"] * m8["m"] / m8["l"]) / (m4["w"] * m4["m"] / m4["l"])
    if abs(ratio - kx) > 1e-9 * kx:
        raise InputError(path, "kx", f"Kx {kx:g} differs from the drawn M8/M4 ratio {ratio:g}")
    return data


def load(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as e:
        raise InputError(path, "(file)", f"cannot be read: {e.strerror}") from None
    except yaml.YAMLError as e:
        raise InputError(path, "(file)", f"not valid YAML: {e}") from None
    return validate(data, path)


def total_width(device):
    """Width of every finger of every instance (m)."""
    return device["w"] * device["m"]


def cc2_nominal(sizing, cap_corner="nom"):
    """Cc2 (F) as the kit's model gives it for the drawn MiM at a cap corner."""
    c = sizing["devices"]["Cc2"]
    return kitmod.mim_capacitance(sizing["kit"], c["w"], c["l"], cap_corner, c["m"])
