"""Sizing file reader."""

from pathlib import Path

import yaml

from . import kit as kitmod
from .errors import InputError

DEVICE_KEYS = {"model", "w", "l", "nf", "m"}
# W per finger and L bounds of the kit's models (m)
RANGES = {
    "sky130_fd_pr__pfet_01v8_lvt": {"w_min": 0.42e-6, "l_min": 0.35e-6, "l_max": 20e-6},
    "sky130_fd_pr__nfet_01v8_lvt": {"w_min": 0.42e-6, "l_min": 0.15e-6, "l_max": 20e-6},
    "sky130_fd_pr__nfet_03v3_nvt": {"w_min": 0.42e-6, "l_min": 0.5e-6, "l_max": 0.9e-6},
    "sky130_fd_pr__cap_mim_m3_1": {"w_min": 2e-6, "l_min": 2e-6, "w_max": 30e-6, "l_max": 30e-6},
}
CAPMULT = ("M4", "M8", "Cc2")


def _num(path, field, value, positive=True):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise InputError(path, field, f"expected a number, got {value!r}")
    if positive and value <= 0:
        raise InputError(path, field, f"must be positive, got {value!r}")
    return float(value)


def _int(path, field, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise InputError(path, field, f"expected a whole number of at least 1, got {value!r}")
    return value


def _device(path, name, d, kit):
    field = f"devices.{name}"
    if not isinstance(d, dict):
        raise InputError(path, field, "expected a mapping")
    for key in d:
        if key not in DEVICE_KEYS:
            raise InputError(path, f"{field}.{key}", "unknown key")
    model = d.get("model")
    if not isinstance(model, str) or not kitmod.has_device(kit, model):
        raise InputError(path, f"{field}.model", f"device '{model}' is not in kit '{kit}' on this machine")
    for key in ("w", "l"):
        if key not in d:
            raise InputError(path, f"{field}.{key}", "missing field")
        _num(path, f"{field}.{key}", d[key])
    _int(path, f"{field}.m", d.get("m"))
    if "nf" in d or not model.startswith("sky130_fd_pr__cap"):
        _int(path, f"{field}.nf", d.get("nf"))
    r = RANGES.get(model)
    if r is None:
        raise InputError(path, f"{field}.model", f"no model range known for '{model}'")
    w_finger = d["w"] / d.get("nf", 1)
    if w_finger < r["w_min"] * 0.9999 or d["l"] < r["l_min"] * 0.9999 or d["l"] > r["l_max"] * 1.0001:
        raise InputError(path, field, f"W per finger {w_finger:.3g} m or L {d['l']:.3g} m outside the model's range {r}")
    if "w_max" in r and d["w"] > r["w_max"] * 1.0001:
        raise InputError(path, f"{field}.w", f"{d['w']:.3g} m over the generator's {r['w_max']:.3g} m")


def validate(data, path="sizing"):
    """Check a parsed sizing as strictly as the specification and return it unchanged."""
    # Check the top-level keys
    if not isinstance(data, dict):
        raise InputError(path, "(top)", "expected a mapping")
    known = {"block", "kit", "kx", "bias", "operating_point", "devices"}
    for key in data:
        if key not in known:
            raise InputError(path, key, "unknown key")
    for key in known:
        if key not in data:
            raise InputError(path, key, "missing field")

    # Check the kit, Kx and the bias
    kit = data["kit"]
    kitmod.kit_dir(kit, source=path)
    kx = _num(path, "kx", data["kx"])
    for group, keys in (("bias", ("i_m4_a",)), ("operating_point", ("n1_below_vin_v",))):
        if not isinstance(data[group], dict):
            raise InputError(path, group, "expected a mapping")
        for key in data[group]:
            if key not in keys:
                raise InputError(path, f"{group}.{key}", "unknown key")
        for key in keys:
            if key not in data[group]:
                raise InputError(path, f"{group}.{key}", "missing field")
            _num(path, f"{group}.{key}", data[group][key])

    # Check every device against its model
    devices = data["devices"]
    if not isinstance(devices, dict):
        raise InputError(path, "devices", "expected a mapping")
    for name in CAPMULT:
        if name not in devices:
            raise InputError(path, f"devices.{name}", "missing field")
    for name, d in devices.items():
        _device(path, name, d, kit)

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


def cc2_nominal(sizing, cap_corner="nom"):
    """Cc2 (F) as the kit's model gives it for the drawn MiM at a cap corner."""
    c = sizing["devices"]["Cc2"]
    return kitmod.mim_capacitance(sizing["kit"], c["w"], c["l"], cap_corner, c["m"])
