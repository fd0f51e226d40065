# The LDO as sized

The LDO regulates VOUT to 1.0 V from a storage capacitor of 1.2 to 1.8 V, for loads from 10 uA to 5 mA
into 1 uF. It follows "Design of an LDO with capacitor multiplier" (Journal of Semiconductors 31(7), 2010):
an error amplifier whose Kx mirrors multiply the Miller capacitor Cc (through the diode M3) and the
capacitor Cc2 at n1 (through the diode M4), a buffer that drives the pass gate ng, and a pfet pass device.
`arimul size` chooses every size from the specification and the gm/ID tables and writes
`designs/ldo.sizing.yaml`. `arimul render` writes the netlist `netlist/ldo.spice` (subcircuit `ldo`) and
the testbenches from it.

## Ports

| pin | function |
|---|---|
| VIN | input, 1.2 to 1.8 V |
| VSS | ground and substrate |
| VOUT | pass device drain, top of the divider through VSNS |
| VSNS | sense, tied to VOUT outside the block; the loop testbench breaks the loop here |
| VREF | 0.6 V reference; it also biases the gates of the cascodes M5C and M6C, and draws no current |
| IBIAS | bias current into the diode M14, 0.3 uA at tt. It must follow the process as the specification's corners do (0.24 uA at ss, 0.36 uA at ff), because a fixed 0.3 uA at ss, -40 C misses the line regulation limit |
| EN | enable, active high at VIN level |

## Circuit

| devices | role |
|---|---|
| M14, M9, M11 | IBIAS diode, the tail (2 x IBIAS) and the buffer's static sink (2 x IBIAS) |
| M1, M2 | nfet_01v8_lvt input pair, VREF and FB |
| M3/M7, M4/M8 | pfet_01v8_lvt diodes and their Kx mirrors; Cc from VOUT to n2 (M3), Cc2 from n1 to nb (M4) |
| Cb | MiM from nb to VSS, which lowers the Cc2 multiplier's pole |
| M5/M6, M5C/M6C | the nfet mirror that folds M7's current onto n1, cascoded, both cascode gates at VREF |
| M10 | native nfet_03v3_nvt follower, gate n1, source ng |
| M12, M15, M13, M16 | the dynamic bias: M12 senses the pass current (gate ng, 1/100 of Mp), M15 takes it, M13 sinks a copy from ng through M16, which limits it |
| Rz, Cz | low-pass filter between M15 and M13 |
| Mp | pfet_01v8_lvt pass device, L 1 um, fingers of 10 um |
| Rf1, Rf2 | res_xhigh_po divider, 4 and 6 equal segments |
| MEN1 to MEN5, MEI1, MEI2 | enable switches and the EN inverter |
| Rs, Cs, Csv | the soft start's timing: 19.9 Mohm of res_xhigh_po from EN to vc, and 4.9 pF from vc to each of VSS and VIN |
| MSW, Rd, MSI | the soft start's injector: MSI (pfet_01v8_lvt) drives current into FB through Rd (118 kohm) while vc is low, and MSW, gated by ENB, cuts its supply while EN is low |

Note that the amplifier, the buffer and the pass device differ from the first plan in six places, each
for a reason that a single-device run or a simulation showed:

- M6 is cascoded. The pass gate follows VIN, so n1 does too, and M6's VDS moves by the whole VIN step.
  nfet_01v8_lvt has an Early voltage of only 11 to 20 V even at L 4 to 8 um, which alone would use up
  the line regulation limit.
- M3/M7 are long (L 8 um, Early voltage about 50 to 70 V) because M7's VSD also moves with VIN. M4/M8 stay
  at L 2 um, because M8's VSD sits at 0.25 to 0.35 V at ff 85 C and light load, where the native follower
  leaves n1 close to VIN.
- The dynamic sink reaches ng through the filter Rz Cz (about 34 kHz). Unfiltered, the sense loop is
  positive feedback that nearly cancels the follower's conductance at heavy load, and the model and a
  scratch simulation both lost their phase margin at 5 mA. M16 bounds the sink so that the buffer has
  one state at every corner (the fold check below).
- The pass device is 2,000 um wide, in fingers of 10 um. With narrower fingers, sky130's edge leakage
  raises the off current per width about 2.6 times (0.84 nA/um at 10 um against 2.17 nA/um at 2 um,
  ff 85 C, gate at VIN), and the kit's pfet models end at 1 mm a device, so Mp is 20 devices of 100 um.
- Cb (13 pF, 16 plates of 20 x 20 um) sits on the sense node nb. Without it the loop testbench found 35.8
  to 41 deg at 5 mA. Past the zero of Cc the return ratio stays near 0 dB up to the pair of eq. (10), whose
  zeta is about 0.13, and Cc, Cc2 and Kx do not move that level (it goes as beta gm2 / gM3). Cb lowers the
  multiplier's pole gM4 / (2 pi (Cc2 + Cx + Cb)) from about 3 MHz to about 51 kHz at tt 27 C, near the
  closed-loop pair, where the real part of eq. (2)'s Ceq damps it. A 3.25 pF Cb already held the phase
  margin, but the output still rang after a small load step (see the attempts below), so the sizing now
  chooses Cb for the least damping of the closed loop too. Cb carries no DC current, so Iq, dropout and
  line regulation do not change, but it slows nb at start-up (design review case R6-1). Its far plate is
  VSS. Returned to VIN it carries nb up with a VIN ramp, M4 and M8 see no VSG, and VOUT follows VIN (R7-1).
  In the loop both plates are AC ground. With this change and the soft start together the phase margin rows
  moved by under 0.03 deg (the signoff runs of commits b2cfb98 and 5d96446).
- The divider draws about 3.9 uA at the worst corner instead of 1.2 to 1.7 uA, because the wider pass
  device leaks 1.68 uA there and the divider must take at least twice that.

## Sizing

`make size` runs `arimul size specs/ldo.yaml` on the tables in `build/lut` and writes
`build/size/ldo.sizing.yaml`. signoff holds the committed `designs/ldo.sizing.yaml` byte-equal to it, and
`make views` copies it over. The sizing took 176 s on eight cores (the size stage of `.ci/run` on a
clean clone of commit 1fb09aa).

| step | rule |
|---|---|
| pass device | the narrowest, in steps of 10 fingers, that keeps n1 at least 100 mV above the cascode node n6 at VIN 1.2 V and 5 mA at every ss temperature |
| divider | the longest segment whose current at ff 85 C, VIN 1.8 V, R low is at least twice the pass device's off current; ngspice applies res_xhigh_po's temperature coefficients to its heads only, not to its body, so the segment is taken at 25 C, which gives the lower current |
| Iq | at no load, ff 85 C, VIN 1.8 V and IBIAS x1.2 it must stay within the 10 uA limit, else the sizing is refused |
| buffer | n1 must rise with ng at every corner, temperature and VIN end, else the buffer has two states and the sizing is refused |
| compensation | Kx (2 or 4), M3's fingers, the Cc array (6 to 40 plates), Cc2 (7 or 10 um) and the Cb array (4 to 20 plates) by the model's least phase margin over the load sweep (10 uA to 5 mA, five loads a decade, 15 loads) at every corner, temperature and VIN end, with the loop gain also scaled by 3 dB either way; among the candidates at 55 deg or more, the least damping of a closed-loop pole pair over the same points, up to zeta 0.5; among those, the best line regulation of the tables, then the least MiM |

The 3 dB allowance is there because the heavy-load return ratio can run close to unity past its first
crossing, where a dB of model error changes the crossings and the least phase margin by tens of degrees.
Cc2 is kept at 7 um or more, because below that the test cell's own capacitance at n1 swamps
(1 + Kx) Cc2 and the cell can no longer measure the multiplier. Above 10 um it damps the closed-loop pair
less at every Cc and Cb tried, so the search stops there. The damping target is 0.5 rather than the 0.42
of a 45 deg two-pole loop, because the ringing testbench reads the pair somewhat less damped than the
model does.

The operating point at each condition comes from the tables alone: the bias diode, the pair's split that
balances n1, the mirrors and cascodes at their own drain voltages, the pass gate for the load, the sense
and the sinks, and the follower's gate. The loop is the paper's node equations, eqs. (3) to (5), with
named extensions: the divider ratio, Cc2 as eq. (2) with Cx, the gate capacitance at n2, the two input
devices driving the two diode nodes, the follower's pole, and the filtered dynamic sink. Eq. (6) as
printed is kept and reported beside it. `arimul predict --corner ss --temp -40 --vin 1.2 --load 5e-3`
prints the model's figures at one condition. Without `--load` it prints every load of the sweep, with the
least PM, the load where it lies, the most unity crossings and the least-damped closed-loop pair.

## Predicted figures

From `arimul size` on 2026-12-23 with eight workers, the run that wrote the committed sizing file:

| figure | value | condition |
|---|---|---|
| Iq at no load | 8.71 uA | ff 85 C, VIN 1.8 V |
| pass off current | 1.68 uA | same |
| n1 above n6 | 102 to 170 mV | ss, VIN 1.2 V, 5 mA |
| least PM of the search, loop gain +-3 dB | 55.6 deg | ff 27 C, VIN 1.2 V, 143 uA |
| least damping of the search | zeta 0.475 | ss 85 C, VIN 1.2 V, 143 uA |
| PM at 10 uA | 78.9 to 87.5 deg | every corner |
| PM at 5 mA | 93.8 to 99.4 deg | every corner |
| least PM over the sweep | 66.3 deg | ff -40 C, VIN 1.2 V, 92 uA |
| least-damped closed-loop pair | zeta 0.475 at 29.5 kHz | ss 85 C, VIN 1.2 V, 143 uA |
| line regulation (tables) | 5.71 mV/V | ss -40 C, 5 mA |
| VOUT(1.2 V) - VOUT(1.8 V) at 5 mA | -2.6 to -3.5 mV | ss |
| Cc by eq. (12) | 2.91 pF | tt 27 C, 5 mA, zeta 0.707; the sizing uses 28.4 pF |
| Cc and Cb | 35 and 16 plates of 20 x 20 um | 20,400 um2 of MiM before spacing |

The paper compares its 20 pF of Cc with 99 pF for nested Miller compensation, but gives no gm values, so
that comparison is context only.

The table model applies the kit's temperature coefficients to the whole divider, where ngspice applies
them to the resistor heads only, so its Iq at 85 C is about 0.5 uA above what ngspice shows. Its line
regulation is pessimistic too: the line testbench gives 4.83 mV/V where the tables give 5.71.

## Testbenches

The testbenches are plain ngspice decks rendered from `arimul/templates/` into `benches/`, and
`signoff/ldo.toml` runs them at tt, ss and ff, -40, 27 and 85 C and the VIN values of each row. Every
deck feeds the LDO from `{vdd}`, draws IBIAS from VIN, ties EN to VIN and loads VOUT with an ideal current
source and 1 uF with 10 mohm.

| testbench | what it does | prints |
|---|---|---|
| loop | two LDOs at 10 uA and 5 mA, each with a Tian probe at VSNS (two ac runs); the post script takes the least PM over every unity crossing and predicts it for the run's own conditions | pm_light_deg, pm_heavy_deg, ugf_*_hz, gm_*_db, crossings_*, pm_*_pred_deg, pm_*_err_deg |
| dc | three LDOs at no load, 10 uA and 5 mA, each with its own supply | iq_ua, vout_err_pct, vout_noload_err_pct, offset_mv |
| dropout | VIN from 1.8 down to 1.0 V at 5 mA; the highest VIN where VOUT is 1 % below its value at 1.8 V | dropout_mv, ng_dropout_mv |
| line | VIN from 1.2 to 1.8 V at 10 uA and 5 mA | line_reg_mv_v (the worse load), line_light_mv_v, line_heavy_mv_v |
| load_step | 10 uA to 5 mA at 20 us and back at 220 us, 1 us edges, 200 us windows | undershoot_mv, overshoot_mv, settle_us (1 % band about VOUT at the end of the window) |
| loop_sweep | 15 LDOs at the loads of the sweep with the Tian probe at VSNS, and 15 with a second probe in the pass gate lead; the post script predicts the least PM at VSNS for the run's own conditions | pm_min_deg, pm_min_load_ua, pm_min_pred_deg, pm_min_err_deg, pm_gate_min_deg, and PM, gain margin and crossings at every load of both probes |
| ringing | LDOs at 10 uA, at every load where some corner's predicted damping is least (143, 224 and 349 uA) and at 5 mA; each load steps up by 10 % with a 1 us edge, and VOUT is kept for 600 us at a 200 ns step | ringing_max (the worst load), and each load's ratio and first extremum |
| startup | six LDOs, each at 10 uA and 5 mA as a resistor: EN steps at 20 us from the EN-low operating point with VIN at {vdd}, EN steps with VIN a 10 uF store charged to {vdd} and fed by 20 uA, and VIN ramps from 0 to {vdd} in 100 us from 20 us with EN tied to VIN; each window is 1 ms at a 1 us step, and each settled value is an operating point with EN high at the window's final VIN and load | overshoot_mv and settle_us (the worst event and load), iin_peak_ma, vin_sag_mv (store at 10 uA), vin_sag_heavy_mv, and each event's overshoot and settling |

The probe in the pass gate lead cuts both the main loop and the loop through Cc, which the probe at VSNS
leaves closed. It needs its own copy of the LDO (`ldo_gate`, rendered from the same template), with the
Tian probe between the follower's node ng and Mp's gate, so it runs on the schematic only.

The ringing figure is the ratio of two successive extrema of opposite sign about the settled value (VOUT at
the end of the window). The first extremum is the farthest excursion past the settled value in the
direction that VOUT first moves, so the shift of the settled value with load is not taken for a peak. A
second extremum under 2 % of the first reads 0, as an overdamped response does, and so does a first
extremum under 2 % of the whole travel, where VOUT approaches its new level from one side. The measure
refuses a window that has not settled: the motion of its last quarter, carried back to the time of the
first extremum at its own rate, must stay within 2 % of that extremum (of the travel, for a one-sided
response). At 10 uA, ff 85 C, VIN 1.8 V the light load's response takes about 100 us a time constant, and
its window uses 0.71 of that allowance; every other load uses under 0.001 of it (the waveforms of the
`.ci/run` of commit b2cfb98). The limit of the locked row, 0.233, is the ratio of a two-pole loop of 45 deg phase margin
(zeta 0.420), which `arimul.ringing.limit_for_margin(45)` computes. The transient step is capped, because
the deviation is about 0.02 to 0.2 mV on 1 V and the error control does not see it.

The kit's res_xhigh_po model has a body resistance that turns negative near 76 V a segment, so the
divider and the Rz chain have false DC solutions with nodes at hundreds of volts, and gmin or source
stepping at 5 mA falls into them. Every deck therefore finds its LDOs unloaded by gmin stepping, ramps
the loads up over 100 us in a transient, and solves every later point by Newton alone from there. A deck
stops with an error when a node of an LDO leaves -0.1 to 2.0 V, or when FB of a loaded LDO is more than
50 mV from VREF, so a false solution never gives a figure. The unloaded LDO of the dc testbench may float
above regulation on the pass device's off current, so only its node range is checked. Note that signoff runs ngspice in HSPICE mode, where a dc sweep
solves every point afresh, so the line and dropout decks step VIN one Newton solve at a time.

The start-up testbench differs from the others. Its loads are resistors, so that a disabled output stays
at or above 0 V, and each store is held at {vdd} by a switch that opens at 5 us, before EN rises. Every
node of every LDO starts from a nodeset at its value with EN low (0 V for the unpowered ramp), because
the transient begins with an operating point there. After the window, each source is set to the window's
final VIN with EN high, and the operating point is stepped in gmin from the window's last state, then in
the sources should gmin land in a false solution. Its VOUT is the settled value (`settled_TAG_v`), never
VOUT at the end of the window, and VOUT outside 1 % of it at the window's end fails the run. During the
window the nodes may range from -0.5 to 2.5 V, because a fast start lifts n2 above VIN through Cc.

Each measure is checked on a network of known answer (`tests/test_loop_measure.py`,
`tests/test_step_measure.py`, `tests/test_bench_measures.py`, `tests/test_post_loop.py`,
`tests/test_ringing_measure.py`, `tests/test_startup_measure.py`): Tian's return ratio on an ideal two-pole loop and on loops with three
crossings, Iq and the output errors of the dc testbench around an ideal stand-in drawing a known current,
line regulation from the end points with the worse load first and last, the dropout search on an ideal
regulator and on one whose VOUT crosses the 1 % line twice, undershoot and overshoot on a network whose
rising and falling edges differ, and the ringing ratio in ngspice on a series RLC and on an ideal two-pole
loop at zeta 0.42 (0.234), 0.2 (0.527) and 1.5 (0), each with a 1 mV step on 1 V, and the start-up
measure in ngspice on an RC of 99 us that decays from above (settling to tau ln(excess / band) within
20 ns), rises from below (overshoot 0) or dips below the band and returns (the last exit, not the first
entry). The store's sag at 10 uA and VIN 1.8 V is 98 to 101 mV, against 100 mV for 1 uF charged to 1 V from
10 uF, except 84 mV at ff 85 C, where the disabled pass device's leakage has already lifted VOUT to 0.16 V. The decks' own stops are
tested at FB 49 and 51 mV from VREF and at a node just inside and just outside -0.1 to 2.0 V, and the
load-step and ringing decks stop when the LDO leaves regulation anywhere in the window.

### Resolution

Each step below moves its figure by less than a tenth of its margin against a run at half the step. No
coarser step was tried. The figures at the step come from `signoff run signoff/ldo.toml` on commit b2cfb98
(on commit 5d96446 for startup), and those at half the step from `signoff sim signoff/ldo.toml BENCH
--schematic` at the same point, on a copy of that commit with the step halved in `arimul/render.py`.

| testbench | step | where | figure at the step | at half the step | tenth of the margin |
|---|---|---|---|---|---|
| ringing | 200 ns | ss 85 C, VIN 1.2 V | 0.19100 | 0.19094 | 0.0042 |
| load_step | 200 ns | ss 85 C, VIN 1.2 V | 18.323 mV | 18.330 mV | 3.2 mV |
| dropout | 10 mV | ss 85 C | 151.58 mV | 151.53 mV | 4.8 mV |
| line | 50 mV | ss -40 C | 4.8337 mV/V | 4.8333 mV/V | 0.017 mV/V |
| loop_sweep | 20 points a decade | ff -40 C, VIN 1.2 V | 67.229 deg | 67.233 deg | 2.2 deg |
| startup | 1 us | ss 85 C, VIN 1.8 V | 474.46 us | 474.22 us | 2.6 us |

Against the finer steps of the `.ci/run` of commit 1fb09aa (2 mV, 10 mV, 50 ns and 40 points a decade),
no point of these rows moved by more than 0.76 mV of dropout (ff 27 C), 0.05 mV of undershoot, 0.021 mV/V
of line regulation (ff 85 C), 0.0005 of ringing or 0.04 deg of phase margin. The transient that finds each
LDO's operating point at the start of every deck now takes steps of up to 5 us in place of 1 us. It only
sets the start of the Newton solves, so Iq, pm_light and pm_heavy came out identical at every point, and
pm_light_err and the 40 accuracy samples within 1e-5 of their units.

### Run time

On two cores (`taskset -c 0,1 .ci/run` on a clean clone of commit 69125b9, with the layout) CI took 2,243 s:
venv 9 s, lut 82 s, size 216 s, pytest 135 s, signoff-capmult 8 s and signoff-ldo 1,785 s, of which the
four faults took 111 s. Before the layout (commit 5d96446) it took 1,784 s, with signoff-ldo at 1,278 s.
signoff's per-run logs of the run with the layout give the CPU time of each testbench over all its runs,
on the extracted netlist:

| testbench | runs | CPU time | on the schematic (commit 5d96446) |
|---|---|---|---|
| loop_sweep | 27 | 1,316 s | 1,027 s |
| ringing | 27 | 904 s | 621 s |
| startup | 27 | 693 s | 425 s |
| dc | 58 (18 and 40 mismatch samples) | 135 s | 111 s |
| dropout | 9 | 82 s | 48 s |
| loop | 27 | 82 s | 33 s |
| load_step | 18 | 75 s | 60 s |
| line | 9 | 30 s | 21 s |

One corner was timed on the extracted netlist before its rows were written: the loop testbench at tt 27
C, VIN 1.5 V took 9.5 s with Magic's netlist of 468 devices, 2.2 s with the merged one and 1.7 s on the
schematic (ngspice on one core). The soft start's 27 res_xhigh_po segments and three nodes sit in every
copy of the LDO, so the decks with many copies are the heaviest.

## Layout

`arimul render` writes `layout/ldo.tcl` from the sizing, and `make build/gds/ldo.gds` runs it in Magic. Every
device comes from the kit's generators. The drawing procedures live in plain Tcl files beside the script,
which the test cell's `layout/capmult.tcl` shares in part:

| file | procedures |
|---|---|
| `layout/lib.tcl` | grid, boxes and vias, guard-ring metal, device cells, the channel router `route_floor`, MiM arrays with their buses `mim_array` |
| `layout/pass.tcl` | `pass_array`: the pass device as rows of fingers between a VIN and a VOUT strap, in an n-well with its n+ ring |
| `layout/rows.tcl` | `input_pair`: M1 and M2 in ABBAABBA over BAABBAAB with a dummy at each end of each row, inside a p+ guard ring; `mirror_rows`: M3/M7 and M4/M8 in common centroid with dummies, in one n-well with n+ rings |
| `layout/group.tcl` | `device_group`: the remaining transistors in rows with their own ring (nmos, pmos and the native follower) |
| `layout/res.tcl` | `res_chain` and `divider`: res_xhigh_po segments joined end to end, with a dummy at each end and a p+ ring |

The layout is a floor of blocks on metal2 and below, under a ceiling of MiM arrays on metal3 and metal4.
The pass device hangs from the top edge, so that its 29 um VIN and VOUT straps reach that edge as the ports,
and the nmos, native and pmos groups and Rz hang beside it. Rs lies on its side along the bottom edge.
Between them stand the input pair, Rd, the divider and the mirrors. Two channels join the blocks, with one
metal2 track for each net and metal1 stubs to the blocks' pins. A net in both channels is joined on a
metal1 spine at the left edge. Cc and Cb fill the left of the ceiling, and Cs, Csv, Cc2 and Cz its right.
Each array's plates leave on metal4 buses to metal3 lines in the side margins, which drop to their tracks.
The other ports (VSS, VSNS, VREF, IBIAS and EN) are the left ends of their tracks, labelled on metal2.

| figure | value | limit |
|---|---|---|
| bounding box | 243.3 x 156.4 um | |
| area | 38,055 um2 | 40,000 um2 |
| wiring capacitance | 6,535 fF | |

n1, the amplifier's output, is the one node whose wiring the loop notices. Its track keeps an empty track on
each side and takes the top of its channel, next to the groups that it joins. The mirrors stand under those
groups, Cc2's n1 plate drops straight into the floor beside them, and the nmos group keeps n1 apart from its
other tracks. Cc2 has its top plate on n1, so that its bottom plate on nb lies between n1 and the floor.

`python -m arimul.layout_check build/gds/ldo.gds --cell ldo --label tail --gates 20` checks the input
pair's guard ring. It finds the label `tail`, which the pair block puts on its common source, takes the
innermost closed p+ tap ring around it and counts the gates inside, which must be the pair's 16 units and
4 dummies. `tests/test_layout_ring.py` runs it on the drawn LDO, and on copies drawn with the ring removed
and with a 1 um gap cut into it, which must fail.

signoff extracts the layout with Magic (capacitance only, as in CI). Magic writes each of the 347
transistor fingers as a device, which made every testbench about four times slower than the schematic, so
`make build/pex/ldo.spice` takes signoff's extraction and `arimul.pex` writes parallel fingers of equal nets
and size as one device with m (and mult, which the kit's mismatch reads), 50 in all. signoff holds that
netlist to the schematic and its capacitance to Magic's. At tt, 27 C, VIN 1.5 V the loop testbench gave the
same margins to five digits on both netlists.

## Results after extraction

From `signoff run signoff/ldo.toml` on the extracted netlist (the `.ci/run` of commit 69125b9, whose
figures equal those of the run on its tree before the commit), with the schematic's figures from the run of
commit 5d96446. DRC (the kit's KLayout deck and Magic) and LVS
(82 devices, 7 ports) pass. Every binding row but the two start-up rows is met at every corner. The rows
dropout_rc and line_reg_rc, which hold dropout and line regulation on an extraction with wire resistance,
have no testbench in signoff yet.

| row | after extraction | where | on the schematic | limit |
|---|---|---|---|---|
| pm_light | 77.7 deg | ss 27 C, VIN 1.2 V | 78.6 deg | 45 deg or more |
| pm_heavy | 92.6 deg | ff 85 C, VIN 1.2 V | 92.8 deg | 45 deg or more |
| pm_sweep | 65.2 deg | ff -40 C, VIN 1.2 V | 67.2 deg | 45 deg or more |
| pm_light_err | 1.5 deg | ff -40 C, VIN 1.2 V | 0.6 deg | 10 deg |
| pm_heavy_err | 1.2 deg | ff 85 C, VIN 1.2 V | 1.2 deg | 10 deg |
| pm_sweep_err | 1.5 deg | tt 85 C, VIN 1.2 V | 1.6 deg | 10 deg |
| ringing | 0.230 | ff 27 C, VIN 1.2 V | 0.191 | 0.233 |
| iq | 8.24 uA | ff 85 C, VIN 1.8 V | 8.24 uA | 10 uA |
| dropout | 151.8 mV | ss 85 C | 151.6 mV | 200 mV |
| undershoot | 20.2 mV | ss 85 C, VIN 1.2 V | 18.3 mV | 50 mV |
| line_reg | 4.86 mV/V | ss -40 C | 4.83 mV/V | 5 mV/V |
| area | 38,055 um2 | | | 40,000 um2 |
| startup_overshoot | 0.09 mV at VIN 1.8 V but one event | ff -40 C | 0.2 mV | 50 mV |
| startup_settle | 495.5 us at VIN 1.8 V but one event | ss 85 C, EN step, 10 uA | 474 us | 500 us |
| noload_vout (stretch) | 0.49 % | ff 85 C, VIN 1.8 V | 0.47 % | 3 % |
| accuracy (stretch) | 1.57 % | tt, sample 24 of 40 | 2.26 % | 2 % |
| pm_gate (own, stretch) | missed, lower than on the schematic | | 37.9 deg (ss 27 C, VIN 1.5 V) | 45 deg |

The model predicts the PM at both load ends within 1.5 deg of the extracted loop. The probe in the pass gate
lead runs on a schematic copy of the LDO inside the loop_sweep testbench, so signoff's figure for pm_gate is
the schematic's in the extracted run too. The accuracy row reads better than on the schematic because the
merged netlist carries mult, so a device of m units gets the mismatch of m units; the rendered netlist's
m alone gives a multi-unit device the mismatch of one unit.

Of the planted faults, pass_half_width is caught by dropout (255.7 mV), out_to_tap_short by LVS (VOUT and FB
become one net) and poly_spacing_cut by DRC (poly.2, 0.1 um against 0.21 um). cc2_tenth stays a listed miss.
The capacitor-multiplier test cell is drawn, extracted and signed off as before (SIGNOFF PASS): on its
extracted netlist Ceq is within 17.0 % of its prediction and its pole within 5.9 %, both at ff 85 C, VIN
1.2 V, against 20 % (the `.ci/run` of commit 69125b9).

### Ringing and n1

The ringing row is the one that extraction moved most. The first extracted layout read 0.254 at ff 27 C,
VIN 1.2 V, against 0.180 on the schematic there. Removing every parasitic capacitor of n1 from that netlist
brought it back to 0.189, and removing those of n2, nb or ng instead moved it by 0.003 to 0.014, so the
wiring on n1 was the cause. The model agrees: 80 fF more at n1 lowers its least zeta from 0.483 to 0.434
(`arimul predict`, ff 27 C, VIN 1.2 V). A sizing with those 80 fF in the model found no candidate above
zeta 0.395, so the layout was changed instead. Each step below is the extracted netlist at ff 27 C, VIN 1.2
V (`signoff sim signoff/ldo.toml ringing`):

| layout | wiring on n1 | ringing, worst |
|---|---|---|
| first layout | 81 fF | 0.254 |
| Cc2's top plate on n1 | 81 fF | 0.248 |
| empty tracks beside n1, narrow drain tracks in the mirrors | 75 fF | 0.244 |
| mirrors moved under the groups, Rz into the top band | 70 fF | 0.240 |
| Cc2's n1 plate dropped into the floor beside them | 63 fF | 0.237 |
| n1 at the top of channel B | 56 fF | 0.232 |
| n1 kept apart in the nmos group and from the mirrors' source track | 54 fF | 0.230 |

The row is met with 1 % to spare. Two sizes would buy more: on the netlist of the second row, Cc2 of 6 um in
place of 7 um read 0.216, and on that of the third, Cb of 20 plates read 0.211, but the sizing chooses
neither and Cb's four plates would take the area row past its limit. At the crossings (`signoff/crossings/ldo.toml` on the
extracted netlist, ringing only) the row reaches 0.253 at sf with R and C low, 85 C, and 0.236 to 0.238 at
ss with R and C low and sf with R and C high, 85 C.

### Wire resistance

CI extracts capacitance only. One run with `parasitics = "rc"` outside CI (a copy of `signoff/ldo.toml`,
`signoff sim` of dropout and line) gave dropout up to 159.1 mV (ss 85 C, against 151.8 mV) and line
regulation up to 5.15 mV/V at ss -40 C and 5.14 mV/V at ss 85 C, against 4.86 mV/V and the 5 mV/V limit.
The straps and fingers of the pass device add about 1.5 ohm at 5 mA, and at VIN 1.2 V the lost headroom
lowers the loop gain. The dropout run at ss -40 C found no operating point with 15,727 resistors. The pass
device's own hand estimate was 0.5 ohm from each strap to its farthest finger.

### Start-up after extraction

At VIN 1.8 V every event meets both rows but one: the store event at ss -40 C. There the current into FB
holds FB at only 0.48 to 0.55 V when EN rises, under VREF, so the loop turns the pass device fully on, n1
falls to 0 V and VOUT overshoots by 52 mV at 5 mA. At 10 uA VOUT peaks at 1.10 V and is still 1.075 V after
1 ms. On the schematic the same event reaches 0.99 V and regulates after a wait, so the extra capacitance at
n1, nb and ng tips it over. A stronger injector would hold FB above VREF, but it would also lengthen the
hot tail, which now leaves 4.5 us of the 500 us row at ss 85 C, VIN 1.8 V.

## Start-up

The soft start holds the loop in regulation from the moment EN rises. MSI drives a current into FB, which the
loop balances by holding VOUT at 1.0 V minus that current times Rf1, and the current dies away as vc charges
from EN through Rs (about 240 us). VOUT rises as the current falls, and it comes up from below, because at 10
uA only the load and the divider could pull an overshoot back (about 13 mV/ms). Where the current at the
release is smaller than 1.0 V / Rf1, as at VIN 1.2 and 1.4 V and at -40 C, VOUT first steps to 0.1 to 0.7 V
within 30 us of EN and then follows the current. Rd limits MSI's current at VIN 1.8 V and makes it follow vc
more nearly linearly. Without it the design review found VOUT's whole ramp within about 0.2 V of vc (R8-1).

When EN is low, MSW cuts MSI's supply and Rs discharges vc into EN, so the soft start draws no current while
the LDO is off. Csv couples half of a fast VIN rise into vc, so a VIN step restarts only a little of the ramp.
A 1.2 to 1.8 V step in 1 us leaves vc 0.3 V below VIN, MSI puts up to 0.37 uA into FB, and at ff 85 C and 5 mA
VOUT falls 31 mV below its level about 34 us after the step (a scratch deck on the netlist of commit 5d96446,
and the attempts below for the capacitor's split). There is no reset switch, so a short EN low restarts the
amplifier but only a little of the ramp (R8-3).

The soft start draws no current once vc has reached EN, and it adds about 4,800 um2 of MiM and 19.9 Mohm of
res_xhigh_po. Against commit b2cfb98, Iq (8.24 uA), dropout, line regulation, undershoot and ringing moved by
under 0.1 %. MSI's off current into FB (8.7 nA at ff 85 C, VIN 1.8 V, no load) lowers VOUT by about 1 mV
there, so the no-load error fell from 0.58 to 0.47 %. The accuracy samples moved as well (2.26 % against 2.56
%). MSI's off current at tt 27 C (0.13 nA in sample 26) moves VOUT by under 0.02 mV, so the likely cause is
that the mismatch draws now also cover the soft start's devices, which was not traced.

| event | load | VIN 1.8 V: overshoot, settling | VIN 1.2 and 1.4 V: overshoot, settling |
|---|---|---|---|
| EN step, VIN ideal | 10 uA | 0 mV, 230 to 474 us | 0 mV, 167 to 405 us |
| EN step, VIN ideal | 5 mA | 0 mV, 227 to 466 us | 0 mV, 164 to 397 us |
| EN step, VIN a 10 uF store | 10 uA | 0.002 mV, 222 to 460 us | 0.002 mV, 158 to 390 us |
| EN step, VIN a 10 uF store | 5 mA | 0.2 mV, 211 to 427 us | no figure: the store empties |
| VIN ramp, EN tied to VIN | 10 uA | 0 mV, 182 to 352 us | 0 mV, 143 to 297 us |
| VIN ramp, EN tied to VIN | 5 mA | 0 mV, 179 to 344 us | 0 mV, 140 to 283 us |

The figures are the least and greatest over the corners and temperatures, from `signoff run signoff/ldo.toml`
on commit 5d96446 (each run's `post.log` prints every event). The longest settling is the EN step at ss 85 C,
VIN 1.8 V, 10 uA (474 us against 500 us). The timing is slowest there because R and C are high and MSI's
threshold is low, so its subthreshold tail lasts until vc is close to VIN.

The store event at 5 mA cannot settle at VIN 1.2 or 1.4 V for any LDO. Charging 1 uF to 1 V takes 0.1 V from
the 10 uF store, and 5 mA for the 1 ms window takes another 0.5 V, against 0.02 V from the 20 uA feed. From
1.4 V the store falls below 1.15 V (dropout at 5 mA) about 0.3 ms after the release, and from 1.2 V at once,
so VOUT follows VIN down and is still falling when the window ends (0.38 V against a settled value of 0.26 V
at tt -40 C, VIN 1.2 V). That run fails, as the testbench must, so the rows stand in `signoff/pending` for
those 18 points. At VIN 1.8 V the store ends near 1.3 V and VOUT settles.

VOUT does not rise smoothly at VIN 1.8 V. After the pass device has turned off, the static sink (0.6 uA)
lowers ng across the 17 pF of the pass gate only slowly, and once the pass device conducts, the dynamic sink
pulls ng down faster. The current then overshoots the need, VOUT steps up by 0.1 to 0.4 V, and the loop turns
the pass device off again. VOUT comes up in a few such steps, never above its target, but the input current
peaks at 117 mA (ff -40 C, VIN 1.8 V) for a few us a step. At VIN 1.2 V the peak is about 20 mA. The store at
10 uA sags by 98 to 101 mV at VIN 1.8 V (84 mV at ff 85 C, where VOUT already sits at 0.16 V with EN low),
which the start-up block's hysteresis must exceed by 50 mV.

A 0.5 us EN low at 5 mA, after the LDO has settled, dips VOUT by 21 to 44 mV and lifts it by up to 20 mV as
the amplifier restarts (ss -40 C, VIN 1.2 V; ff 85 C and tt -40 C, VIN 1.8 V). At 10 uA the dip is under 4 mV.
A 50 us EN low lets the 5 mA load discharge 1 uF by about 240 mV, and the partial soft start that follows
peaks 53 mV above the settled VOUT (tt -40 C, VIN 1.8 V). No row covers EN pulses. These come from scratch
decks on the netlist of commit 5d96446 that start the LDO, wait 780 us and pulse EN.

### Attempts at the start-up

The first attempts ran on scratch decks of the same six events with the settled value taken as VOUT at the
end of the window, on the netlist of commit 1a64e8d with the changes shown (2026-12-23). The later ones
ran the start-up testbench in copies of the project with the sizing changed.

| attempt | change | result |
|---|---|---|
| none | Cb to VIN, as committed before | EN step 1.53 V peak at 10 uA (ss -40 C, VIN 1.8 V), VIN ramp 1.72 V |
| Cb to VSS | only the plate | EN step 1.53 V, VIN ramp 1.030 V at 10 uA (ff -40 C, VIN 1.8 V) |
| reference ramp | an RC of 8 Mohm and 4.9 pF on M1's gate, reset while EN is low | EN step 1.48 V (ss -40 C, VIN 1.8 V): the nfet pair carries no current until the ramp reaches about 0.45 V, so VOUT catches up from 0 in one step with nb still high |
| ramp on both inputs | as above, with a third input on FB's side at VREF minus the ramp | EN step 1.38 V: at 0.3 V on both inputs the pair is off |
| current into FB | an RC of 16 Mohm and 9.7 pF from EN, pfet_01v8 W 2 L 2 um | no overshoot at VIN 1.8 V, but VOUT reaches 1.071 V at ss -40 C, VIN 1.2 V, where the injector is too weak |
| lvt injector | pfet_01v8_lvt W 2 L 2 um, 16 Mohm and 9.7 pF, or 24 Mohm and 12.8 pF | 16 Mohm: settling up to 350 us, but the store event at 10 uA 11 mV over the window's end value (ss -40 C, VIN 1.2 V); 24 Mohm: no overshoot at six points, settling up to 628 us |
| half the capacitor to VIN | 4.9 pF to VSS and 4.9 pF to VIN, 20 Mohm | a 1.2 to 1.8 V step in 1 us at 5 mA dips VOUT by 12 mV (ff 85 C) against 115 mV with all of it to VSS |
| Cb to VIN with the soft start | the plate back to VIN | the VIN ramp overshoots the window's end value by up to 671 mV (ss -40 C, VIN 1.8 V, 5 mA), so Cb stays at VSS |
| committed | Rd 118 kohm, MSI W 4 L 1 um, no reset switch, 19.9 Mohm | every point but the store at 5 mA and VIN 1.2 or 1.4 V, settling at most 474 us |
| weaker injector | MSI W 1 L 2 um, Rd 60 kohm | store at 10 uA overshoots 18 mV at ss -40 C, VIN 1.2 V, and settles in 759 us |
| longer injector | MSI W 2 L 4 um, no Rd | the same store event 14 mV, 428 us |
| shorter timing | Rs 22 segments (16.2 Mohm) | the store event at ss -40 C, VIN 1.8 V is still 54 mV high after 1 ms |

The last three ran the start-up testbench at tt, ss and five crossings. Each misses a locked point that the
committed sizing meets, so the margin at ss 85 C (26 us) was not bought with a faster ramp. The design
review of the soft start is R8-1 to R8-9 in `doc/design_review.rst`.

## Crossings outside the specification's corners

`signoff/crossings/ldo.toml` runs the loop, loop_sweep, ringing, dc, line and load-step testbenches at the
corners that the specification does not pair: ss with R and C low and IBIAS x1.2, ff with R and C high and
IBIAS x0.8, and sf and fs with both, at -40, 27 and 85 C and VIN 1.2 and 1.8 V (42 points a row). It needs
the sf and fs tables (`arimul lut --corners sf fs`) and is not part of CI. The run of 2026-12-23
(`signoff run signoff/crossings/ldo.toml --only spec`, the sizing of commit 771cb1f) misses two rows:

| row | worst | where | what was seen |
|---|---|---|---|
| line_reg | 46.3 mV/V at 10 uA | fs, R and C low, 85 C | at VIN 1.8 V VOUT rises to 1.02 to 1.035 V at 10 uA (dc testbench), and the unloaded LDO floats to 1.67 to 1.73 V, so the fast pass device's off current is the likely cause; not traced further |
| line_reg | 33.8 mV/V at 5 mA | sf, R and C high, 85 C | the fault is at VIN 1.2 V and 5 mA at every sf point (18 to 34 mV/V), where the slow pass device needs the most gate drive; not traced further |
| pm_heavy_err | 13.3 deg | sf, R and C high, 85 C, VIN 1.2 V | the model's PM against the testbench's at 5 mA (11.0 deg at sf, R and C low) |

Where the runs gave figures, the least PM over the sweep is 67.5 deg (sf, R and C low, 27 C, VIN 1.2 V),
the model is within 2.0 deg of it, and the ringing ratio is at most 0.200 (sf, R and C high, 85 C, VIN
1.8 V). PM is 77.5 deg or more at 10 uA and 86.9 deg or more at 5 mA, Iq is at most 8.20 uA and the
undershoot at most 24.2 mV. The probe in the pass gate lead gives 37.9 deg at worst (ff, R and C high,
-40 C, VIN 1.8 V). At fs and 85 C three or four runs of each testbench give no figure: the unloaded LDOs of
the seed float VOUT up on the fast pass device's off current, the 500 us ramp does not bring them back,
and the Newton solve from there fails. One load step at sf, R and C high, 27 C, VIN 1.2 V stopped on an
overflow. The sizing checks its headroom and the buffer at tt, ss and ff only, so these misses stay
listed in `signoff/pending` until it covers sf and fs.

The start-up testbench ran at the same crossings and at tt, at -40 and 85 C and VIN 1.2 and 1.8 V, from a
copy of `signoff/crossings/ldo.toml` that keeps only its startup bench and rows (`signoff run ... --only
spec` on commit 5d96446). Where the pfet's threshold is low and R and C are high, the injector's tail is
long: the EN step at 10 uA settles in 576 and 700 us at ff, R and C high, 85 C, in 825 us at fs, R and C
high, and in 537 us at fs, R and C low (85 C, VIN 1.2 V), and at fs 85 C, VIN 1.8 V VOUT is still outside
the band after 1 ms. At sf, -40 C, VIN 1.2 V the EN step at 10 uA overshoots by 19 mV and settles in
830 us with R and C low, and is still 18 mV high after 1 ms with R and C high. Every other event meets
both rows there, but for the store at 5 mA and VIN 1.2 V, which empties as at the locked corners. These stand in `signoff/pending` (`arimul:crossings:startup_hot`,
`arimul:crossings:startup_cold`).

## Attempts at the phase margin and the ringing

Each attempt was sized by the model and run through the loop and line testbenches on the schematic on
2026-12-23. PM is the least at 5 mA over the 27 points, line regulation the worst over 9.

| attempt | sizes that moved | PM at 5 mA | line regulation |
|---|---|---|---|
| first sizing | none (Kx 4, Cc 16.2 pF, Cc2 7 um, M4/M8 2/8 of 2/2 um) | 35.8 deg | 4.96 mV/V |
| wider sense mirror | M4/M8 x4 (8/32 and 4/16 units), Cc2 3 um, Cc 4.9 pF | 80 to 81 deg | 5.50 to 6.11 mV/V |
| longer sense mirror | M4/M8 L 3 um or 3.5 um | 11 to 41 deg | 4.37 to 4.64 mV/V |
| longer sense mirror, L 2.5 um | M4/M8 4/16 of 2/2.5 um, Cc 4.9 pF | 71 deg, model 27 deg off | 4.99 mV/V |
| Cb | Cb 3.25 pF, Cc 24.4 pF, rest as the first sizing | 103.6 deg | 4.83 mV/V |

A wider or longer sense mirror trades line regulation against phase margin, and a Cc2 below 7 um breaks
the test cell's Ceq rows, so Cb was taken. Its design review is in `doc/design_review.rst` (R5-1 to R5-9).
Note that the capacitor-multiplier test cell does not contain Cb. With Cb drawn in it the locked row
ceq_pole_err misses by 26 to 28 %, because the row compares the half-value frequency of Im(Y)/omega
with fp itself, and the two part when Cx + Cb is many times Cc2.

The probe at VSNS does not see the loop through Cc, so the ringing row was added with the load sweep.
The first two attempts below are the committed sizing with the Cc and Cb plates changed as shown, run
through the loop_sweep and ringing testbenches of commit b2cfb98 at tt and its nine temperature and VIN
points (`signoff sim signoff/ldo.toml ringing loop_sweep --schematic --corner tt`), with the loads of
least damping of the committed sizing. The third is the committed sizing in the `.ci/run` of the same
commit, at all 27 points. The model's least zeta is the least of `arimul predict` over the 27 points.

| attempt | sizes that moved | ringing, worst | probe in the pass gate lead | least PM over the sweep | model's least zeta |
|---|---|---|---|---|---|
| Cb 3.25 pF | Cb 4 plates, Cc 30 plates (the sizing of commit 028e2bc) | 0.427 to 0.449 at 5 mA (tt) | 28.9 to 31.0 deg (tt) | 71.5 deg (tt) | 0.282 |
| Cb 6.5 pF | Cb 8 plates, Cc 30 plates | 0.235 to 0.261 at 349 uA (tt) | 38.9 to 40.7 deg (tt) | 69.2 deg (tt) | 0.394 |
| Cb 13 pF | Cb 16 plates, Cc 35 plates | 0.191 (ss 85 C, VIN 1.2 V, 143 uA) | 37.9 to 50.3 deg | 67.2 deg | 0.475 |

The third is the committed sizing. Its ringing row is met at every corner. The probe in the pass gate
lead still reads under 45 deg above about 2 mA, where the ringing at VOUT is at most 0.15, so that
stretch row stands unmet. The model puts the damping highest near 16 plates of Cb, because a larger Cb
pulls the multiplier's pole under the pair and lets a slower pair form at 5 mA. With 30 plates of Cc its
least zeta is 0.48 at 16 plates of Cb, 0.43 at 20 and 0.36 at 32 (`arimul predict` over the 27 points,
commit b2cfb98).
