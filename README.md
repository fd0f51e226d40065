# Arimul

Arimul is a Python sizing tool. You give it a regulator specification in YAML, and it gives back a sized,
drawn, extracted and characterised block on SKY130, with every part built by make. Its first block is a
capacitor-multiplier LDO for an energy-harvesting tile (VIN 1.2 to 1.8 V, VOUT 1.0 V, 10 uA to 5 mA, 1 uF),
after "Design of an LDO with capacitor multiplier", Journal of Semiconductors 31(7), 2010. The package works
in SI units throughout.

So far the tool makes the gm/ID tables, sizes the whole LDO from the specification with the paper's
equations, renders its netlist, testbenches and Magic layout script, and carries the capacitor-multiplier
test cell from specification to sign-off. The test cell is the core of the LDO's Cc2 multiplier, device for
device, and `doc/capmult.md` describes it. `doc/ldo.md` describes the LDO as sized and drawn, its
testbenches and their results after extraction. `signoff run signoff/ldo.toml` checks DRC, LVS and
extraction of the drawn LDO and holds every row on the extracted netlist. It ends SIGNOFF OPEN, not PASS,
because the start-up rows are not met at every point and the rows on an extraction with wire resistance
have no testbench yet. Everything that is not built or not met yet is
listed, a row each, in `signoff/pending`.

## Set-up and use

On a fresh machine, run from the project's root:

    make         # the main job on specs/ldo.yaml: .venv with the package, render, layout, signoff run
    make test    # the same prerequisites, the tests, every signoff configuration, the pending list

`make` creates `.venv` and installs the package there (`.venv/bin/arimul`). Each build stage prints a line
when it starts and when it ends, and `make test` prints every stage's time at the end. You can also run
these targets:

| target | what it does |
|---|---|
| `make lut` | makes the gm/ID tables in `build/lut/` (`arimul lut`, a process pool over every core, about 110 s on two) |
| `make size` | sizes the LDO into `build/size/ldo.sizing.yaml` (`arimul size`, about 4 minutes on two cores) |
| `make render` | renders afresh into `build/render/` |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` (the LDO's takes about 8 minutes on eight cores) |
| `make views` | renews the committed sizing, netlists, testbenches and layout scripts from the fresh ones |
| `make gds` | runs Magic on the layout scripts into `build/gds/` |
| `make pex` | extracts the drawn LDO through `signoff extract` and merges its parallel fingers into `build/pex/ldo.spice`, the netlist that signoff simulates |
| `make pytest` | runs the tests and prints each test's name and result |

## What the machine needs

- Python 3.11 or newer. The package's own dependencies (Jinja2, PyYAML, NumPy, KLayout's Python module, pytest)
  come from PyPI.
- ngspice, Magic, Netgen and KLayout, and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).
- `signoff`, the machine's sign-off command. DRC, LVS, extraction and the specification table over
  corners are judged by it, not by the project's own code. Only a last line of `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means that what failed is on the pending list, and it is not signed off.

## Where things are

| path | what |
|---|---|
| `specs/ldo.yaml` | the specification, whose limits equal the locked `signoff/ldo.limits.toml` |
| `designs/ldo.sizing.yaml` | device sizes and the model's predictions, written by `arimul size` |
| `arimul/` | the package (`spec`, `lut`, `circuit`, `model` with the paper's equations, `size`, `sizing`, `kit`, `predict`, `post`, `ringing`, `startup`, `render`, `layout_check` for the input pair's guard ring, `pex` for the merged extracted netlist) |
| `arimul/templates/` | Jinja2 templates of the netlists, testbenches and Magic layout scripts |
| `netlist/ldo.spice`, `benches/*.sp` | the LDO's netlist and its testbenches (loop, loop_sweep, ringing, dc, dropout, line, load_step, startup) |
| `netlist/`, `benches/`, `layout/` | rendered views, committed, each with a first line that names its generator |
| `layout/*.tcl` (but `ldo.tcl`, `capmult.tcl`) | the drawing procedures that the layout scripts source |
| `signoff/` | signoff configurations, the locked limits files and the pending list |
| `doc/` | the design notes (`doc/ldo.md`, `doc/capmult.md`) and the design review table (`doc/design_review.rst`) |
| `tests/` | pytest, with own inputs in `tests/cases/` and files from elsewhere in `tests/fixtures/` |

`arimul predict --corner ss --temp -40 --vin 1.2 --load 5e-3` prints the model's phase margin, gain margin,
Ceq and damping at one condition of the committed sizing.

`.ci/run` is what CI runs on a fresh clone. It installs what it uses and calls `make test`.
