* LDO ringing testbench
{% from "ldo_dut.j2" import dut, reference, nodeset, seed, check with context %}
{% set t = bench %}
{% set points = namespace(all=[("light", spec.load.min_a)]) %}
{% for load in damp_loads %}
{% set points.all = points.all + [("damp" ~ (loop.index if not loop.first else ""), load)] %}
{% endfor %}
{% set points = points.all + [("heavy", spec.load.max_a)] %}
{% set tags = points|map(attribute=0)|list %}
{{ reference() }}
{% for tag, load in points %}
{{ dut(tag, load) }}
{% endfor %}
{{ nodeset(tags) }}
.control
set num_threads=1

{{ seed(dict(points)) }}

op
{{ check(tags) }}

* Step each load up by {{ (t.step_fraction * 100)|round|int }} %, the edge starting at 0
{% for tag, load in points %}
alter il_{{ tag }} pwl = [ 0 {{ load|sci }} {{ t.edge_s|sci }} {{ (load * (1 + t.step_fraction))|sci }} ]
{% endfor %}

* Cap the step, because the deviation is a fraction of a mV on 1 V and the error control would not see it
tran {{ t.step_s|sci }} {{ t.stop_s|sci }} 0 {{ t.step_s|sci }}
{{ check(tags, 0) }}

* Write each output for the post script
{% for tag in tags %}
wrdata ringing_{{ tag }}.txt v(vout_{{ tag }})
{% endfor %}
.endc
.end
