# Capacitor-multiplier test cell

The test cell is the core of the LDO's Cc2 multiplier, device for device, drawn in PMOS form after "Design of an LDO
with capacitor multiplier" (Journal of Semiconductors 31(7), 2010), Fig. 1 and eqs. (1) and (2). M4 is the
pfet_01v8_lvt diode of the error amplifier's load. It senses the current of Cc2 (Rc = 1/gM4), and M8, its
mirror of Kx times its width, returns Kx times that current to n1. Cc2 is a cap_mim_m3_1 from n1 to the
M4/M8 gate node. Seen from n1, the cell is the capacitance of eq. (2):

    Ceq = (1 + Kx) Cc2 / (1 + s Cc2 / gM4)

You can build, measure and sign off the cell on its own before the LDO exists.

Note that the LDO also has Cb, a capacitor from the M4/M8 gate node to VIN that lowers the multiplier's
pole to damp the output pair, and the cell leaves it out. With Cb drawn in the cell, row ceq_pole_err
missed by 26 to 28 % at every corner, because the frequency where Im(Y)/omega falls to half moves to
about 1.28 fp when Cx + Cb is many times Cc2, while the row compares it with fp itself. The LDO's loop
testbench covers Cb's effect instead.

## Ports

| port | net in the LDO | use |
|---|---|---|
| VIN | VIN | sources of M4 and M8, the n-well and its tap ring |
| N1 | n1 | the multiplied node, M8's drain and Cc2's bottom plate |
| NB | M4/M8 gate node | M4's diode and Cc2's top plate |
| VSS | VSS | the substrate ring only |

## Files

| item | where |
|---|---|
| sizes | `designs/ldo.sizing.yaml`, written by `arimul size` (the devices M4, M8 and Cc2, `kx`, `bias.i_m4_a` and `operating_point.n1_below_vin_v`) |
| netlist | `netlist/capmult.spice`, from `arimul/templates/capmult.spice.j2` |
| testbench | `benches/ceq.sp`, from `arimul/templates/ceq.sp.j2` and the shared measure `ceq_measure.j2` |
| layout | `layout/capmult.tcl`, from `arimul/templates/capmult.tcl.j2` (`make gds` writes `build/gds/capmult.gds`) |
| prediction | `arimul.model.ceq` (eq. (2) with Cx) and `arimul.predict`, from the gm/ID tables in `build/lut`, printed by `python3 -m arimul.post ceq` |
| sign-off | `signoff/capmult.toml`, which includes the locked `signoff/capmult.limits.toml` |

The sizing file, netlist, testbench and layout script are generated. You edit the templates, or the
specification and the rules of `arimul size`, and run `make views` to renew them, because signoff compares
each committed copy with a fresh render and the sizing file with a fresh `arimul size`.

## Sizes

| symbol | value | reason |
|---|---|---|
| Kx | 4 | `arimul size` chooses Kx (2 or 4) by the LDO's least phase margin over the load sweep (`doc/ldo.md`). 4 is a whole ratio of equal units (8 to 2) with a common centroid in one row. |
| M4 | pfet_01v8_lvt, 2 units of W 2 um, L 2 um | The units are placed in the common-centroid row. L is 2 um because M8's VSD falls to 0.25 to 0.35 V at ff 85 C and light load in the LDO. |
| M8 | 8 units of the same | Kx = 8 / 2. |
| diode current | 0.3 uA (IBIAS scale x0.8 to x1.2 at the corners) | M9 mirrors the 0.3 uA of IBIAS into a tail of 0.6 uA, and M4 carries half of it. The amplifier then draws (1 + Kx) x 0.6 uA = 3.0 uA, within the 5.5 uA of mirrored current in the LDO's 10 uA quiescent budget. |
| Cc2 | MiM 7 x 7 um, 0.102 pF at nominal | The smallest side that `arimul size` tries, chosen by the least phase margin. The kit's model gives Ca (w + dW)(l + dW) with Ca 2.0 fF/um2 and dW 0.15 um. |
| n1 in the testbench | VIN - 0.447 V | The LDO's n1 at tt 27 C, VIN 1.5 V and 10 uA, from the tables (`arimul size`). |

## Prediction (tt, 27 C, 0.3 uA)

The post script takes gM4 and M4's gate capacitance from the pfet_01v8_lvt gm/ID table at the run's
process and temperature. M4 is solved as a diode at i_m4_a times the IBIAS scale, with its VSD equal to its
VSG and its body on VIN, and the table's per-width values are scaled by its total width (w x m, 4 um).

- M4 settles at VSG 0.473 V. gM4 = gm + gds = 4.372 + 0.045 = 4.417 uS. M4's gate capacitance, overlap
  included, is 23.3 fF for both units, so Cx = (1 + Kx) x 23.3 fF = 117 fF.
- Ceq at low frequency is (1 + Kx) Cc2 = 5 x 0.102 pF = 0.511 pF, and at fp/10 it is 0.507 pF.
- fp = gM4 / (2 pi (Cc2 + Cx)) = 4.417 uS / (2 pi x 0.219 pF) = 3.21 MHz.

`tests/test_post.py` holds the table values to a single-device ngspice op of M4 and M8
(`arimul/templates/capmult_op.sp.j2`) within 2 % at tt 27 C and ss -40 C. They agree within 0.05 %.

Note that the measured fp is where Im(Y)/omega falls to half its low-frequency value, and with Cx this
close to Cc2 that frequency lies above the pole. The real part of eq. (2) with Cx falls towards
Cc2 Cx / (Cc2 + Cx) instead of zero, so the half-value point sits at fp sqrt(K / (K - 2r)), with
K = 1 + Kx and r = Cx / (Cc2 + Cx). At tt 27 C this is 1.127 fp = 3.62 MHz. ceq_pole_err compares the
measured frequency with the pole itself.

The schematic testbench at tt 27 C, VIN 1.2 V (`signoff sim signoff/capmult.toml ceq --schematic`, run
2026-12-23 at commit fd5feec) gave Ceq 0.511 pF at 100 Hz, 0.505 pF at fp/10 and fp 3.63 MHz. Over all 18
runs of that command, ceq_err was at most 1.8 % (ss, -40 C). ceq_pole_err was 11.3 to 14.6 % (worst at
ff, 85 C), which is the half-value offset above. Against the half-value frequency the schematic agrees
within 0.5 % at every corner.

## Corners in the prediction

The post script reads the run's process, temperature, VIN and IBIAS scale from signoff's environment, and
the cap corner of the run's named corner from the included limits file. The tables exist for tt, ss and ff
at -40, 27 and 85 C (`make lut`, or `arimul lut --out build/lut`), and `--tables` names another folder. Any
other process or temperature, or a missing table, stops the post script with an error that names the table
file and the `arimul lut` command for it. Cc2 at the cap corner is computed from the kit's own MiM
parameters (`continuous/parameters_cap_{nom,high,low}.spice`, corner_factor 1), which give +14.5 % at cap
high and -13.4 % at cap low for this size. `tests/test_kit.py` holds the kit's parameters to an ngspice run
of a MiM at tt, hh and ll, and `tests/test_post.py` checks that IBIAS x0.8 and cap high move the
prediction the right way.

## Measure

The testbench drives N1 with a source of ac 1 at its DC and takes Y = -I / V and Ceq = Im(Y) / omega, from
100 Hz to 1 GHz at 50 points a decade. The low-frequency value is read at 100 Hz. `fp_meas_hz` is where Ceq
first falls to half of it, and `ceq_lf_pf` is Ceq at fp_meas_hz / 10.

The same control block (`ceq_measure.j2`) runs in `tests/test_measure.py` on networks of known answer. On a
series RC it finds the pole (3.18 MHz) within 1 %. On an ideal capacitor it finds the value within 0.1 %,
and the pole measure fails with an error rather than a zero.

## Layout

`layout/capmult.tcl` draws the cell with one procedure per group (`pair_row`, `cap`, `rings`, `routing`,
`ports`):

- One row of twelve single-finger pfet_01v8_lvt units from the kit's generator (W 2 um, L 2 um, 3.0 um
  apart, drains on the left) is placed in the order D B B A B B B B A B B D. A is M4 (units 3 and 8), B is
  M8 and D is a dummy with gate, source and drain on VIN. Both centroids lie at the row's centre. The unit
  counts come from the sizing file (M4.m, M8.m).
- One n-well surrounds the row with its n+ tap ring to VIN (`sky130::nwell_draw`), and a p+ ring to VSS
  surrounds the whole cell (`sky130::subconn_guard_draw`). Both rings carry mcon and metal1 over their
  local interconnect.
- Cc2 is placed above the row. VIN runs on the tap ring and a metal2 track. N1 runs on a metal2 track and
  then a metal3 strap into the MiM's bottom plate. NB runs on a metal1 gate line and a metal2 track, then
  through via2 and via3 and a metal4 strap into the top plate. VSS is the p+ ring.
- The ports are labelled in the top cell: VIN (metal2), N1 (metal3), NB (metal4) and VSS (metal1).
- Magic reports a bounding box of 39.91 x 16.63 um, and signoff's `capmult.area_um2` is 674.48 um2.

LVS matches 3 devices and 4 ports, because signoff merges the parallel units and drops the two shorted
dummies.

## Sign-off figures

You sign the cell off with `signoff run signoff/capmult.toml`, with `.venv/bin` first on PATH. In the
working tree at commit fd5feec (2026-12-23, tables in `build/lut` from `arimul lut`) it ended in SIGNOFF
PASS, with rebuilt, lock, drc, lvs, pex and spec passing and lef, goals and faults not applicable.

The figures below are from the extracted netlist (Magic, "c" parasitics, 61.2 fF of wiring) at VIN 1.2 V.
At VIN 1.8 V they differ by at most 0.01 percentage point, because every node of the cell is referred to
VIN.

| corner | temp (C) | Ceq at fp/10 (pF) | predicted (pF) | ceq_err (%) | fp (MHz) | predicted (MHz) | ceq_pole_err (%) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.568 | 0.506 | 12.08 | 4.083 | 3.943 | 3.54 |
| tt | 27 | 0.573 | 0.506 | 13.17 | 3.349 | 3.213 | 4.22 |
| tt | 85 | 0.578 | 0.506 | 14.09 | 2.985 | 2.852 | 4.67 |
| ss | -40 | 0.635 | 0.580 | 9.54 | 3.311 | 3.235 | 2.37 |
| ss | 27 | 0.642 | 0.580 | 10.81 | 2.721 | 2.638 | 3.13 |
| ss | 85 | 0.648 | 0.580 | 11.73 | 2.428 | 2.343 | 3.60 |
| ff | -40 | 0.504 | 0.439 | 14.85 | 4.759 | 4.540 | 4.82 |
| ff | 27 | 0.508 | 0.439 | 15.88 | 3.923 | 3.720 | 5.46 |
| ff | 85 | 0.513 | 0.439 | 16.97 | 3.508 | 3.312 | 5.91 |

The worst figures are ceq_err 17.0 % and ceq_pole_err 5.9 %, both at ff 85 C, against 20 %. On the
schematic the same testbench gave at most 1.8 % for ceq_err (see the prediction above), so extraction adds
almost all of it. Because Cc2 is only 0.102 pF, a few femtofarads of wiring are a large share:

- 10.8 fF lies between N1 and NB, in parallel with Cc2, and is multiplied with it (about +10.6 % of Ceq).
  About 4.5 fF of it comes from the kit's Magic rule for metal4 over metal3 (84.03 aF/um2, `defaultoverlap
  allm4 metal4 allm3 metal3`) applied over the whole MiM (about 53 um2), where the cap's own model already
  holds the plate. This double count is read from the tech file and the plate area. It was not measured
  on silicon or checked against another extractor.
- 10.5 fF from N1 to VIN and VSS adds to Im(Y)/omega directly (about +2 %).
- 14.1 fF from NB to VIN and VSS adds to Cx and lowers the measured fp. This pulls the measured fp back
  towards the pole, so ceq_pole_err is smaller on the layout than on the schematic.
- The extracted netlist books the n+ tap ring's area as one dummy's source junction (as = 8.12 um2). Both
  of the dummy's ends are on VIN, so the circuit does not see it.

## Crossings

The three sign-off corners pair each process with its own R/C and IBIAS extreme. The crossings pair them the
other way, and add the skewed processes. They are run once, outside CI, with their own configuration:

    make render gds
    signoff run signoff/crossings/capmult.toml --only spec -v

The configuration has no locked limits file, because signoff would add the locked corners and rows to its
own, so a whole run of it fails the lock check. Its rows copy ceq_err and ceq_pole_err with their limits
unchanged. signoff refuses an analog configuration without a typical corner, so a tt corner is included.
Each crossing runs at -40, 27 and 85 C and at VIN 1.2 and 1.8 V, on the extracted netlist.

The prediction needs a pfet_01v8_lvt table at each crossing's process, and `make lut` builds tt, ss and
ff only, so you make the skewed ones first:

    arimul lut --out build/lut --corners sf fs --devices pfet_01v8_lvt

The run of 2026-12-23 on the sizes above (working tree at commit 0163a5b with the skewed tables added)
ended in SIGNOFF PARTIAL with spec passing, 42 runs. VIN 1.8 V gives the VIN 1.2 V figures within 0.01
percentage point, so one column stands for both.

| crossing | IBIAS | ceq_err at -40 / 27 / 85 C (%) | ceq_pole_err at -40 / 27 / 85 C (%) |
|---|---|---|---|
| ss, R/C low | x1.2 | 13.63 / 14.73 / 15.54 | 4.37 / 5.16 / 5.72 |
| ff, R/C high | x0.8 | 11.01 / 12.19 / 13.43 | 2.71 / 3.33 / 3.57 |
| sf, R/C high | x0.8 | 8.99 / 10.37 / 11.32 | 2.35 / 2.98 / 3.50 |
| sf, R/C low | x1.2 | 13.16 / 14.37 / 15.20 | 4.18 / 4.97 / 5.57 |
| fs, R/C high | x0.8 | 11.52 / 12.78 / 14.33 | 2.92 / 3.55 / 3.85 |
| fs, R/C low | x1.2 | 15.28 / 16.38 / 17.75 | 5.20 / 5.76 / 5.90 |

The worst figures are ceq_err 17.75 % and ceq_pole_err 5.90 %, both at fs, R/C low, IBIAS x1.2, 85 C,
against 20 %. That leaves 2.25 percentage points, less than at the sign-off corners, because the kit's
fs moves pfet_01v8_lvt further than ff does and the extraction's share of Ceq is larger with this small
Cc2.
