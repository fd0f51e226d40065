"""gm/ID tables"""

import argparse
import bisect
import concurrent.futures
import json
import os
import sys
import time
import zipfile
import zlib
from pathlib import Path

import numpy as np

from . import kit as kitmod
from .errors import InputError, OutOfTable
from .fileio import replace_atomic
from .spice import SimulationError, run

FORMAT = 1
KIT = "sky130A"
CORNERS = ("tt", "ss", "ff")
# Every FET corner of the kit; the default tables are the three the specification's corners use
KIT_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
AXES = ("l", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth")
UNITS = {"id": "A/m", "gm": "S/m", "gds": "S/m", "gmb": "S/m", "cgg": "F/m", "cgs": "F/m", "cgd": "F/m",
         "cdd": "F/m", "vth": "V", "l": "m", "vsb": "V", "vds": "V", "vgs": "V"}
VDS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.7, 1.8)

# Device grids (SI), with vgs swept as (start, stop, step). The pfet's voltages are magnitudes, so its vgs
# is VSG, vds is VSD and vsb is VBS.
NFET_01V8_LVT = {
    "model": "sky130_fd_pr__nfet_01v8_lvt",
    "polarity": "n",
    "w": 2e-6,
    "nf": 1,
    "l": (0.15e-6, 0.25e-6, 0.5e-6, 0.75e-6, 1e-6, 2e-6, 4e-6, 8e-6),
    "vgs": (0.0, 1.8, 0.01),
    "vds": VDS,
    "vsb": (0.0, 0.2, 0.4, 0.6),
}
PFET_01V8_LVT = {
    "model": "sky130_fd_pr__pfet_01v8_lvt",
    "polarity": "p",
    "w": 2e-6,
    "nf": 1,
    "l": (0.35e-6, 0.5e-6, 0.75e-6, 1e-6, 1.5e-6, 2e-6, 4e-6, 8e-6),
    "vgs": (0.0, 1.8, 0.01),
    "vds": VDS,
    "vsb": (0.0, 0.4),
}
# The pass device and its sense copy: wide fingers, whose off current per width is well below a 2 um
# finger's (edge leakage), so they get a table of their own
PFET_01V8_LVT_10UM = {
    "model": "sky130_fd_pr__pfet_01v8_lvt",
    "polarity": "p",
    "w": 10e-6,
    "nf": 1,
    "l": (0.5e-6, 0.75e-6, 1e-6, 1.5e-6, 2e-6),
    "vgs": (0.0, 1.8, 0.01),
    "vds": VDS,
    "vsb": (0.0,),
}
NFET_03V3_NVT = {
    "model": "sky130_fd_pr__nfet_03v3_nvt",
    "polarity": "n",
    "w": 2e-6,
    "nf": 1,
    "l": (0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6, 0.9e-6),
    "vgs": (-0.8, 1.8, 0.01),
    "vds": VDS,
    "vsb": (0.0, 0.45, 0.9, 1.35, 1.8),
}
DEVICES = {
    "nfet_01v8_lvt": NFET_01V8_LVT,
    "pfet_01v8_lvt": PFET_01V8_LVT,
    "pfet_01v8_lvt_10um": PFET_01V8_LVT_10UM,
    "nfet_03v3_nvt": NFET_03V3_NVT,
}

# Instance vectors saved from ngspice. The overlap and junction terms complete the caps.
RAW = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "cgso", "cgdo", "cgbo", "capbd")
# Sweep axes must match the grid to this (V)
AXIS_TOLERANCE = 1e-6
# gm/ID within this fraction of its peak is taken as the weak-inversion plateau
PLATEAU = 1e-4
# Look-ups this close to a bound are taken as on it (m for L, V otherwise)
BOUND_TOLERANCE = {"l": 1e-12, "vsb": 1e-9, "vds": 1e-9, "vgs": 1e-9}


def vgs_axis(grid):
    start, stop, step = grid["vgs"]
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)


def grid_axes(grid):
    return {"l": np.array(grid["l"], float), "vsb": np.array(grid["vsb"], float),
            "vds": np.array(grid["vds"], float), "vgs": vgs_axis(grid)}


def temp_tag(temp):
    t = int(round(temp))
    return f"m{-t}" if t < 0 else str(t)


def file_name(device, corner, temp):
    return f"{device}_{corner}_{temp_tag(temp)}.npz"


def device_key(name):
    """The short key of a device given either as key or as full model name."""
    for key, grid in DEVICES.items():
        if name in (key, grid["model"]):
            return key
    raise InputError("device", "device", f"'{name}' has no table; known: {', '.join(DEVICES)}")


def _um(value):
    return f"{value * 1e6:.4g} um"


def _volt(value):
    return f"{value:.4g} V"


class Table:
    """One device at one corner and temperature, per unit width, on axes [L, VSB, VDS, VGS]."""

    def __init__(self, meta, axes, data, path="table"):
        self.meta = meta
        self.axes = axes
        self.data = data
        self.path = str(path)
        self.kit = meta["kit"]
        self.device = meta["device"]
        self.model = meta["model"]
        self.polarity = meta["polarity"]
        self.corner = meta["corner"]
        self.temp = meta["temp"]
        self.w = meta["w"]
        self.nf = meta["nf"]
        self.note = meta.get("note", "")
        self._lists = {}

    @classmethod
    def load(cls, path, device=None, corner=None, temp=None, kit=KIT):
        """Read a table; refuse a missing, corrupt or foreign file with InputError."""
        path = Path(path)
        if not path.is_file():
            raise InputError(path, "table", "no such file")

        # Read every array
        if not zipfile.is_zipfile(path):
            raise InputError(path, "table", "not an .npz table (no zip archive)")
        try:
            with np.load(path, allow_pickle=False) as z:
                arrays = {name: z[name] for name in z.files}
        except (zipfile.BadZipFile, zlib.error, OSError, ValueError, EOFError, KeyError) as e:
            raise InputError(path, "table", f"not a readable .npz table ({e})") from None

        # Check the metadata
        for name in ("meta",) + AXES + QUANTITIES:
            if name not in arrays:
                raise InputError(path, name, "array missing")
        try:
            meta = json.loads(str(arrays["meta"]))
        except ValueError:
            raise InputError(path, "meta", "not JSON") from None
        if not isinstance(meta, dict):
            raise InputError(path, "meta", "not a mapping")
        for field, kind in (("format", int), ("kit", str), ("device", str), ("model", str), ("polarity", str),
                            ("corner", str), ("temp", (int, float)), ("w", float), ("nf", int)):
            if field not in meta:
                raise InputError(path, field, "missing from the metadata")
            if not isinstance(meta[field], kind) or isinstance(meta[field], bool):
                raise InputError(path, field, f"unexpected value {meta[field]!r} in the metadata")
        if meta["format"] != FORMAT:
            raise InputError(path, "format", f"version {meta['format']}, this tool reads version {FORMAT}")
        if meta["kit"] != kit:
            raise InputError(path, "kit", f"table is for kit '{meta['kit']}', expected '{kit}'")
        if device is not None and meta["device"] != device_key(device):
            raise InputError(path, "device", f"table is for {meta['model']}, expected {device}")
        if corner is not None and meta["corner"] != corner:
            raise InputError(path, "corner", f"table is for corner {meta['corner']}, expected {corner}")
        if temp is not None and temp_tag(meta["temp"]) != temp_tag(temp):
            raise InputError(path, "temp", f"table is for {meta['temp']} C, expected {temp} C")

        # Check axes and quantities
        axes = {}
        for name in AXES:
            a = np.asarray(arrays[name], dtype=float)
            if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)) or np.any(np.diff(a) <= 0):
                raise InputError(path, name, "axis is not a finite, increasing list of values")
            axes[name] = a
        shape = tuple(axes[name].size for name in AXES)
        data = {}
        for name in QUANTITIES:
            a = arrays[name]
            if a.shape != shape:
                raise InputError(path, name, f"shape {a.shape}, expected {shape} from the axes")
            if not np.all(np.isfinite(a)):
                raise InputError(path, name, "holds NaN or infinite values")
            data[name] = a
        return cls(meta, axes, data, path)

    def save(self, path):
        """Write the table whole: a temporary file in the same folder, then a rename."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays = {"meta": np.array(json.dumps(self.meta, sort_keys=True))}
        arrays.update({name: np.asarray(self.axes[name], dtype=np.float64) for name in AXES})
        arrays.update({name: np.asarray(self.data[name], dtype=np.float32) for name in QUANTITIES})
        replace_atomic(path, lambda f: np.savez_compressed(f, **arrays))
        self.path = str(path)
        return path

    def label(self, axis):
        if self.polarity == "p":
            return {"l": "L", "vgs": "VSG", "vds": "VSD", "vsb": "VBS"}[axis]
        return {"l": "L", "vgs": "VGS", "vds": "VDS", "vsb": "VSB"}[axis]

    def _value(self, axis, value):
        return _um(value) if axis == "l" else _volt(value)

    def _where(self, l, vds, vsb):
        return f"at L {_um(l)}, {self.label('vds')} {_volt(vds)}, {self.label('vsb')} {_volt(vsb)}"

    def _refuse(self, field, reason):
        raise OutOfTable(self.path, field, f"{self.model}: {reason}")

    def _weights(self, axis, value, field):
        """Indices and weights of the grid points around value; outside the table is refused."""
        a = self._lists.get(axis)
        if a is None:
            a = self._lists[axis] = [float(v) for v in self.axes[axis]]
        tol = BOUND_TOLERANCE[axis]
        if value < a[0] - tol:
            self._refuse(field, f"{self.label(axis)} {self._value(axis, value)} below the table's "
                                f"{self._value(axis, a[0])}")
        if value > a[-1] + tol:
            self._refuse(field, f"{self.label(axis)} {self._value(axis, value)} above the table's "
                                f"{self._value(axis, a[-1])}")
        if len(a) == 1:
            return ((0, 1.0),)
        value = min(max(value, a[0]), a[-1])
        i = min(max(bisect.bisect_right(a, value) - 1, 0), len(a) - 2)
        span = a[i + 1] - a[i]
        t = (value - a[i]) / span
        if t <= tol / span:
            return ((i, 1.0),)
        if t >= 1 - tol / span:
            return ((i + 1, 1.0),)
        return ((i, 1.0 - t), (i + 1, t))

    def _curve(self, quantity, l, vds, vsb, field=None):
        """The quantity against VGS, interpolated in L, VDS and VSB."""
        field = field or quantity
        if quantity not in self.data:
            self._refuse(field, f"no quantity '{quantity}'; the table holds {', '.join(QUANTITIES)}")
        stored = self.data[quantity]
        curve = np.zeros(self.axes["vgs"].size)
        for il, wl in self._weights("l", l, field):
            for ib, wb in self._weights("vsb", vsb, field):
                for iv, wv in self._weights("vds", vds, field):
                    curve += wl * wb * wv * stored[il, ib, iv].astype(np.float64)
        return curve

    def at_vgs(self, quantity, l, vgs, vds, vsb=0.0):
        """Quantity at a bias point, interpolated linearly in VGS, L, VDS and VSB."""
        if quantity not in self.data:
            self._refuse(quantity, f"no quantity '{quantity}'; the table holds {', '.join(QUANTITIES)}")
        stored = self.data[quantity]
        wl = self._weights("l", l, quantity)
        wb = self._weights("vsb", vsb, quantity)
        wv = self._weights("vds", vds, quantity)
        wg = self._weights("vgs", vgs, quantity)
        total = 0.0
        for il, a in wl:
            for ib, b in wb:
                for iv, c in wv:
                    row = stored[il, ib, iv]
                    for k, d in wg:
                        total += a * b * c * d * float(row[k])
        return total

    def _falling_gm_id(self, l, vds, vsb, field):
        gm = self._curve("gm", l, vds, vsb, field)
        current = self._curve("id", l, vds, vsb, field)
        ratio = np.full_like(gm, -np.inf)
        np.divide(gm, current, out=ratio, where=current > 0)

        # Start at the top of the weak-inversion plateau and follow the fall up to the first rise
        start = int(np.flatnonzero(ratio >= ratio.max() * (1 - PLATEAU))[-1])
        stop = start
        while stop + 1 < ratio.size and ratio[stop + 1] < ratio[stop]:
            stop += 1
        if stop == start:
            self._refuse(field, f"gm/ID does not fall with {self.label('vgs')} {self._where(l, vds, vsb)}")
        return ratio[start:stop + 1], self.axes["vgs"][start:stop + 1]

    def vgs_for_gm_id(self, gm_id, l, vds, vsb=0.0, field="vgs"):
        """VGS (V) giving gm_id (S/A) at L, VDS and VSB.

        gm/ID is inverted from the top of its weak-inversion plateau up to the first VGS where it stops
        falling. The plateau ends at the last VGS where gm/ID lies within PLATEAU of its peak. On the plateau
        gm/ID is flat to float32 precision and gives no usable VGS, so values above its top are refused."""
        ratio, vgs = self._falling_gm_id(l, vds, vsb, field)
        if gm_id > ratio[0]:
            self._refuse(field, f"gm/ID {gm_id:.3g} S/A above the table's {ratio[0]:.3g} S/A "
                                f"{self._where(l, vds, vsb)}")
        if gm_id < ratio[-1]:
            self._refuse(field, f"gm/ID {gm_id:.3g} S/A below the table's {ratio[-1]:.3g} S/A "
                                f"{self._where(l, vds, vsb)}")
        return float(np.interp(gm_id, ratio[::-1], vgs[::-1]))

    def at_gm_id(self, quantity, l, gm_id, vds, vsb=0.0):
        """Quantity at the VGS where the device runs at gm_id (S/A); see vgs_for_gm_id."""
        vgs = self.vgs_for_gm_id(gm_id, l, vds, vsb, field=quantity)
        return self.at_vgs(quantity, l, vgs, vds, vsb)

    def vgs_for_id(self, id_per_w, l, vds, vsb=0.0):
        """VGS (V) giving a current density (A/m) at L, VDS and VSB, on the part where ID rises with VGS."""
        current = self._curve("id", l, vds, vsb, "vgs")
        start = current.size - 1
        while start > 0 and current[start - 1] < current[start]:
            start -= 1
        if id_per_w > current[-1]:
            self._refuse("vgs", f"ID/W {id_per_w:.3g} A/m above the table's {current[-1]:.3g} A/m "
                                f"{self._where(l, vds, vsb)}")
        if id_per_w < current[start]:
            self._refuse("vgs", f"ID/W {id_per_w:.3g} A/m below the table's {current[start]:.3g} A/m "
                                f"{self._where(l, vds, vsb)}")
        return float(np.interp(id_per_w, current[start:], self.axes["vgs"][start:]))


def load_table(folder, device, corner, temp, kit=KIT):
    """The table of one device, corner and temperature from folder; a missing file names its maker."""
    key = device_key(device)
    path = Path(folder) / file_name(key, corner, temp)
    if not path.is_file():
        raise InputError(path, "table", f"missing; make it with `arimul lut --out {folder}`")
    return Table.load(path, device=key, corner=corner, temp=temp, kit=kit)


def cut(source, out, l, vds, vsb):
    """Write a slice of a table (all VGS) at the given L, VDS and VSB grid points."""
    table = Table.load(source)
    picks = {}
    for axis, values in (("l", l), ("vds", vds), ("vsb", vsb)):
        a = table.axes[axis]
        index = []
        for v in values:
            hits = np.flatnonzero(np.abs(a - v) <= BOUND_TOLERANCE[axis])
            if hits.size != 1:
                raise InputError(source, axis, f"{v:.4g} is not a grid point of the table")
            index.append(int(hits[0]))
        picks[axis] = index
    axes = {axis: table.axes[axis][picks[axis]] if axis in picks else table.axes[axis] for axis in AXES}
    data = {q: table.data[q][np.ix_(picks["l"], picks["vsb"], picks["vds"])] for q in QUANTITIES}
    meta = dict(table.meta)
    listed = {axis: " and ".join(f"{v * (1e6 if axis == 'l' else 1):.4g}" for v in axes[axis])
              for axis in ("l", "vds", "vsb")}
    meta["note"] = (f"cut by arimul.lut.cut from {Path(source).name} at L {listed['l']} um, "
                    f"VDS {listed['vds']} V, VSB {listed['vsb']} V")
    return Table(meta, axes, data).save(out)


def deck(grid, model_lib, corner, temp):
    """ngspice deck for one table: one instance per (L, VSB), a VGS sweep per VDS, one file per VDS."""
    model = grid["model"]
    sign = 1.0 if grid["polarity"] == "n" else -1.0
    start, stop, step = grid["vgs"]
    lines = [f"* {model} gm/ID table, {corner}, {temp} C",
             f".lib {model_lib} {corner}",
             f".temp {temp}",
             "vg g 0 0",
             "vd d 0 0"]
    for ib, vsb in enumerate(grid["vsb"]):
        lines.append(f"vb{ib} b{ib} 0 {-sign * vsb:.6g}")
    vectors = ["v(g)", "v(d)"]
    for il, l in enumerate(grid["l"]):
        for ib in range(len(grid["vsb"])):
            name = f"x{il}_{ib}"
            lines.append(f"{name} d g 0 b{ib} {model} w={grid['w'] * 1e6:.6g} l={l * 1e6:.6g} nf={grid['nf']}")
            vectors += [f"@m.{name}.m{model}[{p}]" for p in RAW]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "save " + " ".join(vectors)]
    for iv, vds in enumerate(grid["vds"]):
        lines += [f"alter vd dc={sign * vds:.6g}",
                  f"dc vg {sign * start:.6g} {sign * stop:.6g} {sign * step:.6g}",
                  f"wrdata vds{iv}.txt " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_sweep(path, grid, iv):
    """Columns of one wrdata file by vector name, with its axes checked against the grid."""
    if not path.is_file():
        raise SimulationError(f"{path}: not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path}: line {number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise SimulationError(f"{path}: line {number}: not numbers") from None
    vgs = vgs_axis(grid)
    if len(rows) != vgs.size:
        raise SimulationError(f"{path}: {len(rows)} sweep points, the grid has {vgs.size}")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: NaN or infinite values")
    columns = dict(zip(header, values.T))
    sign = 1.0 if grid["polarity"] == "n" else -1.0
    for name, expected in (("v(g)", sign * vgs), ("v(d)", np.full(vgs.size, sign * grid["vds"][iv]))):
        if name not in columns:
            raise SimulationError(f"{path}: {name}: not written")
        if np.max(np.abs(columns[name] - expected)) > AXIS_TOLERANCE:
            raise SimulationError(f"{path}: {name}: sweep does not match the grid")
    return columns


def _quantities(raw, polarity):
    """Physical quantities of one instance from its ngspice vectors (per device, not yet per width).

    ngspice's BSIM4 cgg, cgs, cgd and cdd are the intrinsic transcapacitances dQ/dV, so cgs and cgd are
    negative, and the overlap and junction terms are reported apart. They are added back here to give
    what an AC run measures at each terminal."""
    caps = {
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
    }
    vth = np.abs(raw["vth"]) if polarity == "p" else raw["vth"]
    return {"id": raw["id"], "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"], "vth": vth, **caps}


def build(device, corner, temp, out, kit=KIT, grid=None):
    """Simulate one table into out/run/STEM, write out/STEM.npz and return (path, seconds)."""
    started = time.monotonic()
    grid = dict(DEVICES[device], **(grid or {}))
    stem = file_name(device, corner, temp)[:-len(".npz")]
    folder = Path(out) / "run" / stem
    run(deck(grid, kitmod.model_lib(kit), corner, temp), folder, ())

    # Parse each VDS sweep into [L, VSB, VDS, VGS]
    axes = grid_axes(grid)
    shape = tuple(axes[name].size for name in AXES)
    data = {q: np.empty(shape) for q in QUANTITIES}
    for iv in range(shape[2]):
        path = folder / f"vds{iv}.txt"
        columns = _read_sweep(path, grid, iv)
        for il in range(shape[0]):
            for ib in range(shape[1]):
                raw = {}
                for p in RAW:
                    name = f"@m.x{il}_{ib}.m{grid['model']}[{p}]"
                    if name not in columns:
                        raise SimulationError(f"{path}: {name}: not written")
                    raw[p] = columns[name]
                for q, values in _quantities(raw, grid["polarity"]).items():
                    data[q][il, ib, iv] = values if q == "vth" else values / grid["w"]

    # Write the table and drop the sweep files
    meta = {"format": FORMAT, "kit": kit, "device": device, "model": grid["model"],
            "polarity": grid["polarity"], "corner": corner, "temp": temp, "w": grid["w"], "nf": grid["nf"],
            "units": UNITS, "note": f"generated by arimul.lut.build from {folder / 'deck.sp'}"}
    path = Table(meta, axes, data).save(Path(out) / f"{stem}.npz")
    for iv in range(shape[2]):
        (folder / f"vds{iv}.txt").unlink()
    return path, time.monotonic() - started


def generate(out, kit=KIT, devices=None, corners=CORNERS, temps=TEMPS, workers=None, grids=None, report=print):
    """Build every table of devices x corners x temps in a process pool; return the paths written."""
    started = time.monotonic()
    devices = [device_key(d) for d in (devices or DEVICES)]
    workers = (os.cpu_count() or 1) if workers is None else workers
    grids = grids or {}

    # Check the inputs before anything is written
    kitmod.model_lib(kit)
    for device in devices:
        if not kitmod.has_device(kit, DEVICES[device]["model"]):
            raise InputError("kit", "device", f"{DEVICES[device]['model']} is not in kit '{kit}'")
    for corner in corners:
        if corner not in KIT_CORNERS:
            raise InputError("corner", "corner", f"'{corner}' is not one of {', '.join(KIT_CORNERS)}")
    for temp in temps:
        if temp != int(temp):
            raise InputError("temp", "temp", f"{temp} C is not a whole number of degrees")
    if workers < 1:
        raise InputError("workers", "workers", f"must be at least 1, got {workers}")

    # Run one ngspice per table
    jobs = [(d, c, t) for d in devices for c in corners for t in temps]
    paths = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(build, d, c, t, out, kit, grids.get(d)): (d, c, t) for d, c, t in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                device, corner, temp = futures[future]
                path, seconds = future.result()
                paths.append(path)
                report(f"{device} {corner} {temp} C: {seconds:.1f} s, {path}")
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    size = sum(p.stat().st_size for p in paths)
    report(f"{len(paths)} tables in {time.monotonic() - started:.1f} s with {workers} workers, "
           f"{size / 1e6:.1f} MB in {out}")
    return sorted(paths)


def main(argv=None):
    p = argparse.ArgumentParser(prog="arimul lut", description="Generate the gm/ID tables with ngspice.")
    p.add_argument("--out", default="build/lut", help="output folder (default: build/lut)")
    p.add_argument("--workers", type=int, default=os.cpu_count(), help="ngspice processes at once")
    p.add_argument("--kit", default=KIT)
    p.add_argument("--devices", nargs="+", choices=list(DEVICES), default=list(DEVICES))
    p.add_argument("--corners", nargs="+", choices=KIT_CORNERS, default=list(CORNERS))
    p.add_argument("--temps", nargs="+", type=int, choices=TEMPS, default=list(TEMPS))
    args = p.parse_args(argv)
    try:
        generate(args.out, args.kit, args.devices, args.corners, args.temps, args.workers)
    except InputError as e:
        print(f"arimul: {e}", file=sys.stderr)
        return 2
    except SimulationError as e:
        print(f"arimul: lut: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
