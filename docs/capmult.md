# The capacitor-multiplier test cell

The LDO's Cc2 multiplier, device for device (architecture 2.2; "Design of an LDO with capacitor
multiplier", Fig. 1 and eqs. 1 and 2, here in PMOS form): M4, the pfet_01v8_lvt diode of the error
amplifier's load; M8, its mirror of Kx times its width; Cc2, a cap_mim_m3_1 from n1 to the M4/M8 gate node.
Ports VIN, N1, NB, VSS (VSS is the substrate ring only).

## Contract

| item | where |
|---|---|
| sizes | `designs/ldo.sizing.yaml`, chosen by hand until `arimul size` writes it (issue 3) |
| netlist | `netlist/capmult.spice`, from `arimul/templates/capmult.spice.j2` |
| bench | `benches/ceq.sp`, from `arimul/templates/ceq.sp.j2` and the shared measure `ceq_measure.j2` |
| layout | `layout/capmult.tcl`, from `arimul/templates/capmult.tcl.j2`; `make gds` writes `build/gds/capmult.gds` |
| prediction | `arimul.model.ceq` (eq. 2 with Cx), `arimul.predict`, printed by `python3 -m arimul.post ceq` |
| sign-off | `signoff/capmult.toml`, including the locked `signoff/capmult.limits.toml` |

## Sizes and why

| symbol | value | reason |
|---|---|---|
| Kx | 4 | issue 2 asks 3 to 5; the error amplifier then draws (1 + Kx) times its tail |
| M4 | pfet_01v8_lvt, 2 units of W 2 um, L 1 um | one unit of the common-centroid row; L 1 um for mirror accuracy at VSD 0.6 V |
| M8 | 8 units of the same | Kx = 8 / 2 |
| diode current | 0.4 uA (IBIAS scale x0.8 to x1.2 at the corners) | half a tail of 0.8 uA; the amplifier's (1 + Kx) x 0.8 uA = 4.0 uA fits the 5.5 uA of mirrored current of architecture 2.3 |
| Cc2 | MiM 22.2 x 22.2 um, 0.999 pF at nominal | issue 2 asks 0.5 to 2 pF; the kit's model gives Ca (w + dW)(l + dW) with Ca 2.0 fF/um2, dW 0.15 um |
| n1 in the bench | VIN - 0.6 V | at light load the pass gate sits about 0.5 V below VIN and n1 follows it; replaced by the LDO's own operating point in issue 4 |

## Hand calculation (tt, 27 C, 0.4 uA)

- gM4 from the single-device op (`arimul.predict.capmult_op`): 6.3 uS gm plus its gds; M4's gate
  capacitance 10.7 fF for both units, so Cx = (1 + Kx) x 10.7 fF = 53 fF.
- Ceq at low frequency: (1 + Kx) Cc2 = 5 x 0.999 pF = 5.0 pF; at fp/10: 5.0 / 1.01 = 4.95 pF.
- fp = gM4 / (2 pi (Cc2 + Cx)) = 6.4 uS / (2 pi x 1.05 pF) = 0.97 MHz.
- The schematic bench at tt 27 C, VIN 1.2 V (`signoff sim signoff/capmult.toml ceq --schematic`, run
  2026-12-23): Ceq 5.07 pF at 100 Hz, 5.02 pF at fp/10, fp 0.98 MHz. Over all 18 runs of that command,
  ceq_err was at most 4.7 % (ff, 85 C) and ceq_pole_err at most 1.2 % (ff, 85 C), against 20 %.
- The largest part of the Ceq error at ff 85 C is the mirror: M8 at VSD 0.6 V carries more than Kx times
  M4's current at its lower VSG (channel-length modulation), so the simulated multiplication is about 4.2,
  not 4. The model keeps the designed Kx.

## Corners in the prediction (DR-3)

The post script reads the run's process, temperature, VIN and IBIAS scale from signoff's environment, and the
cap corner of the run's named corner from the included limits file. Cc2 at that corner is the kit's own MiM
parameters (`continuous/parameters_cap_{nom,high,low}.spice`, corner_factor 1): +12.5 % at cap high, -11.8 %
at cap low for this size. `tests/test_kit.py` holds that figure to an ngspice run of the MiM at tt, hh and ll,
and `tests/test_post.py` holds the direction in which IBIAS x0.8 and cap high move the prediction.

## The measure

The bench drives N1 with a source of ac 1 at its DC and takes Y = -I / V, Ceq = Im(Y) / omega, from 100 Hz to
1 GHz at 50 points a decade. The low-frequency value is at 100 Hz; `fp_meas_hz` is where Ceq first falls to
half of it; `ceq_lf_pf` is Ceq at fp_meas_hz / 10. The same control block (`ceq_measure.j2`) runs in
`tests/test_measure.py` on a series RC of known pole (3.18 MHz, within 1 %) and on an ideal capacitor (its
value within 0.1 %; the pole measure fails, and the failure is an error, not a zero).

## Layout

`layout/capmult.tcl` (from `arimul/templates/capmult.tcl.j2`, one procedure per group: `pair_row`, `cap`,
`rings`, `routing`, `ports`):
- One row of twelve single-finger pfet_01v8_lvt units from the kit's generator (W 2 um, L 1 um, 2.0 um
  apart, drains on the left) in the order D B B A B B B B A B B D: A is M4 (units 3 and 8), B is M8, D a
  dummy with gate, source and drain on VIN. Both centroids lie at the row's centre. Unit counts come from
  the sizing file (M4.m, M8.m).
- One n-well around the row with its n+ tap ring to VIN (`sky130::nwell_draw`); a p+ ring to VSS around the
  whole cell (`sky130::subconn_guard_draw`); both with mcon and metal1 over their local interconnect.
- Cc2 above the row. Nets: VIN on the tap ring and a metal2 track; N1 on a metal2 track, then a metal3
  strap into the MiM's bottom plate; NB on a metal1 gate line and a metal2 track, then via2/via3 and a
  metal4 strap into the top plate; VSS on the p+ ring. Ports labelled in the top cell: VIN (metal2), N1
  (metal3), NB (metal4), VSS (metal1).
- Bounding box 27.91 x 31.83 um, 899.76 um2 (signoff's `capmult.area_um2`).

LVS matches 3 devices and 4 ports: signoff merges the parallel units and drops the two shorted dummies.

## Sign-off

`signoff run signoff/capmult.toml` within `.ci/run` on a clean clone of commit e5668a6 (2026-12-23): SIGNOFF
PASS (rebuilt, drc, lvs, pex, spec; lock, lef, goals and faults not applicable; the lock check passed in
the working tree beside ../shared). Figures on the extracted netlist (Magic, "c" parasitics,
97.7 fF of wiring), VIN 1.2 V. At VIN 1.8 V they differ by at most 0.01 percentage point (every node of the
cell is referred to VIN); the worst ceq_pole_err, 4.55 %, is at VIN 1.8 V.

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

Worst: ceq_err 10.8 % at ff 85 C, ceq_pole_err 4.5 % at ff -40 C, against 20 %. On the schematic the same
bench gave at most 4.7 % and 1.2 % (section above); extraction adds the rest:
- 48.4 fF between N1 and NB, in parallel with Cc2 and so multiplied with it (about +5 % of Ceq). It is the
  kit's Magic rule for metal4 over metal3 (84.03 aF/um2, `defaultoverlap allm4 metal4 allm3 metal3`)
  applied over the whole MiM, where the cap's own model already holds the plate. That it double counts is
  read from the tech file and the figure (0.084 fF/um2 over about 506 um2 gives 42.5 fF), not measured on
  silicon or checked against another extractor. It raises the extracted Ceq by about 5 %.
- 20 fF from N1 to VSS and VIN, which adds to Im(Y)/omega directly (0.4 %).
- The extracted netlist books the n+ tap ring's area as one dummy's source junction (as = 8.12 um2); both
  of the dummy's ends are on VIN, so the circuit does not see it.
