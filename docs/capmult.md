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
