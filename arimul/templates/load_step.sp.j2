* LDO load step testbench
{% from "ldo_dut.j2" import dut, reference, nodeset, seed, check with context %}
{% set t = bench %}
{{ reference() }}
Vin vin 0 {vdd}
Ib_step vin ibias_step {{ '{' }}{{ sizing.bias.ibias_a|sci }}*ibias_scale{{ '}' }}
Xstep vin 0 vout_step vout_step vref ibias_step vin ldo
Cl_step vout_step esr_step {{ spec.load.cap_f|sci }}
Resr_step esr_step 0 {{ spec.load.esr_ohm|sci }}
* Light to heavy at t_up, back at t_down, each edge {{ t.edge_s|sci }} s
Il_step vout_step 0 pwl(0 {{ spec.load.min_a|sci }} {{ t.up_s|sci }} {{ spec.load.min_a|sci }} {{ (t.up_s + t.edge_s)|sci }} {{ spec.load.max_a|sci }} {{ t.down_s|sci }} {{ spec.load.max_a|sci }} {{ (t.down_s + t.edge_s)|sci }} {{ spec.load.min_a|sci }})
{{ nodeset(["step"]) }}
.control
set num_threads=1

{{ seed({"step": spec.load.min_a}) }}

tran {{ t.step_s|sci }} {{ t.stop_s|sci }} 0 {{ t.step_s|sci }}
{{ check(["step"], 0) }}

* Undershoot after the rising edge, overshoot after the falling one
{% include "step_measure.j2" %}
.endc
.end
