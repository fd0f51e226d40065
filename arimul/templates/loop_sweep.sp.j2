* LDO loop testbench over the load sweep, at VSNS and in the pass gate lead
{% from "ldo_dut.j2" import dut, reference, nodeset, seed, check with context %}
{% from "ldo_cell.j2" import ldo_cell with context %}
{% from "tian.j2" import tian_probe, tian_runs %}
{% set points = namespace(all=[], probes=[]) %}
{% for tag, load in sweep_points %}
{% set points.all = points.all + [("s" ~ tag, load), ("g" ~ tag, load)] %}
{% set points.probes = points.probes + [("s" ~ tag, "vout_s" ~ tag, "vsns_s" ~ tag), ("g" ~ tag, "xg" ~ tag ~ ".ng", "xg" ~ tag ~ ".pg", "v.xg" ~ tag ~ ".vgate", "i.xg" ~ tag ~ ".igate")] %}
{% endfor %}
{% set tags = points.all|map(attribute=0)|list %}
{{ ldo_cell(gate_probe=true) }}

{{ reference() }}
{% for tag, load in sweep_points %}
{{ dut("s" ~ tag, load, probe=true) }}
{{ tian_probe("s" ~ tag, "vout_s" ~ tag, "vsns_s" ~ tag) }}
{{ dut("g" ~ tag, load, cell="ldo_gate") }}
{% endfor %}
{{ nodeset(tags) }}
.control
set num_threads=1

{{ seed(dict(points.all)) }}

op
{{ check(tags) }}

{{ tian_runs(points.probes, bench.ac) }}

* Write the return ratios for the post script, one file a load and probe
{% for tag in tags %}
wrdata loop_{{ tag }}.txt t_{{ tag }}
{% endfor %}
.endc
.end
