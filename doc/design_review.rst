Design review table
===================

You find here every case that the design reviews raised against the LDO and its test cell, one row each,
with its severity, its fix and the test or run that covers it. Where the part is not built yet, the result
names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - result so far
   * - DR-1
     - At ss, VIN 1.2 V and 5 mA, a native follower alone leaves the pass gate (ng) 0.19 to 0.44 V above
       VSS (-40 to 85 C). At L 1.0 um the pass device then carries only 0.17 to 0.34 mA per 100 um, so W
       would grow to 1,500 to 3,000 um and leak more at ff 85 C than the divider sinks. Line regulation
       allows 3 mV over 0.6 V against the 10 mV of the dropout definition, which makes it the tighter row.
     - high
     - The buffer's sink pulls ng to within 50 mV of VSS in dropout (class AB). The pass device is L
       1.0 um and W 800 to 1,000 um, sized so that VOUT at VIN 1.2 V stays within 2 mV of VOUT at 1.8 V at
       5 mA and every ss temperature, with n1 at least 0.1 V above its floor.
     - A testbench figure of ng's minimum, and line regulation and dropout at ss -40, 27 and 85 C on the
       schematic.
     - Met on the schematic at every corner (``signoff run signoff/ldo.toml, 2026-12-23``). Dropout is at most 151 mV (ss 85 C) and line
       regulation at most 4.83 mV/V (ss -40 C, 5 mA). The dropout testbench prints ng where VOUT is 1 %
       low (``ng_dropout_mv``): 141 to 267 mV at ss, because the 2,000 um pass device carries 5 mA well
       before the sink pulls ng to its floor. Both rows stay open until the LDO is drawn and extracted.
   * - DR-2
     - At ff, 85 C, VIN 1.8 V and no load, IBIAS x1.2 turns 7.0 uA of mirrored current into 8.4 uA, and the
       divider at R low draws 1.2 uA. A pass off current of 2 to 3 uA lifts VOUT, and the total passes the
       10 uA limit.
     - high
     - The budget is closed at ff 85 C, 1.8 V. Mirrored currents are at most 5.5 uA nominal, and the pass
       off current is at most half the divider current. ``arimul size`` refuses a sizing past either bound.
     - Sizing tests just past each bound, and a dc testbench at ff 85 C.
     - ``arimul size`` refuses a worst-corner Iq over 10 uA and a pass off current over half the divider
       current (``tests/test_size.py::test_iq_just_over_the_limit_is_refused``,
       ``::test_off_current_just_over_half_the_divider_is_refused``, each with the case 1 nA or one 0.1 um
       divider step either side). The committed sizing gives 8.71 uA at ff 85 C, 1.8 V, with the pass
       device leaking 1.68 uA into a divider of 3.92 uA (``make size``, 2026-12-23). The mirrored currents
       are 3.0 uA nominal in the amplifier. The dc testbench gives at most 8.24 uA, at ff 85 C and VIN
       1.8 V, on the schematic (``signoff run signoff/ldo.toml``, 2026-12-23).
   * - DR-3
     - At ss, gM4 x0.8 from IBIAS and the MiM at +11 % put the measured pole at 0.72 of a nominal
       prediction, an error of 28 % against 20 %. The sense node's gate capacitance, (1 + Kx) Cgs4, lowers
       fp by a further 6 to 33 %, and eq. (6) leaves out the divider ratio beta = 0.6.
     - high
     - Every prediction uses the run's process, temperature, VIN, IBIAS scale and R/C corner. Cx enters as
       a named extension of eq. (2), and beta enters the loop gain.
     - ``ceq_err`` and ``ceq_pole_err`` at all corners in ``signoff run signoff/capmult.toml``,
       ``tests/test_post.py::test_prediction_moves_with_ibias_scale_and_cap_corner`` and
       ``tests/test_kit.py::test_mim_against_ngspice``.
     - The unit tests pass. After extraction ``ceq_err`` is at most 10.8 % (ff 85 C) and ``ceq_pole_err``
       at most 4.5 % (ff -40 C) against 20 %, from ``.ci/run`` on commit e5668a6. The per-corner table is
       in ``doc/capmult.md``. The PM half comes with the loop testbench and is not built yet
       (``ldo:spec:pm_light_err*``, ``ldo:spec:pm_heavy_err*``).
   * - DR-4
     - Cc2 at a tenth lowers zeta about threefold and raises the PM at the first unity crossing, while the
       peak can add later crossings at low phase. Taking PM at "the" crossing passes the fault and misses a
       real instability.
     - high
     - PM is the least over all crossings and is reported with the gain margin and the number of
       crossings, in the model and in the testbench's measure. The fault is predicted before its entry is
       written, and a fault that fails nothing is listed as a miss, never forced.
     - Unit tests on a loop with three crossings, once with the worst first and once with the worst last.
     - ``arimul.model.phase_margin`` takes the least over every crossing and reports the gain margin and the
       count (``tests/test_model.py::test_phase_margin_takes_the_least_of_three_crossings``, worst first at
       Q 6 and worst last at Q 8, and ``::test_gain_margin_takes_the_least_of_two_crossings``). The sizing
       chooses by it. The loop testbench's measure does the same
       (``tests/test_loop_measure.py::test_least_margin_over_three_crossings``, both orders, on ideal
       networks in ngspice). For the committed sizing the model predicts that Cc2 at a tenth raises the
       least PM at 5 mA over the 27 points from 93.8 to 97.2 deg, and the least over the load sweep from
       66.3 to 74.2 deg (``arimul predict`` at every point, with and without the fault's patch, commit
       b2cfb98). The fault's run of ``signoff run signoff/ldo.toml`` on the same commit gives pm_heavy
       96.4 deg at least, against 92.8 deg without it, so the fault cannot fail ``pm_heavy`` and is a listed
       miss (``ldo:faults:cc2_tenth``).
   * - DR-5
     - The native follower sits at VGS -0.03 to -0.42 V and VSB 0.3 to 1.6 V. A table of VGS 0 to 1.8 V
       and VSB 0 and 0.4 V clamps silently and sizes the pass device at about half the width it needs.
       nfet_03v3_nvt has models only for L 0.5 to 0.9 um, and nfet_01v8_lvt only for W of 0.42 um a finger
       or more.
     - high
     - Each device is swept inside its model's range (the native at VGS -0.8 to 1.8 V and VSB 0 to
       1.8 V), with interpolation in VDS too. A look-up outside the table is refused, naming the device,
       the quantity and the bound.
     - A test that an out-of-table look-up fails, and a test that every size in the sizing file simulates.
     - ``arimul lut`` sweeps each device inside its range (the native at VGS -0.8 to 1.8 V and VSB 0 to
       1.8 V, the lvt nfet at VSB up to 0.6 V for the cascodes) and refuses every look-up outside the table,
       naming device, quantity and bound (``tests/test_lut.py::test_outside_table_is_refused``). One table
       point of each device agrees with its own op within 0.01 % in id and gm
       (``::test_table_against_single_point_run``). Every device of the committed sizing simulates
       (``tests/test_size.py::test_every_committed_device_simulates``).
   * - DR-6
     - On a fresh CI clone no report.json exists when make reaches the views, so CI fails, or a committed
       datasheet shows the figures of an older commit.
     - medium
     - The views and the datasheet are file targets on ``build/signoff/ldo/report.json``, made after
       ``signoff run``. A missing report, or one whose commit is not HEAD, is refused, and failed and
       pending rows are printed as unmet.
     - One test with the report missing and one with it stale. Both must fail.
     - Not built yet (``arimul:datasheet:ldo``, ``arimul:views:ldo_symbol``,
       ``arimul:views:ldo_verilog_a``).
   * - DR-7
     - A falling trip of 1.10 V keeps the LDO on below its input range (VOUT about 0.9 V at 5 mA). The
       disabled LDO's off current, 0.7 to 3 uA at ff 85 C, was missing from the 100 nA leakage row.
       Charging 1 uF to 1.0 V from 4.7 uF drops VIN by 0.21 V, more than 100 mV of hysteresis, so EN
       chatters.
     - medium
     - The falling trip is 1.20 to 1.30 V, the rising trip 1.40 to 1.55 V, and the hysteresis above
       CL VOUT / Cstore + 50 mV. Cstore and the harvester's current become specification fields, and the
       leakage row counts the disabled LDO.
     - A hand-over testbench of the start-up block, with VIN as the storage capacitor fed by a current
       source.
     - Not built yet (``startup:*``).
   * - DR-8
     - The CI budget counted about a third of the simulations. A full sign-off of the LDO is about 270
       runs, plus two faults that re-extract and re-simulate. A load step "and back" would run for
       milliseconds, because 11 uA discharges 1 uF at 11 mV/ms.
     - medium
     - Each load step runs a fixed window after each edge, and accuracy's 40 samples run at tt 27 C only.
       CI prints each stage's time, and the budget is set from report.json on 2 cores.
     - Stage times printed by CI from the first build on.
     - ``make test`` records each stage's wall time (``tools/stage``) and prints them last, and
       ``.ci/run`` prints the total. Each stage also prints a line when it starts and when it ends.
   * - R2-1
     - With k = gmp Kx Cc ro1 / CL, the second pole over the unity-gain frequency goes as
       (1 + k)^2 / k, which is 17 at k = 1/15 and at k = 15 but 4 at k = 1. A loop with 52 deg at both ends
       of the load range can have about 27 deg at some hundred uA.
     - high
     - The model and a ``loop_sweep`` testbench sweep the load from 10 uA to 5 mA at five or more points a
       decade. The locked binding row ``pm_sweep`` holds the least PM over the sweep to 45 deg or more.
     - Row ``pm_sweep`` on the schematic, then after extraction.
     - Met on the schematic: the least PM over 15 loads is 67.2 deg (ff -40 C, VIN 1.2 V, 92 uA), against
       92.8 deg or more at 5 mA, so the least does lie inside the range. The model is within 1.6 deg of it
       (own row ``pm_sweep_err``, ``.ci/run`` on a clean clone of 771cb1f, 2026-12-23). Open until the LDO is drawn (``ldo:spec:pm_sweep``).
   * - R2-2
     - The probe at VSNS leaves the minor loop through Cc closed. With right-half-plane poles in the minor
       loop, T = 0.1 w0 / (s (1 - 0.2 s/w0 + s^2/w0^2)) crosses once at about 91 deg, yet the LDO
       oscillates. A 5 mA step at 100 kHz moves 1 uF by only 8 mV, so a large step does not show it.
     - high
     - A second probe at the pass gate on the schematic, which cuts both loops, and an own binding ringing
       row after a small load step at each tested load.
     - The ringing row and the pass-gate probe.
     - The ringing row is met on the schematic at every corner: at most 0.191 against 0.233 (ss 85 C, VIN
       1.2 V, 143 uA, ``.ci/run`` on a clean clone of 771cb1f, 2026-12-23). The probe in the pass gate lead gives 37.9 to 50.3 deg, least at 5 mA, so its
       stretch row stands unmet (``arimul:stretch:pm_gate``).
   * - R2-3
     - At ff 85 C, VIN 1.55 V, with its gate at VIN, the disabled pass device (W 800 to 1,000 um, L 1 um)
       leaks about ten times the 100 nA allowed for the start-up block and the disabled LDO together.
     - medium
     - The disabled current, LDO included, becomes a sizing limit (100 nA over the corners). It is met by
       another off structure (the pass gate above VIN when off, or a low-leakage series switch), with
       dropout checked again. Otherwise the stretch row stands unmet with its best figure.
     - The start-up block's leakage row. The run so far is a single-device op of pfet_01v8_lvt at L 1 um
       and W 800 and 1,000 um, gate and source at VIN, drain at 0 V and 1.0 V (2026-12-23).
     - The case holds and is worse than first stated. At ff 85 C and VIN 1.55 V (the highest held-off VIN)
       the leakage is 0.86 and 1.07 uA. At VIN 1.8 V it is 0.92 and 1.15 uA (drain 0 V), and 0.67 and
       0.84 uA (drain 1.0 V). At tt 27 C it is 2 to 4 nA. The fix is not built yet
       (``arimul:review:disabled_leakage``, ``startup:*``).
   * - R3-1
     - At tt 27 C with Kx 4, Cc2 1 pF, gm2 10.1 uS, gM3 5.5 uS and ro1 2.4 Mohm, the least PM over the
       load sweep is 16 deg with Cc 3 pF, 19 deg with 5 pF and 29 deg with 12 pF (eq. (12)), lowest at
       5 mA. Above k = 1 the unity-gain frequency beta gm2 / (2 pi Kx Cc) meets the pair left by eq. (10)
       at sqrt(Kx gMp gM3 / (C1 CL)), about 48 and 51 kHz at 5 mA. Line regulation also needs an amplifier
       gain Kx gm2 ro1 of about 330, because the pass gate follows VIN, against 97 in the first sizing.
     - high
     - Sizing chooses Kx, Cc, Cc2, the pair's gm/ID and ro1 by the model's least PM over the load sweep at
       every corner, with the gain that line regulation needs (a longer L at n1, or a lower gm2 / gM3).
       Eq. (12)'s Cc is computed and printed as the paper's choice, not used as the answer. A nodal
       small-signal model gave 45 to 79 deg at every corner with ro1 doubled, Kx 2, Cc about 24 pF (about
       12,000 um2 of MiM) and Cc2 0.25 to 0.5 pF.
     - ``pm_sweep`` and ``pm_heavy`` on the schematic, and the model's least PM against the testbench.
     - The loop testbench found the first sizing at 35.8 to 41 deg at 5 mA, because past the zero of Cc the
       return ratio sits near 0 dB up to a pair of zeta 0.13. Cc, Cc2 and Kx do not move that level. Cb
       (case R5-1) damps the pair, and the sizing now holds the model's least PM with the loop gain scaled
       by 3 dB either way and then by the least damping of the closed loop. On the schematic PM is 92.8 to
       99.5 deg at 5 mA, 78.6 to 87.6 deg at 10 uA and at least 67.2 deg over the sweep, with the model
       within 1.6 deg everywhere (``.ci/run`` on a clean clone of 771cb1f, 2026-12-23). Line regulation is 4.83 mV/V.
   * - R3-2
     - With the mended sizing at 5 mA, PM is 69 deg at the VSNS probe and the gain margin is over 9 dB, yet
       the least-damped closed-loop pair has zeta 0.17 at 93 kHz (0.22 at ss, 0.15 at ff), a half-period
       decay of 0.58. The ringing row then fails while the PM rows pass.
     - medium
     - No change to the row. It is kept because a pair at zeta 0.17 rings, and it holds the ringing at
       VOUT to what a 45 deg two-pole loop gives. The ratio is defined exactly as successive extrema of opposite
       sign about the settled value (an ideal zeta 0.42 network gives 0.234 in ngspice), and the model
       predicts the least-damped pair so that sizing can aim at it. Where no sizing meets the row after
       three recorded attempts, it stands unmet with its best figure.
     - The ringing row and its check on ideal networks (``tests/test_ringing_measure.py``).
     - In ngspice an ideal zeta 0.42 network gives 0.234 (the exact ratio is 0.2337), zeta 0.2 gives 0.527
       and zeta 1.5 gives 0. The sizing aims at zeta 0.5 and the model's least is 0.475. The row is met on
       the schematic at every corner, at most 0.191 (``.ci/run`` on a clean clone of 771cb1f, 2026-12-23).
   * - R3-3
     - At 10 uA every closed-loop pole is real (PM 80 to 86 deg), so a load step gives one extremum and no
       second. The ringing measure fails and signoff voids the run.
     - low
     - The figure is 0 when the second extremum lies below a floor tied to the first. The measure is
       listed in the testbench's ``may_fail`` only where a search expects it.
     - The ringing row's check on an overdamped ideal network.
     - The overdamped network and 1 uV wiggles on an overdamped response both read 0. At 10 uA the row reads
       0 at every corner, with no ``may_fail`` needed.
   * - R3-4
     - The CI budget leaves out the load sweep and the ringing transients. 27 points x 14 loads x (op and
       2 ac) is over 1,100 analyses, and ringing at every tested load is up to 378 transients, some over
       1 ms.
     - medium
     - One corner of each is timed before its rows are written. The ringing row runs at 10 uA, at the load
       of least predicted damping and at 5 mA only. CI prints each stage's time.
     - Stage times printed by CI.
     - One corner (tt, nine runs) took 43 s for the sweep and 58 s for the ringing on eight cores before
       the rows were written. The ringing runs at 10 uA, 5 mA and the three loads where some corner's
       predicted damping is least. The LDO's sign-off stage grew from about 190 s to 525 s, and the whole
       ``.ci/run`` took 1,124 s on eight cores (``.ci/run`` on a clean clone of 771cb1f, 2026-12-23).
   * - R4-1
     - At ss 85 C, VIN 1.2 V and 5 mA a 900 um pass device needs its gate at about 0.13 V. The follower then
       leaves n1 at 0.121 V, below what the cascode M6C needs above n6 (0.109 V), so M6C runs in triode.
       Line regulation is 14.2 mV/V and dropout 207 mV in the reviewer's closed-loop DC runs.
     - high
     - The sizing keeps n1 at least 100 mV above n6 at VIN 1.2 V and 5 mA at every ss temperature, and
       widens the pass device until it does. The divider grows with the off current.
     - ``tests/test_size.py::test_choose_pass_is_the_narrowest_with_headroom``, and the line and dropout
       testbenches.
     - The sizing takes 2,000 um and keeps 102 to 170 mV (``make size``, 2026-12-23). On the schematic
       line regulation is at most 4.83 mV/V and dropout at most 151 mV (``signoff run
       signoff/ldo.toml``, 2026-12-23). The table model's 5.71 mV/V is a listed miss
       (``arimul:size:vout_step``).
   * - R4-2
     - The dynamic bias is positive feedback with an unbounded gain. With a sense ratio of 50 and a sink
       ratio of 8, n1(ng) falls between ng 0.55 and 0.83 V at tt 27 C, VIN 1.5 V, so the buffer has two
       states at rated load (114 mV of hysteresis), and at ff 85 C, 1.8 V the latched state holds even
       with n1 at VIN.
     - high
     - M16 limits the dynamic sink, and the sizing refuses a buffer whose n1(ng) does not rise at every
       corner, temperature and VIN end. A low-pass filter (Rz, Cz) keeps the positive feedback out of the
       loop's band.
     - ``tests/test_size.py::test_buffer_folds_with_a_strong_dynamic_sink``, and a start-up transient.
     - The committed buffer does not fold. The non-physical operating points came from the kit's
       res_xhigh_po model, whose body resistance turns negative near 76 V a segment, so the divider and the
       Rz chain have false solutions. Every testbench now finds its LDOs unloaded, ramps the loads up in a
       transient and solves from there, and stops when FB is more than 50 mV from VREF or a node leaves
       -0.1 to 2.0 V. All runs of ``signoff run signoff/ldo.toml`` regulate. A start-up transient is not
       built yet (``arimul:review:buffer_latch``).
   * - R4-3
     - Shortening M4/M8 to lower ro1 drops the amplifier's gain to 289 to 299, and line regulation at 5 mA
       to 5.70 to 7.55 mV/V, in the reviewer's closed-loop DC runs.
     - high
     - M8 stays at L 2 um, the shortest that keeps its VSD headroom at ff 85 C and light load, and M3/M7
       go to L 8 um, where M7's VSD moves with VIN. The phase margin near k = 1 comes from Cc, Cc2 and M3's
       width instead.
     - The line testbench.
     - Met on the schematic: 4.47 mV/V at 10 uA and 4.83 mV/V at 5 mA, worst at ss -40 C
       (``signoff run signoff/ldo.toml``, 2026-12-23). The table model gives 5.71 mV/V and stays a listed
       miss (``arimul:tests:test_sizing_meets_the_line_regulation_limit``).
   * - R4-4
     - EN low cuts only the IBIAS mirrors. The sense loop needs no bias, so with a latching buffer EN low
       left ng at 0.63 V and 18.1 mA in the pass device at ff 85 C, 1.8 V. The IBIAS current also keeps
       flowing while EN is low.
     - high
     - EN low also grounds the dynamic sink's gates (M15's node and the filter node), and the IBIAS
       current is left to the bias source, which the start-up block turns off.
     - An EN-low operating point at every corner once the LDO's netlist exists.
     - ``tests/test_ldo_netlist.py::test_enable_low_cuts_the_dynamic_sink_and_the_pass_gate`` at tt 27 C,
       VIN 1.2 and 1.8 V: ng and n1 at VIN, the sink's gates at VSS, VOUT under 3 mV into 1 Mohm. The other
       corners are not run.
   * - R4-5
     - With a 2/1 um cascode gated at VREF, M5 and M6 sit at 19 and 20 mV at ss -40 C, and line regulation
       at 10 uA gets worse with the cascode (9.91 mV/V) than without it (6.99).
     - medium
     - The cascodes are 16/1 um (two units per Kx), which keeps n6 at 86 mV at ss -40 C and 0.20 V at
       ff 85 C in the table model. A self-biased cascode was tried in a scratch run and gave n6 of 45 to
       88 mV, worse, so VREF stays.
     - The line testbench.
     - Met on the schematic, at most 4.47 mV/V at 10 uA (ss -40 C, ``signoff run signoff/ldo.toml``,
       2026-12-23).
   * - R5-1
     - The VSNS probe at 5 mA reads 108 to 111 deg with Cb, but a scratch probe at the pass gate, which breaks
       both loops, gives 31.9 deg at ss -40 C, 1.2 V and 30.8 deg at ff 85 C, 1.8 V (12.7 and 15.6 deg without
       Cb), and 34.9 to 41.2 deg at 700 uA. A 2 % load step at 5 mA rings at 160 to 180 kHz with a peak ratio
       of 0.42 to 0.44, against 0.23 for a 45 deg loop.
     - high
     - Cb stays, because it doubles the pass-gate margin and halves the ringing. The pair formed through Cc
       and n2 needs its own damping, and the sizing must hold the lower of the two probes and the ringing row.
       That work comes with the pass-gate probe and the ringing row.
     - The pass-gate probe and the ringing row at ss -40 C, 1.2 V and ff 85 C, 1.8 V, at 700 uA and 5 mA.
     - Mended. Cb grew to 13 pF and Cc to 28.4 pF, chosen by the closed loop's least damping. The ringing
       row is met at every corner (at most 0.191) and the probe in the pass gate lead gives 37.9 to 50.3 deg
       (``.ci/run`` on a clean clone of 771cb1f, 2026-12-23). Under 45 deg above about 2 mA it stays listed (``arimul:stretch:pm_gate``).
   * - R5-2
     - With Cb, a VIN ramp from 0 in 100 us at 10 uA overshoots VOUT to 1.033 V at ss -40 C, 1.2 V and 1.056 V
       at tt 27 C, 1.5 V (0.999 and 1.000 V without Cb), and VOUT is still 22 and 44 mV high after 1 ms. An EN
       step at ss -40 C gives 1.012 V. Cb holds nb at VIN while the tail slews it, about 7 us by hand.
     - medium
     - The start-up block soft-starts VREF or holds the amplifier for longer than nb's slew. No binding row
       covers it today.
     - The start-up testbench with a VIN ramp and an EN step at every corner, at 10 uA and no load.
     - Worse with the larger Cb, see case R6-1 (``arimul:review:startup_overshoot``,
       ``arimul:bench:startup``).
   * - R5-3
     - Past the first crossing at 5 mA, the magnitude of T at VSNS peaks 3.0 dB below unity at ss and ff. With the loop gain
       scaled by +6 dB PM falls to 47 deg (ss) and 40 deg (ff). The sizing's 3 dB allowance leaves no margin
       for mismatch and extraction.
     - medium
     - Hold the plateau at least 6 dB under unity and print it from the loop testbench. The sizing keeps 3 dB
       for now, because no candidate of its grid held 55 deg with more.
     - The extracted loop sweep at ss and ff.
     - Not met (``arimul:review:plateau_margin``).
   * - R5-4
     - Without Cb the capacitor-multiplier test cell checks a pole at 3.63 MHz that the LDO no longer has
       (263 kHz with Cb at tt 27 C), so ceq_pole_err proves nothing about the LDO's multiplier, and the loss
       conductance that damps the pair (0.23 uS at 180 kHz with Cb, 0.03 uS without) is checked nowhere.
     - medium
     - None yet. Cb was drawn in the test cell with the prediction fp = gM4 / (2 pi (Cc2 + Cx + Cb)), and
       DRC, LVS and ceq_err passed (at most 17.4 %). The locked row ceq_pole_err then missed in all 18 runs
       (26.2 to 28.1 %), because with Cx + Cb about 33 times Cc2 the frequency where Im(Y)/omega falls to
       half sits at 1.28 fp, while the measured frequency agreed with that half-value point within 1.3 %.
       The row compares against fp itself, so the cell keeps the multiplier's core (M4, M8, Cc2) without
       Cb, and the LDO's loop testbench covers Cb's effect.
     - ``signoff run signoff/capmult.toml`` with and without Cb in the cell.
     - Open (``arimul:review:capmult_cb``). With Cb the cell ended SIGNOFF FAIL on ceq_pole_err
       (2026-12-23, on a copy of the project with Cb drawn into the cell, a change that was not committed).
       Without it the cell signs off, and on the LDO the model's PM is within
       1.9 deg of the loop testbench at both load ends.
   * - R5-5
     - The 10 uA to 5 mA step in 1 us undershoots 14.3 mV at ss -40 C, 1.2 V and 14.9 mV at ff 85 C, 1.8 V
       with Cb (15.2 mV without), against 50 mV.
     - low
     - None needed. The ringing after the step is case R5-1.
     - The load-step testbench.
     - Met on the schematic, at most 19.1 mV at ss 85 C, 1.2 V (``signoff run signoff/ldo.toml``, 2026-12-23).
   * - R5-6
     - PSRR at 10 kHz is 27.9 dB at ss and 31 to 33 dB at ff, the same with and without Cb within 0.05 dB,
       against the 40 dB stretch row.
     - low
     - None for Cb: its bottom plate on VIN keeps VIN ripple off M8's gate. The PSRR row itself is not met.
     - The PSRR testbench.
     - Not built yet (``arimul:bench:psrr``). The figures are the reviewer's scratch runs.
   * - R5-7
     - Coupling between n1 and nb adds directly to Cc2 (about 0.1 pF), so 10 fF of wiring between them moves
       Cc2 by 10 %.
     - low
     - Keep n1's routing off Cb and its strap.
     - C(n1, nb) in the extracted netlist, then both loop probes and the PM-error rows after extraction.
     - Not built yet (the LDO's layout).
   * - R5-8
     - Cc and Cb are 34 plates of 20 x 20 um, about 13,600 um2 before spacing, and a larger Cb (6.5 to 13 pF)
       would add 1,600 to 4,800 um2, against 40,000 um2.
     - low
     - None yet. The area row decides.
     - Row ``area`` after layout.
     - Cc and Cb are now 51 plates, about 20,400 um2 before spacing. Not drawn yet (``ldo:spec:area*``).
   * - R5-9
     - Mismatch moves M4's current, and with it the pole at nb, by a few percent, and the MiM corner moves Cb
       and Cc together.
     - low
     - None. The ss and ff runs already use R and C high and low.
     - The 40-sample mismatch run with the pass-gate probe at 5 mA.
     - Not run yet. The corners move the probe in the pass gate lead between 37.9 and 50.3 deg
       (``arimul:stretch:pm_gate``, ``arimul:bench:offset``).
   * - R6-1
     - With Cb at 13 pF a VIN ramp from 0 to 1.8 V in 100 us at 10 uA overshoots VOUT by 724 mV at ss -40 C
       and settles within 1 % only after 42.9 ms (259 mV and 17.7 ms with Cb at 3.25 pF). An EN step gives
       532 mV and 33.4 ms, and at tt 27 C, VIN 1.8 V the ramp and the step give 335 and 413 mV. With EN
       low M4 carries no current, so Cb holds nb near VIN and M8 is off. n1 and ng fall, and Mp charges
       1 uF at about 70 mA. When VOUT reaches 1.0 V, nb is still at 1.49 V, and the tail's 0.45 uA slews
       13.5 pF for another 15 us.
     - high
     - None in this sizing, because the ringing row needs Cb. A soft start (VREF ramped over about 200 us,
       or the pass current limited until FB nears VREF) or a precharge of nb at enable is needed, with own
       rows for start-up overshoot and settling.
     - The start-up testbench with a VIN ramp and an EN step at every corner (a 100 kohm load, because an
       ideal 10 uA source pulls the disabled output to -4 V).
     - Open. The figures are the reviewer's scratch runs on the schematic (``arimul:review:startup_overshoot``,
       ``arimul:bench:startup``).
   * - R6-2
     - PSRR at 10 kHz is 6.3 dB at ss 85 C, VIN 1.2 V, 5 mA and 14.9 dB at 10 uA, against the 40 dB stretch
       row. At 100 kHz and 5 mA the output ripple exceeds the input by up to 1.5 dB. Cb costs 1.0 to 1.3 dB.
     - medium
     - None in this sizing. The pass gate does not follow VIN, which Cb does not cause.
     - The PSRR testbench.
     - Open. The figures are the reviewer's scratch runs (``arimul:bench:psrr``).
   * - R6-3
     - A VIN step from 1.2 to 1.8 V in 1 us lifts VOUT by 200 to 213 mV at 5 mA, and by 98 to 108 mV at
       10 uA, where it is still 85 to 97 mV high after 1 ms. The falling step gives 126 to 192 mV of
       undershoot. No row covers a VIN edge.
     - medium
     - None yet. The edge that the tile's storage capacitor and the start-up hand-over can make decides
       whether a row is needed.
     - A line-step testbench, with the start-up block's hand-over.
     - Open. The figures are the reviewer's scratch runs (``ldo:spec:line_step*``).
   * - R6-4
     - The ringing testbench stepped only 143 uA between the ends, the least-damped load at ss, but at ff 85 C,
       VIN 1.8 V the least-damped load is 349 uA, where the ratio is 0.152 against 0.072 at 143 uA.
     - low
     - The testbench now steps every load where some corner's predicted damping is least (143, 224 and
       349 uA), besides 10 uA and 5 mA.
     - The ringing row.
     - Met at every corner, at most 0.191 (ss 85 C, VIN 1.2 V, 143 uA).
   * - R6-5
     - The ratio reads low when a real pole adds to the first extremum. At ss 85 C, VIN 1.2 V a step from
       10 uA to 224 uA gives 0.221, the highest seen, while 1 % and 10 % steps give 0.192. At ff 85 C a fit
       of the waveform's tail gives 0.03 and 0.10 where the measure gives 0 and 0.072.
     - low
     - None. The row holds the response at VOUT as defined, and the model prints the pair's own damping
       beside it (zeta 0.475 at worst). A large step from 10 uA to the least-damped load would add a row.
     - The reviewer's scratch ringing decks with steps of 1 %, 10 % and 100 % and a load release.
     - Every figure seen is under 0.233. No unit case of a real pole plus a pair is written yet.
   * - R7-1
     - With Cb returned to VIN, a VIN ramp from 0 to 1.8 V in 100 us with EN tied to VIN carries nb up with
       VIN, so M4 and M8 see no VSG and nothing turns the pass device off. At 10 uA VOUT peaks at 1.61 V
       (ss -40 C) and is still 1.57 V after 3 ms. With Cb returned to VSS the worst of seven corner points
       was 1.021 V.
     - high
     - Cb returns to VSS. Both plates are AC ground, so the loop does not move, while PSRR at 5 mA (tt) rises
       by 5.6 dB at 10 kHz and 12 dB at 100 kHz. The change is made with the soft start, and the loop rows and
       their predictions are run again after it.
     - Rows startup_overshoot and startup_settle, VIN ramp case, at every corner, temperature and VIN.
     - Fixed. Cb returns to VSS. With the soft start, the VIN ramp meets both rows at every point (at most
       0 mV over the settled value and 352 us, ss 85 C, VIN 1.8 V, 10 uA; ``signoff run signoff/ldo.toml`` on
       commit 5d96446). Returned to VIN with the soft start, the ramp overshot by up to 671 mV (ss -40 C,
       VIN 1.8 V, 5 mA, scratch run). The phase margin rows moved by under 0.03 deg.
   * - R7-2
     - An EN step overshoots from the real EN-low state with either plate of Cb. With EN low long enough, nb
       sits at 1.51 V (ss -40 C, VIN 1.8 V) and M8 is off at the release. VOUT reaches 1.436 V at 10 uA and
       1.403 V at 5 mA, and is still 1.38 V after 3 ms. A deck started by ``uic`` with 20 us of EN low read
       2 mV, which came from the deck and not the circuit.
     - high
     - A soft start that EN low resets (a reference ramp, a pass current limit, or nb held while EN is low).
       Every EN case starts from an operating point with EN low.
     - Rows startup_overshoot and startup_settle, EN cases.
     - Fixed on the schematic. The soft start injects current into FB, so the loop regulates from the
       release and nb sits at its operating level. Both EN cases start from an operating point with EN low.
       The EN step at VIN ideal gives 0 mV and at most 474 us (ss 85 C, VIN 1.8 V, 10 uA) at every point
       (``signoff run signoff/ldo.toml`` on commit 5d96446). A reference ramp on M1's gate left 1.48 V
       (attempts in ``doc/ldo.md``).
   * - R7-3
     - In the tile the release sags VIN, and the better plate for Cb reverses. With 10 uF of storage at
       1.45 V fed through 50 kohm (tt 27 C, 10 uA), VIN dips to 1.317 V, and VOUT reaches 1.164 V with Cb
       to VSS against 1.117 V with Cb to VIN. The 130 mV of sag exceeds the 100 mV that the hysteresis
       assumes.
     - medium
     - The start-up testbench steps EN with VIN a 10 uF capacitor fed by 20 uA at every point, and prints the
       sag. The cold-start block's hysteresis row counts the sag that the soft start leaves.
     - The start-up testbench's storage case (``vin_sag_mv``), and the cold-start block's hysteresis and
       hand-over rows.
     - Met for the LDO. The store event at 10 uA gives at most 0.002 mV and 460 us at every point with Cb to
       VSS, and the sag is 98 to 101 mV at VIN 1.8 V (84 mV at ff 85 C, where VOUT already sits at 0.16 V),
       so the start-up block's hysteresis must exceed 151 mV, the sag plus 50 mV (R8-5). The store event
       at 5 mA empties the store at VIN 1.2 and 1.4 V (R8-6). The block itself is open (``startup:*``).
   * - R7-4
     - A light-load overshoot cannot settle within 500 us. At ff -40 C with a VIN ramp at 10 uA and Cb to
       VSS, a 21 mV peak passes the overshoot row, but only the load and the divider discharge 1 uF (about
       13 mV/ms), so VOUT stays out of the 1 % band until 774 us after VIN settles.
     - high
     - At 10 uA VOUT must come up from below. Every event runs at all 27 points.
     - Row startup_settle.
     - Met at every point on the schematic: at 10 uA VOUT comes up from below, overshooting by at most
       0.002 mV (store event, ss -40 C, VIN 1.8 V), and settles within 474 us (``signoff run
       signoff/ldo.toml`` on commit 5d96446). Crossings of R and C with the process are listed
       (``arimul:crossings:startup_hot``, ``arimul:crossings:startup_cold``, R8-1, R8-2).
   * - R7-5
     - Taking VOUT at the end of the window as the settled value hides a slow overshoot. The ramp with Cb to
       VIN reads 40 mV against a true 610 mV, and the tile case 43 mV against 164 mV.
     - high
     - The settled value is VOUT of an operating point with EN high at the window's final VIN and load,
       solved in the same deck. Each event has a fixed 1 ms window, and VOUT outside the band at its end
       fails the run. The ringing measure, which takes its settled value from the end of its window, now
       refuses a window whose last quarter still moves by more than 2 % of the first extremum, carried back
       to that extremum's time.
     - The start-up measure's tests on an RC of known slow decay. For the ringing measure
       ``tests/test_ringing_measure.py::test_unsettled_window_is_refused`` (zeta 0.3 with a drift of 20 %
       of the step, and zeta 0.42 with a rising tail) and ``::test_settling_just_inside_and_past``.
     - The ringing and start-up measures' tests pass (``tests/test_startup_measure.py``: an RC of 99 us in
       ngspice decaying from above, rising from below and dipping below the band, each settling time within
       20 ns of tau ln(excess / band); a window ending 0.1 % outside the band fails the run).
   * - R7-6
     - The budget left out the start-up rows. One 3 ms deck with two LDOs takes 12 s on one core, and the
       rows are about 27 decks before extraction, on top of 5,164 s of CPU (43 minutes on 2 cores) before the
       layout.
     - medium
     - One deck holds every event and both loads. An extracted corner is timed before the rows are written,
       and CI's time on 2 cores is printed with each issue that adds runs.
     - The stage times of ``.ci/run`` under ``taskset -c 0,1``.
     - On two cores (``taskset -c 0,1 .ci/run`` on a clean clone of commit b2cfb98) CI took 1,022 s, and on
       commit 5d96446, with the start-up testbench, 1,784 s (size 230 s, pytest 154 s, signoff-ldo 1,278 s).
       One start-up run of six LDOs took 21 s on one core before the rows were written, and the 27 runs
       425 s of CPU. The soft start's resistor chain made the decks with many LDOs heavier (loop_sweep 1,027 s
       of CPU against 520 s). With the layout (commit 69125b9) CI took 2,243 s on two cores, signoff-ldo
       1,785 s on the extracted netlist with its parallel fingers merged. Magic's own netlist made one
       loop run 4.3 times slower than the merged one.
   * - R8-1
     - The injector ramps VOUT too fast where it is cold and the R and C corner is not paired with the
       transistor corner. It runs in subthreshold, so VOUT makes its whole ramp while vc moves about 0.2 V. In
       the reviewer's scratch runs, at ss -40 C, VIN 1.2 V with R and C nominal the store event at 10 uA
       overshot by 26 mV and was still 14 mV high at 1 ms; with R and C low the EN step overshot by 43 mV (10
       uA) and 35 mV (5 mA), with a 10 to 90 % rise of 48 us; at sf -40 C, VIN 1.2 V, 26 to 34 mV.
     - high
     - A source resistor Rd (118 kohm) on the injector, a wider and shorter injector (W 4 L 1 um), and the
       same 19.9 Mohm chain. Three other injectors were tried and each missed a locked point (attempts in
       ``doc/ldo.md``).
     - ``signoff run signoff/ldo.toml`` (startup) at every locked point, and a copy of
       ``signoff/crossings/ldo.toml`` with the startup bench and rows only, outside CI.
     - Met at every locked point (at most 0.002 mV at 10 uA). At sf -40 C, VIN 1.2 V, 10 uA the EN step
       still overshoots by 19 mV and settles in 830 us with R and C low, and ends 18 mV high with R and C
       high (``arimul:crossings:startup_cold``). ss with R and C low reaches 11 mV and settles in 176 us.
   * - R8-2
     - The injector's tail is too long where it is hot. In the reviewer's scratch runs, at ff 85 C, VIN 1.8 V
       with R and C high the EN step settled in 562 us, the store event in 542 us.
     - high
     - None beyond R8-1. A faster timing constant broke the cold points (Rs of 22 segments left the store
       event at ss -40 C, VIN 1.8 V 54 mV high), so the locked worst keeps 26 us of margin.
     - As R8-1.
     - Met at every locked point, at most 474 us (ss 85 C, VIN 1.8 V). At ff and fs, 85 C, off the locked
       pairing, the EN step takes 537 to 825 us, and at fs 85 C, VIN 1.8 V VOUT is outside the band after
       1 ms (``arimul:crossings:startup_hot``).
   * - R8-3
     - A 0.5 us EN low restarts the whole ramp, because the reset switch discharges vc at once. In the
       reviewer's scratch runs VOUT fell to 0.68 V (ss -40 C, VIN 1.2 V) and 0.50 V (ff 85 C, VIN 1.8 V) at 5
       mA and recovered in 170 to 300 us.
     - medium
     - The reset switch is gone. EN low discharges vc through Rs (about 240 us), so a short EN low restarts
       only a part of the ramp, while a long one, as before any start, resets it fully.
     - Scratch decks on the netlist of commit 5d96446 that start the LDO and pulse EN low for 0.5 and 50 us at
       780 us after the release, at ss -40 C, VIN 1.2 V, ff 85 C and tt -40 C, VIN 1.8 V.
     - A 0.5 us pulse dips VOUT by 21 to 44 mV at 5 mA (under 4 mV at 10 uA). A 50 us pulse lets 5 mA
       discharge 1 uF by about 240 mV, and the restart peaks 53 mV above the settled VOUT (tt -40 C, VIN 1.8
       V). No row covers EN pulses.
   * - R8-4
     - A false operating point. In the reviewer's scratch runs, a plain op of the soft-started cell at ss -40
       C, VIN 1.2 and 1.4 V, 10 uA found VOUT at -262 V and FB at -292 V, which a PSRR deck read as -92 dB.
       The committed netlist had none at the same 45 points.
     - high
     - Every deck already stops when a node leaves -0.1 to 2.0 V. The start-up deck sets a nodeset for every
       net of every LDO at its EN-low value, solves the settled point by gmin stepping from the window's last
       state, steps the sources should that land outside the range, and stops otherwise.
     - ``tests/test_render_sweep.py::test_startup_deck_sets_every_node_of_the_cell`` (fails when a net of the
       cell has no nodeset), and the range checks of every deck.
     - No false solution in the 27 start-up runs of commit 5d96446. Two of 27 landed in one before every net
       had a nodeset (nd at ff -40 C and tt 27 C, VIN 1.8 V), and the run stopped.
   * - R8-5
     - In the reviewer's scratch runs the store sags by 100 to 104 mV at the release at 10 uA, so the start-up
       block needs 151 to 154 mV of hysteresis against its locked minimum of 150 mV.
     - medium
     - None in the LDO: CL VOUT / Cstore sets the sag. The start-up block is sized for 160 mV or more.
     - The start-up testbench prints ``vin_sag_mv`` (store event, 10 uA).
     - 98 to 101 mV at VIN 1.8 V (84 mV at ff 85 C) in ``signoff run signoff/ldo.toml`` on commit 5d96446. The
       block is open (``startup:*``).
   * - R8-6
     - In the reviewer's scratch runs the store event at 5 mA loses 342 to 543 mV in the window, and VOUT lies
       180 mV or more above a settled value taken at the final VIN, for any LDO.
     - high
     - None possible in the LDO: 5 mA for 1 ms takes 0.5 V from 10 uF, beside the 0.1 V that charging 1 uF
       takes. The run fails at VIN 1.2 and 1.4 V, as the testbench must when VOUT ends outside the band.
     - The start-up testbench at every point.
     - Unmet at VIN 1.2 and 1.4 V (18 points), listed in ``ldo:spec:startup_overshoot*`` and
       ``ldo:spec:startup_settle*`` with this reason. At VIN 1.8 V it meets both rows (0.2 mV, 427 us).
   * - R8-7
     - The res_xhigh_po chain showed the same resistance at -40 and 85 C in ngspice, although the model card
       carries a tc1 of about -2.5e-3/K.
     - low
     - None in the design. If silicon follows the tc1, Rs is lower when hot and higher when cold, which
       shortens the hot tail (R8-2) and slows the cold ramp (R8-1), so the simulated cases are the harder
       ones.
     - The reviewer's scratch runs of one segment at -40 and 85 C.
     - Open, not traced into the kit's model.
   * - R8-8
     - Area. The soft start adds about 5,400 um2 of MiM and 4,000 to 5,000 um2 for 20 Mohm, on top of about
       24,000 um2 of MiM already in the LDO, against the 40,000 um2 of the area row.
     - medium
     - The MiM arrays lie over the whole floor of transistors and resistors.
     - The area row on the drawn LDO.
     - Met: 38,055 um2 (``signoff run signoff/ldo.toml``, 2026-12-24).
   * - R8-9
     - The scratch netlist's MSW line carried two W and L pairs. ngspice takes the last, while LVS may read
       the first.
     - low
     - The template writes each device from the sizing, one pair a line.
     - ``tests/test_render_sweep.py::test_every_device_line_has_one_size``.
     - Fixed: ``XMSW ni ENB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 m=1``.
   * - R9-1
     - n1's wiring on the extracted layout. Its channel track ran 123 um between the VREF and VIN tracks,
       under the Cc, Cs and Csv plates, and its metal3 line out to Cc2 beside nb's line: 81 fF on n1, and
       the ringing row read 0.254 at ff 27 C, VIN 1.2 V (0.180 on the schematic).
     - high
     - Cc2's top plate on n1, an empty track on each side of n1 at the top of its channel, the mirrors under
       the groups that n1 joins, Cc2's n1 plate dropped straight into the floor beside them, and n1 kept
       apart inside the nmos group and the mirrors. The reviewer's cluster of M8, M6C, M10 and Cc2 with
       under 20 fF was not drawn, and the model was not extended, because with 80 fF in it the sizing found
       no candidate above zeta 0.395.
     - ``signoff run signoff/ldo.toml`` (ringing) on the extracted netlist.
     - Met: 0.230 at ff 27 C, VIN 1.2 V with 54 fF on n1 (2026-12-24). At the crossings it reaches 0.253
       (``arimul:crossings:ringing_ext``).
   * - R9-2
     - Start-up, store event at ss -40 C, VIN 1.8 V on the extracted layout. The current into FB holds FB at
       0.48 to 0.55 V, under VREF, so n1 sits at 0 V for about 20 us and the pass device draws up to 95 mA.
       In the reviewer's runs VOUT peaked at 1.10 V at 10 uA and was still 1.088 V after 1 ms, and at 5 mA
       it overshot by 64 mV.
     - high
     - None yet. An injector that holds FB above VREF at every corner would also lengthen the hot tail,
       which leaves 4.5 us of the 500 us row at ss 85 C, VIN 1.8 V.
     - ``signoff run signoff/ldo.toml`` (startup).
     - Unmet at that point: 52 mV at 5 mA, and VOUT outside the band after 1 ms at 10 uA, listed in
       ``ldo:spec:startup_overshoot*`` and ``ldo:spec:startup_settle*``.
   * - R9-3
     - Capacitance-only extraction hides the strap resistance at 5 mA. With 0.25 and 0.5 ohm in each of the
       pass device's leads the reviewer read dropout 154.3 and 156.7 mV and line regulation up to 4.88 and
       4.95 mV/V against 5 mV/V.
     - medium
     - None in the layout yet; the straps are already 29 um of metal1 and metal2, under the MiM ceiling.
     - One run with ``parasitics = "rc"`` outside CI (dropout and line).
     - Line regulation 5.15 mV/V (ss -40 C) and 5.14 mV/V (ss 85 C), over the limit, dropout 159.1 mV (ss
       85 C); listed in ``ldo:spec:line_reg_rc*`` and ``ldo:spec:dropout_rc*``.
   * - R9-4
     - The RC of ng's wiring: about 200 ohm of track and fingers against 17 pF of gate.
     - low
     - None needed: about 2 ns against a unity-gain frequency of 24 kHz.
     - The reviewer's estimate, and ng's 0.47 pF to VIN and VOUT removed from the extracted netlist (ringing
       moved by 0.001).
     - Closed.
   * - R9-5
     - FB and tail under Cc's VOUT plate (17 and 16 fF), and VREF coupled to VOUT and n1, which the ideal
       source of the testbenches hides.
     - low
     - None in the layout. The datasheet will state that VREF must be held by 10 pF or more.
     - The PM rows on the extracted netlist.
     - The PM rows are met; the datasheet is not written yet (``arimul:datasheet:ldo``).
   * - R9-6
     - Extra capacitance on the soft start's nodes: vc 0.49 pF more, nb 0.64 pF more through Cb's plate
       edges, and 27 fF from VOUT to vc.
     - low
     - None needed.
     - The reviewer's start-up runs on the extracted netlist with those capacitors removed.
     - No change beyond R9-2.
   * - R9-7
     - The merged netlist gives a device of m fingers the mismatch of one finger, because the kit scales its
       mismatch by mult and ngspice's m does not set it. The rendered netlist does the same for its m.
     - medium
     - ``arimul.pex`` writes mult equal to m. The rendered netlist is left as it is until the offset
       testbench is built.
     - ``tests/test_pex.py`` (mult on every merged device), and the accuracy row on the extracted netlist.
     - Accuracy 1.57 % (tt, 40 samples) after extraction against 2.26 % on the schematic. The offset
       testbench is open (``arimul:bench:offset``).
   * - R9-8
     - Gradients across the input pair and the mirrors: Cc's column gap crosses the pair 1 to 2.6 um left of
       its centre, and M5 and M6 are separate cells side by side.
     - low
     - None needed: the ABBA over BAAB rows cancel a gradient in both directions, and an estimated 0.05 mV
       from it is small against 1.3 mV of random offset.
     - The reviewer's estimate.
     - Closed.
   * - R9-9
     - No p+ ring to VSS around the pass device's n-well. If VIN fell a diode below a charged VOUT, the
       drain-to-well junction would inject into the substrate.
     - low
     - Not drawn yet. It takes about 400 um2 of the 1,945 um2 left under the area row.
     - None yet.
     - Open.
   * - R9-10
     - Antennas, which signoff does not check.
     - low
     - None needed: Magic's antenna check found none on a copy of the GDS, and the worst net by hand (vc: 4
       um2 of gate on 4,800 um2 of metal4) is at half the ratio limit.
     - The reviewer's run of Magic's antenna check.
     - Closed.
