# The project's review table

Each finding of the architecture's design review (DR-1 to DR-8) and each case of the second review of the
plan (issue 6, R2-1 to R2-3) with the test or run that holds it and its result so far. A row whose part is
not built yet says so, and its case stands in `signoff/pending`.

## Design review of the architecture

| id | finding | test or run | result |
|---|---|---|---|
| DR-1 | the pass device cannot carry 5 mA at the follower's floor; line regulation is the tighter row | a bench figure of ng's minimum, and line and dropout at ss -40/27/85 C on the schematic (LDO benches, issue 4) | not built yet: `ldo:spec:dropout*`, `ldo:spec:line_reg*` pending |
| DR-2 | the Iq budget was not closed at its worst corner | sizing tests just past each bound (issue 3); dc bench at ff 85 C (issue 4) | not built yet: `arimul:size:ldo`, `ldo:spec:iq*` pending. The first-cut sizes keep the error amplifier at 4.0 uA of the 5.5 uA (`tests/test_sizing.py::test_default_sizing_loads_within_the_plan`) |
| DR-3 | the Ceq and PM predictions model another circuit than the one simulated | ceq_err and ceq_pole_err at all corners in `signoff run signoff/capmult.toml`; `tests/test_post.py::test_prediction_moves_with_ibias_scale_and_cap_corner`; `tests/test_kit.py::test_mim_against_ngspice` | the unit tests pass; after extraction ceq_err is at most 10.8 % (ff 85 C) and ceq_pole_err at most 4.5 % (ff -40 C) against 20 %, `.ci/run` on commit e5668a6; per-corner table in `docs/capmult.md`. The PM half comes with the loop bench (issue 4) |
| DR-4 | phase margin taken at "the" unity crossing | unit tests on a loop with three crossings (issue 3) | not built yet: `arimul:model:equations` pending |
| DR-5 | the gm/ID tables leave the models' ranges | out-of-table look-ups refused; every size simulates (issue 3) | tables not built yet (`arimul:tables:gm_id`). The sizing file already refuses a size outside its model's range: `tests/test_sizing.py::test_native_outside_its_model_range_is_refused`, `::test_finger_just_under_042_um_is_refused` |
| DR-6 | the datasheet and the Verilog-A model were built before anything was measured | a missing and a stale report must fail (views and datasheet) | not built yet: `arimul:datasheet:ldo`, `arimul:views:*` pending |
| DR-7 | the start-up hand-over was benched with an ideal VIN, and its trips were wrong | the hand-over bench (start-up block) | not built yet: `startup:*` pending |
| DR-8 | the CI budget counted a third of the simulations | stage times printed by CI from the first issue on | `make test` records each stage's wall time (`tools/stage`) and prints them last; `.ci/run` prints the total |

## Second review of the plan (issue 6)

| id | case | shortest run | status |
|---|---|---|---|
| R2-1 | PM is checked only at 10 uA and 5 mA, but with k = gmp Kx Cc ro1 / CL the second pole over the unity-gain frequency goes as (1 + k)^2 / k, least at k = 1, which lies inside the load range | needs the loop model and bench (issues 3 and 4) | not built yet. Rule for those parts: the model and the loop bench sweep the load from 10 uA to 5 mA at several points a decade, and the project's own configuration gets a binding row of least PM over the sweep >= 45 deg at the same corners. Pending: `arimul:review:pm_load_sweep` |
| R2-2 | the probe at VSNS leaves the minor loop through Cc closed, so a loop with right-half-plane poles can show one crossing and a good PM, and a 5 mA step at 100 kHz moves 1 uF by only 8 mV | needs the LDO (issue 4) | not built yet. Rule: a binding transient row of the project's own on the extracted netlist, ringing after a small load step at each tested load decaying as for 45 deg; on the schematic a second probe at the pass gate, which cuts both loops. Pending: `arimul:review:minor_loop` |
| R2-3 | the chosen pass device leaks about seven times the 100 nA held-off limit of the start-up block | single-device op, pfet_01v8_lvt L 1 um, W 800 and 1,000 um, gate and source at VIN, drain at 0 V and 1.0 V (2026-12-23) | holds, and is worse than stated: at ff 85 C, VIN 1.55 V (the highest held-off VIN) 0.86 and 1.07 uA; at VIN 1.8 V 0.92 and 1.15 uA (drain 0 V), 0.67 and 0.84 uA (drain 1.0 V); at tt 27 C 2 to 4 nA. Rule for sizing (issue 3) and the start-up block: the disabled current, LDO included, is a sizing limit (100 nA over the corners), met by another off structure (pass gate above VIN when off, or a low-leakage series switch), with dropout checked again. Pending: `arimul:review:disabled_leakage` |
