* LDO DC testbench
{% from "ldo_dut.j2" import dut, reference, nodeset, seed, check with context %}
{{ reference() }}
{{ dut("noload", 0) }}
{{ dut("light", spec.load.min_a) }}
{{ dut("heavy", spec.load.max_a) }}
{{ nodeset(["noload", "light", "heavy"]) }}
.control
set num_threads=1

{{ seed({"noload": 0, "light": spec.load.min_a, "heavy": spec.load.max_a}) }}

op
{{ check(["noload", "light", "heavy"], unloaded=["noload"]) }}

{% include "dc_measure.j2" %}
.endc
.end
