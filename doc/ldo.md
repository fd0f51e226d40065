# The LDO as sized

The LDO regulates VOUT to 1.0 V from a storage capacitor of 1.2 to 1.8 V, for loads from 10 uA to 5 mA
into 1 uF. It follows "Design of an LDO with capacitor multiplier" (Journal of Semiconductors 31(7), 2010):
an error amplifier whose Kx mirrors multiply the Miller capacitor Cc (through the diode M3) and the
capacitor Cc2 at n1 (through the diode M4), a buffer that drives the pass gate ng, and a pfet pass device.
`arimul size` chooses every size from the specification and the gm/ID tables and writes
`designs/ldo.sizing.yaml`; the netlist, benches and layout come from that file in later steps.

## Ports

| pin | function |
|---|---|
| VIN | input, 1.2 to 1.8 V |
| VSS | ground and substrate |
| VOUT | pass device drain, top of the divider through VSNS |
| VSNS | sense, tied to VOUT outside the block; the loop testbench breaks the loop here |
| VREF | 0.6 V reference; it also biases the gates of the cascodes M5C and M6C, and draws no current |
| IBIAS | bias current into the diode M14, 0.3 uA nominal |
| EN | enable, active high at VIN level |

## Circuit

| devices | role |
|---|---|
| M14, M9, M11 | IBIAS diode, the tail (2 x IBIAS) and the buffer's static sink (2 x IBIAS) |
| M1, M2 | nfet_01v8_lvt input pair, VREF and FB |
| M3/M7, M4/M8 | pfet_01v8_lvt diodes and their Kx mirrors; Cc from VOUT to n2 (M3), Cc2 from n1 to nb (M4) |
| M5/M6, M5C/M6C | the nfet mirror that folds M7's current onto n1, cascoded, both cascode gates at VREF |
| M10 | native nfet_03v3_nvt follower, gate n1, source ng |
| M12, M15, M13, M16 | the dynamic bias: M12 senses the pass current (gate ng, 1/100 of Mp), M15 takes it, M13 sinks a copy from ng through M16, which limits it |
| Rz, Cz | low-pass filter between M15 and M13 |
| Mp | pfet_01v8_lvt pass device, L 1 um, fingers of 10 um |
| Rf1, Rf2 | res_xhigh_po divider, 4 and 6 equal segments |
| MEN1 to MEN5, MEI1, MEI2 | enable switches and the EN inverter |

Note that the amplifier, the buffer and the pass device differ from the first plan in five places, each
for a reason that a single-device run or a scratch simulation showed:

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
- The divider draws about 3.9 uA at the worst corner instead of 1.2 to 1.7 uA, because the wider pass
  device leaks 1.68 uA there and the divider must take at least twice that.

## Sizing

`make size` runs `arimul size specs/ldo.yaml` on the tables in `build/lut` and writes
`build/size/ldo.sizing.yaml`. signoff holds the committed `designs/ldo.sizing.yaml` byte-equal to it, and
`make views` copies it over. The sizing takes about 70 s on eight cores.

| step | rule |
|---|---|
| pass device | the narrowest, in steps of 10 fingers, that keeps n1 at least 100 mV above the cascode node n6 at VIN 1.2 V and 5 mA at every ss temperature |
| divider | the longest segment whose current at ff 85 C, VIN 1.8 V, R low is at least twice the pass device's off current; ngspice applies res_xhigh_po's temperature coefficients to its heads only, not to its body, so the segment is taken at 25 C, which gives the lower current |
| Iq | at no load, ff 85 C, VIN 1.8 V and IBIAS x1.2 it must stay within the 10 uA limit, else the sizing is refused |
| buffer | n1 must rise with ng at every corner, temperature and VIN end, else the buffer has two states and the sizing is refused |
| compensation | Kx (2 or 4), M3's fingers, the Cc array and Cc2 by the model's least phase margin over the load sweep (10 uA to 5 mA, five loads a decade) at every corner, temperature and VIN end |

The operating point at each condition comes from the tables alone: the bias diode, the pair's split that
balances n1, the mirrors and cascodes at their own drain voltages, the pass gate for the load, the sense
and the sinks, and the follower's gate. The loop is the paper's node equations, eqs. (3) to (5), with
named extensions: the divider ratio, Cc2 as eq. (2) with Cx, the gate capacitance at n2, the two input
devices driving the two diode nodes, the follower's pole, and the filtered dynamic sink. Eq. (6) as
printed is kept and reported beside it. `arimul predict --corner ss --temp -40 --vin 1.2 --load 5e-3`
prints the model's figures at one condition.

## Predicted figures

From `make size` on 2026-12-23 with eight workers, the run that wrote the committed sizing file:

| figure | value | condition |
|---|---|---|
| Iq at no load | 8.71 uA | ff 85 C, VIN 1.8 V |
| pass off current | 1.68 uA | same |
| n1 above n6 | 102 to 170 mV | ss, VIN 1.2 V, 5 mA |
| least PM, search | 46.0 deg | ss 27 C, VIN 1.8 V, 5 mA |
| least PM over the sweep | 44.4 deg | ss 27 C, VIN 1.8 V, 5 mA |
| PM at 10 uA | 81.2 to 88.6 deg | every corner |
| line regulation (tables) | 5.84 mV/V | ss -40 C, 5 mA |
| VOUT(1.2 V) - VOUT(1.8 V) at 5 mA | -2.6 to -3.5 mV | ss |
| Cc by eq. (12) | 3.08 pF | tt 27 C, 5 mA, zeta 0.707; the sizing uses 16.2 pF |
| MiM saved against plain Miller capacitors | 24,600 um2 | (1 + Kx) Cc2 and Kx Cc |

The paper compares its 20 pF of Cc with 99 pF for nested Miller compensation, but gives no gm values, so
that comparison is context only.

The table model applies the kit's temperature coefficients to the whole divider, where ngspice applies
them to the resistor heads only, so its Iq at 85 C is about 0.5 uA above what ngspice will show.

Two of these figures miss what the specification asks, and both stay on the pending list: the least
phase margin at 5 mA and VIN 1.8 V (44.4 deg against 45) and the line regulation at 5 mA (5.84 mV/V
against 5). The table model is pessimistic for line regulation. Its VDS grid is coarse where M8 and the
cascode sit, and a scratch ngspice run of an earlier sizing with the same topology gave 3.7 to 4.9 mV/V
where the table model gave 5.3 to 6.3.

## Cross-check by simulation

A scratch netlist written from this sizing file (not in the repository, since the LDO's own netlist and
testbenches are the next step) was run in ngspice with the loop broken at VSNS by a 1 GH inductor and a
1 F injection capacitor, and with a `.nodeset` of FB at 0.6 V and VOUT at 1.0 V. It covered tt/ss/ff,
-40/27/85 C, VIN 1.2 and 1.8 V, and 10 uA, 300 uA and 5 mA, 54 runs, on 2026-12-23. The model's phase
margin is compared with the simulated one, both taken as the least over every unity crossing.

| load | model minus simulation | least simulated PM |
|---|---|---|
| 10 uA | -0.3 to +0.6 deg | 80.7 deg |
| 300 uA | -3.9 to -1.2 deg | 68.9 deg |
| 5 mA, VIN 1.8 V | +7.1 to +12.9 deg | 31.8 deg (ss 27 C) |
| 5 mA, VIN 1.2 V | -0.3 to +65 deg; the model finds one crossing where the simulation finds three | 45.5 deg |

The heavy-load difference is larger than the 10 deg that rows pm_heavy_err allow, and the simulated phase
margin at 5 mA misses 45 deg, so pm_heavy, pm_sweep and pm_heavy_err stay open. Six of the 54 runs did not
reach a regulating operating point even with the `.nodeset`: their loop gain was near 1e-9, from either a
latched state (VOUT 1.75 V, n1 near 0) or a non-physical one with the divider at hundreds of volts, which
comes from the kit's res_xhigh_po voltage coefficient. The testbenches must start the LDO in its
regulating state, and a start-up transient must show that it gets there by itself.
