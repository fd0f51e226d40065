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

* Quiescent current: all of VIN at no load, bias included
let iq_ua = -i(vin_noload) * 1e6

* Output errors against the target
let vout_err_pct = abs(v(vout_light) - {{ spec.output.v|sci }}) / {{ spec.output.v|sci }} * 100
let vout_noload_err_pct = abs(v(vout_noload) - {{ spec.output.v|sci }}) / {{ spec.output.v|sci }} * 100
let vout_noload_v = v(vout_noload)
let vout_light_v = v(vout_light)
let vout_heavy_v = v(vout_heavy)
let offset_mv = (v(xlight.fb) - v(vref)) * 1e3
print iq_ua vout_err_pct vout_noload_err_pct vout_noload_v vout_light_v vout_heavy_v offset_mv
.endc
.end
