* LDO loop testbench
{% from "ldo_dut.j2" import dut, reference, nodeset, seed, check with context %}
{% from "tian.j2" import tian_probe, tian_runs %}
{% set probes = [("light", "vout_light", "vsns_light"), ("heavy", "vout_heavy", "vsns_heavy")] %}
{{ reference() }}
{{ dut("light", spec.load.min_a, probe=true) }}
{{ tian_probe("light", "vout_light", "vsns_light") }}
{{ dut("heavy", spec.load.max_a, probe=true) }}
{{ tian_probe("heavy", "vout_heavy", "vsns_heavy") }}
{{ nodeset(["light", "heavy"]) }}
.control
set num_threads=1

{{ seed({"light": spec.load.min_a, "heavy": spec.load.max_a}) }}

* Print the operating point of each load
op
{{ check(["light", "heavy"]) }}
let vout_light_v = v(vout_light)
let vout_heavy_v = v(vout_heavy)
let ng_heavy_v = v(xheavy.ng)
let n1_heavy_v = v(xheavy.n1)
print vout_light_v vout_heavy_v ng_heavy_v n1_heavy_v

{{ tian_runs(probes, "dec 40 0.1 100meg") }}

* Write the return ratios for the post script
wrdata loop_light.txt t_light
wrdata loop_heavy.txt t_heavy
.endc
.end
