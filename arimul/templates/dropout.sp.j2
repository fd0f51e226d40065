* LDO dropout testbench
{% from "ldo_dut.j2" import dut, reference, nodeset, seed, sweep, check with context %}
{{ reference() }}
Vin vin 0 {vdd}
{{ dut("heavy", spec.load.max_a, supply="vin") }}
{{ nodeset(["heavy"]) }}
.control
set num_threads=1

{{ seed({"heavy": spec.load.max_a}, supply="vin", vin=spec.input.max_v) }}

* Sweep VIN down from the top of its range through dropout
{{ sweep(["heavy"], "vin", bench.start_v, spec.input.max_v, bench.step_v, ["xheavy.ng"], downward=true) }}
{{ check(["heavy"], ((spec.input.min_v - bench.start_v) / bench.step_v)|round|int) }}

let last = length(v(vout_heavy)) - 1
let vout_top_v = v(vout_heavy)[last]

* Find the highest VIN where VOUT is 1 % below its value at the top
{% include "dropout_measure.j2" %}
.endc
.end
