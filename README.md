# Arimul

Arimul is a Python sizing tool: a regulator specification in YAML goes in; a sized, drawn, extracted and
characterised block on SKY130 comes out, every part built by make. Its first block is a capacitor-multiplier
LDO for an energy-harvesting tile (VIN 1.2 to 1.8 V, VOUT 1.0 V, 10 uA to 5 mA, 1 uF), after "Design of an
LDO with capacitor multiplier", Journal of Semiconductors 31(7), 2010. Built so far: the capacitor-multiplier
test cell (the LDO's Cc2 multiplier, device for device), from specification to sign-off. What is not built or
not met yet is listed, a row each, in `signoff/pending`.

## Set-up and use

On a fresh machine, from the project's root:

    make         # the main job on specs/ldo.yaml: .venv with the package, render, layout, signoff run
    make test    # the same prerequisites, the tests, every signoff configuration, the pending list

`make` creates `.venv` and installs the package there (`.venv/bin/arimul`). Other targets: `make render`
(a fresh render into `build/render/`), `make views` (renews the committed netlists, benches and layout
scripts from it), `make gds` (runs Magic on the layout scripts into `build/gds/`).

## What the project needs on the machine

- Python 3.11 or newer; the package's own dependencies (Jinja2, PyYAML, NumPy, pytest) come from PyPI.
- ngspice, Magic, Netgen and KLayout, and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).
- `signoff`, the machine's sign-off command. It is the project's sign-off: DRC, LVS, extraction and the
  specification table over corners are judged by it, not by the project's own code. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what failed is on the pending list, and is not
  signed off.

## Where things are

| path | what |
|---|---|
| `specs/ldo.yaml` | the specification; its limits equal the locked `signoff/ldo.limits.toml` |
| `designs/ldo.sizing.yaml` | device sizes (chosen by hand until `arimul size` exists) |
| `arimul/` | the package: `spec`, `sizing`, `kit`, `model` (the paper's equations), `predict`, `post`, `render` |
| `arimul/templates/` | Jinja2 templates of the netlists, benches and Magic layout scripts |
| `netlist/`, `benches/`, `layout/` | rendered views, committed, first line naming the generator |
| `signoff/` | signoff configurations, the locked limits files and the pending list |
| `docs/` | the design notes and the project's review table (`docs/design-review.md`) |
| `tests/` | pytest; own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` |

`.ci/run` is what CI runs on a fresh clone: it installs what it uses and calls `make test`.
