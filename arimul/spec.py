"""Regulator specification reader."""

from pathlib import Path

import yaml

from . import kit as kitmod
from .errors import InputError

NUM = "number"
STR = "text"
BOOL = "true or false"
INT = "whole number"
DEVICE = "device"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_CORNERS = ("high", "low")

SCHEMA = {
    "block": STR,
    "kit": STR,
    "input": {"min_v": NUM, "max_v": NUM},
    "output": {"v": NUM},
    "load": {"min_a": NUM, "max_a": NUM, "cap_f": NUM, "esr_ohm": NUM},
    "reference": {"v": NUM},
    "devices": {
        "pass": DEVICE,
        "pass_min_l_um": NUM,
        "amplifier": {"input_pair": DEVICE, "loads": DEVICE},
        "follower": DEVICE,
        "divider": DEVICE,
        "compensation": DEVICE,
    },
    "limits": "limits",
    "corners": "corners",
}

ROW_KEYS = {"figure": STR, "min": NUM, "max": NUM, "unit": STR, "stretch": BOOL, "samples": INT, "at": "at"}
ROW_REQUIRED = ("figure",)
CORNER_KEYS = {"name": STR, "process": STR, "vdd": NUM, "temp": NUM, "res": STR, "cap": STR, "ibias_scale": NUM}
CORNER_REQUIRED = ("name", "process", "vdd", "temp", "ibias_scale")
AT_KEYS = ("temp", "vdd")


def _is_num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _check_type(path, field, value, kind):
    ok = {
        NUM: _is_num(value),
        STR: isinstance(value, str) and value != "",
        BOOL: isinstance(value, bool),
        INT: isinstance(value, int) and not isinstance(value, bool),
        DEVICE: isinstance(value, str) and value != "",
    }[kind]
    if not ok:
        raise InputError(path, field, f"expected a {kind}, got {value!r}")


def _walk(path, prefix, data, schema):
    if not isinstance(data, dict):
        raise InputError(path, prefix or "(top)", f"expected a mapping, got {type(data).__name__}")
    for key in data:
        if key not in schema:
            raise InputError(path, f"{prefix}{key}", "unknown key")
    for key, kind in schema.items():
        field = f"{prefix}{key}"
        if key not in data:
            raise InputError(path, field, "missing field")
        value = data[key]
        if isinstance(kind, dict):
            _walk(path, f"{field}.", value, kind)
        elif kind == "limits":
            _limits(path, field, value)
        elif kind == "corners":
            _corners(path, field, value)
        else:
            _check_type(path, field, value, kind)


def _at(path, field, value):
    if not isinstance(value, dict):
        raise InputError(path, field, "expected a mapping of temp and vdd lists")
    for key, items in value.items():
        if key not in AT_KEYS:
            raise InputError(path, f"{field}.{key}", "unknown key")
        if not isinstance(items, list) or not items or not all(_is_num(v) for v in items):
            raise InputError(path, f"{field}.{key}", "expected a list of numbers")


def _record(path, field, data, keys, required):
    """Check a flat mapping, with every key known and of its type and every required key present."""
    if not isinstance(data, dict):
        raise InputError(path, field, "expected a mapping")
    for key, value in data.items():
        if key not in keys:
            raise InputError(path, f"{field}.{key}", "unknown key")
        if keys[key] == "at":
            _at(path, f"{field}.at", value)
        else:
            _check_type(path, f"{field}.{key}", value, keys[key])
    for key in required:
        if key not in data:
            raise InputError(path, f"{field}.{key}", "missing field")


def _limits(path, field, rows):
    if not isinstance(rows, dict) or not rows:
        raise InputError(path, field, "expected a mapping of rows")
    for name, row in rows.items():
        rfield = f"{field}.{name}"
        _record(path, rfield, row, ROW_KEYS, ROW_REQUIRED)
        if "min" not in row and "max" not in row:
            raise InputError(path, f"{rfield}.max", "missing field: a row needs min or max")
        if "min" in row and "max" in row and row["min"] > row["max"]:
            raise InputError(path, f"{rfield}.min", f"inverted range: min {row['min']} > max {row['max']}")


def _corners(path, field, corners):
    if not isinstance(corners, list) or not corners:
        raise InputError(path, field, "expected a list of corners")
    names = set()
    for i, c in enumerate(corners):
        cfield = f"{field}[{i}]"
        _record(path, cfield, c, CORNER_KEYS, CORNER_REQUIRED)
        if c["process"] not in PROCESSES:
            raise InputError(path, f"{cfield}.process", f"'{c['process']}' is not one of {', '.join(PROCESSES)}")
        if ("res" in c) != ("cap" in c):
            raise InputError(path, f"{cfield}.res", "res and cap go together (both or neither)")
        for key in ("res", "cap"):
            if key in c and c[key] not in RC_CORNERS:
                raise InputError(path, f"{cfield}.{key}", f"'{c[key]}' is not one of {', '.join(RC_CORNERS)}")
        if c["ibias_scale"] <= 0:
            raise InputError(path, f"{cfield}.ibias_scale", "must be positive")
        if c["name"] in names:
            raise InputError(path, f"{cfield}.name", f"corner '{c['name']}' given twice")
        names.add(c["name"])


def _ranges(path, s):
    if not 0 < s["input"]["min_v"] < s["input"]["max_v"]:
        raise InputError(path, "input.min_v", f"inverted range: min_v {s['input']['min_v']} >= max_v {s['input']['max_v']}")
    if not 0 < s["load"]["min_a"] < s["load"]["max_a"]:
        raise InputError(path, "load.min_a", f"inverted range: min_a {s['load']['min_a']} >= max_a {s['load']['max_a']}")
    if not 0 < s["output"]["v"] < s["input"]["min_v"]:
        raise InputError(path, "output.v", "must lie between 0 and input.min_v (a regulator drops voltage)")
    if not 0 < s["reference"]["v"] < s["output"]["v"]:
        raise InputError(path, "reference.v", "must lie between 0 and output.v (the divider divides down)")
    for key in ("cap_f", "esr_ohm"):
        if s["load"][key] <= 0:
            raise InputError(path, f"load.{key}", "must be positive")
    if s["devices"]["pass_min_l_um"] <= 0:
        raise InputError(path, "devices.pass_min_l_um", "must be positive")


def _devices(path, s):
    kitmod.kit_dir(s["kit"], source=path)
    d = s["devices"]
    named = {
        "devices.pass": d["pass"],
        "devices.amplifier.input_pair": d["amplifier"]["input_pair"],
        "devices.amplifier.loads": d["amplifier"]["loads"],
        "devices.follower": d["follower"],
        "devices.divider": d["divider"],
        "devices.compensation": d["compensation"],
    }
    for field, name in named.items():
        if not kitmod.has_device(s["kit"], name):
            raise InputError(path, field, f"device '{name}' is not in kit '{s['kit']}' on this machine")


def validate(data, path="spec"):
    """Check a parsed specification and return it unchanged, or raise InputError naming the field."""
    _walk(path, "", data, SCHEMA)
    _ranges(path, data)
    _devices(path, data)
    return data


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise InputError(path, "(file)", f"cannot be read: {e.strerror}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise InputError(path, "(file)", f"not valid YAML: {e}") from None
    return validate(data, path)
