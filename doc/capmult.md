# Capacitor-multiplier test cell

The test cell is the LDO's Cc2 multiplier, device for device, drawn in PMOS form after "Design of an LDO
with capacitor multiplier" (Journal of Semiconductors 31(7), 2010), Fig. 1 and eqs. (1) and (2). M4 is the
pfet_01v8_lvt diode of the error amplifier's load. It senses the current of Cc2 (Rc = 1/gM4), and M8, its
mirror of Kx times its width, returns Kx times that current to n1. Cc2 is a cap_mim_m3_1 from n1 to the
M4/M8 gate node. Seen from n1, the cell is the capacitance of eq. (2):

    Ceq = (1 + Kx) Cc2 / (1 + s Cc2 / gM4)

You can build, measure and sign off the cell on its own before the LDO exists.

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
| sizes | `designs/ldo.sizing.yaml`, chosen by hand until `arimul size` writes it |
| netlist | `netlist/capmult.spice`, from `arimul/templates/capmult.spice.j2` |
| testbench | `benches/ceq.sp`, from `arimul/templates/ceq.sp.j2` and the shared measure `ceq_measure.j2` |
| layout | `layout/capmult.tcl`, from `arimul/templates/capmult.tcl.j2` (`make gds` writes `build/gds/capmult.gds`) |
| prediction | `arimul.model.ceq` (eq. (2) with Cx) and `arimul.predict`, printed by `python3 -m arimul.post ceq` |
| sign-off | `signoff/capmult.toml`, which includes the locked `signoff/capmult.limits.toml` |

The netlist, testbench and layout script are generated. You edit the templates or the sizing file and run
`make views` to renew them, because signoff compares each committed copy with a fresh render.

## Sizes

| symbol | value | reason |
|---|---|---|
| Kx | 4 | Kx lies in the design's range of 3 to 5, which `tests/test_sizing.py` holds. The error amplifier draws (1 + Kx) times its tail, so every step of Kx costs quiescent current. 4 is a whole ratio of equal units (8 to 2) with a common centroid in one row. |
| M4 | pfet_01v8_lvt, 2 units of W 2 um, L 1 um | The units are placed in the common-centroid row. L is 1 um for mirror accuracy at VSD 0.6 V. |
| M8 | 8 units of the same | Kx = 8 / 2. |
| diode current | 0.4 uA (IBIAS scale x0.8 to x1.2 at the corners) | This is half a tail of 0.8 uA. The amplifier then draws (1 + Kx) x 0.8 uA = 4.0 uA, within the 5.5 uA of mirrored current in the LDO's 10 uA quiescent budget. |
| Cc2 | MiM 22.2 x 22.2 um, 0.999 pF at nominal | Cc2 lies in the design's range of 0.5 to 2 pF and gives a Ceq of about 5 pF. The kit's model gives Ca (w + dW)(l + dW) with Ca 2.0 fF/um2 and dW 0.15 um. |
| n1 in the testbench | VIN - 0.6 V | At light load the pass gate sits about 0.5 V below VIN and n1 follows it. The LDO's own operating point will replace this value once the LDO's testbench exists. |

## Hand calculation (tt, 27 C, 0.4 uA)

- gM4 comes from the single-device op (`arimul.predict.capmult_op`), 6.3 uS of gm plus its gds. M4's gate
  capacitance is 10.7 fF for both units, so Cx = (1 + Kx) x 10.7 fF = 53 fF.
- Ceq at low frequency is (1 + Kx) Cc2 = 5 x 0.999 pF = 5.0 pF, and at fp/10 it is 5.0 / 1.01 = 4.95 pF.
- fp = gM4 / (2 pi (Cc2 + Cx)) = 6.4 uS / (2 pi x 1.05 pF) = 0.97 MHz.

The schematic testbench at tt 27 C, VIN 1.2 V (`signoff sim signoff/capmult.toml ceq --schematic`, run
2026-12-23) gave Ceq 5.07 pF at 100 Hz, 5.02 pF at fp/10 and fp 0.98 MHz. Over all 18 runs of that command,
ceq_err was at most 4.7 % (ff, 85 C) and ceq_pole_err at most 1.2 % (ff, 85 C), against 20 %.

Most of the Ceq error at ff 85 C comes from the mirror. M8 at VSD 0.6 V carries more than Kx times M4's
current at its lower VSG (channel-length modulation), so the simulated multiplication is about 4.2, not 4.
The model keeps the designed Kx.

## Corners in the prediction

The post script reads the run's process, temperature, VIN and IBIAS scale from signoff's environment, and
the cap corner of the run's named corner from the included limits file. Cc2 at that corner is computed from
the kit's own MiM parameters (`continuous/parameters_cap_{nom,high,low}.spice`, corner_factor 1), which give
+12.5 % at cap high and -11.8 % at cap low for this size. `tests/test_kit.py` holds that figure to an ngspice
run of the MiM at tt, hh and ll, and `tests/test_post.py` checks that IBIAS x0.8 and cap high move the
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

- One row of twelve single-finger pfet_01v8_lvt units from the kit's generator (W 2 um, L 1 um, 2.0 um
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
- The bounding box is 27.91 x 31.83 um, 899.76 um2 (signoff's `capmult.area_um2`).

LVS matches 3 devices and 4 ports, because signoff merges the parallel units and drops the two shorted
dummies.

## Sign-off figures

You sign the cell off with `signoff run signoff/capmult.toml`. Within `.ci/run` on a clean clone of commit
e5668a6 (2026-12-23) it ended in SIGNOFF PASS, with rebuilt, drc, lvs, pex and spec passing and lock, lef,
goals and faults not applicable. The lock check passed in the working tree beside ../shared.

The figures below are from the extracted netlist (Magic, "c" parasitics, 97.7 fF of wiring) at VIN 1.2 V.
At VIN 1.8 V they differ by at most 0.01 percentage point, because every node of the cell is referred to
VIN. The worst ceq_pole_err, 4.55 %, is at VIN 1.8 V.

| corner | temp (C) | Ceq at fp/10 (pF) | predicted (pF) | ceq_err (%) | fp (MHz) | predicted (MHz) | ceq_pole_err (%) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 5.176 | 4.950 | 4.56 | 1.061 | 1.106 | 4.07 |
| tt | 27 | 5.282 | 4.950 | 6.71 | 0.935 | 0.973 | 3.99 |
| tt | 85 | 5.370 | 4.950 | 8.48 | 0.861 | 0.896 | 3.93 |
| ss | -40 | 5.704 | 5.566 | 2.47 | 0.787 | 0.817 | 3.68 |
| ss | 27 | 5.839 | 5.566 | 4.91 | 0.698 | 0.724 | 3.62 |
| ss | 85 | 5.936 | 5.566 | 6.65 | 0.641 | 0.665 | 3.56 |
| ff | -40 | 4.657 | 4.369 | 6.61 | 1.375 | 1.440 | 4.54 |
| ff | 27 | 4.748 | 4.369 | 8.69 | 1.206 | 1.262 | 4.44 |
| ff | 85 | 4.842 | 4.369 | 10.84 | 1.118 | 1.168 | 4.34 |

The worst figures are ceq_err 10.8 % at ff 85 C and ceq_pole_err 4.5 % at ff -40 C, against 20 %. On the
schematic the same testbench gave at most 4.7 % and 1.2 % (see the hand calculation above). Extraction adds
the rest:

- 48.4 fF lies between N1 and NB, in parallel with Cc2, and is multiplied with it (about +5 % of Ceq). It
  comes from the kit's Magic rule for metal4 over metal3 (84.03 aF/um2, `defaultoverlap allm4 metal4 allm3
  metal3`) applied over the whole MiM, where the cap's own model already holds the plate. Note that this
  double count is read from the tech file and the figure (0.084 fF/um2 over about 506 um2 gives 42.5 fF).
  It was not measured on silicon or checked against another extractor. It raises the extracted Ceq by
  about 5 %.
- 20 fF from N1 to VSS and VIN adds to Im(Y)/omega directly (0.4 %).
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

The run on commit e025892 (sizes as in the table above, 2026-12-23) ended in SIGNOFF PARTIAL with spec
passing, 42 runs. VIN 1.8 V gives the VIN 1.2 V figures within 0.02 percentage point, so one column stands
for both.

| crossing | IBIAS | ceq_err at -40 / 27 / 85 C (%) | ceq_pole_err at -40 / 27 / 85 C (%) |
|---|---|---|---|
| ss, R/C low | x1.2 | 3.56 / 5.68 / 7.21 | 4.52 / 4.42 / 4.35 |
| ff, R/C high | x0.8 | 5.98 / 8.36 / 10.78 | 3.68 / 3.64 / 3.57 |
| sf, R/C high | x0.8 | 1.28 / 3.92 / 5.71 | 3.69 / 3.61 / 3.56 |
| sf, R/C low | x1.2 | 2.50 / 4.81 / 6.38 | 4.53 / 4.45 / 4.38 |
| fs, R/C high | x0.8 | 7.13 / 9.70 / 12.73 | 3.68 / 3.61 / 3.55 |
| fs, R/C low | x1.2 | 7.62 / 9.86 / 12.61 | 4.49 / 4.40 / 4.32 |

The worst figures are ceq_err 12.7 % (fs, R/C high, IBIAS x0.8, 85 C) and ceq_pole_err 4.5 % (sf, R/C
low, IBIAS x1.2, -40 C), against 20 %. Note that fs is the fastest corner for this all-PMOS cell, because
the kit's fs moves pfet_01v8_lvt further than ff does. About 7.7 points of the worst ceq_err come from the
mirror: at fs 85 C, M4's VSD (its VSG, 0.17 V) is far below M8's 0.6 V, so gm8 / (gm4 + gds4) is 4.38
instead of Kx = 4. About 5 points come from the extraction's metal4-over-metal3 overlap described above.
The schematic gave at most 7.8 % and 1.2 % over the same crossings.
