* LDO line regulation testbench
{% from "ldo_dut.j2" import dut, reference, nodeset, seed, sweep, check with context %}
{{ reference() }}
Vin vin 0 {vdd}
{{ dut("light", spec.load.min_a, supply="vin") }}
{{ dut("heavy", spec.load.max_a, supply="vin") }}
{{ nodeset(["light", "heavy"]) }}
.control
set num_threads=1

{{ seed({"light": spec.load.min_a, "heavy": spec.load.max_a}, supply="vin", vin=spec.input.min_v) }}

* Sweep VIN over its range at both loads
{{ sweep(["light", "heavy"], "vin", spec.input.min_v, spec.input.max_v, bench.step_v, ["xheavy.ng", "xheavy.n1"]) }}
{{ check(["light", "heavy"]) }}

{% include "line_measure.j2" %}
.endc
.end
