{# Tian's loop probe: a series voltage source from the driving node to the loaded node, and a current
   source into the loaded node. tian_probe places them; tian_runs makes the two ac runs and leaves the
   return ratio t_TAG of each probe, positive at DC for negative feedback, in the plot of the second run.
   A probe is (tag, driver, loaded), or (tag, driver, loaded, voltage source, current source) for sources
   placed elsewhere, such as inside a subcircuit. #}
{% macro tian_probe(tag, driver, loaded) %}
Vprobe_{{ tag }} {{ driver }} {{ loaded }} dc 0 ac 0
Iprobe_{{ tag }} 0 {{ loaded }} dc 0 ac 0
{%- endmacro %}
{% macro tian_runs(probes, sweep) %}
* Inject a voltage at every probe
{% for tag, driver, loaded, vsource, isource in probes|map("tian_names") %}
alter {{ vsource }} acmag=1
alter {{ isource }} acmag=0
{% endfor %}
ac {{ sweep }}
{% for tag, driver, loaded, vsource, isource in probes|map("tian_names") %}
let tv_{{ tag }} = -v({{ driver }}) / v({{ loaded }})
{% endfor %}
set voltage_run = $curplot

* Inject a current at every probe
{% for tag, driver, loaded, vsource, isource in probes|map("tian_names") %}
alter {{ vsource }} acmag=0
alter {{ isource }} acmag=1
{% endfor %}
ac {{ sweep }}

* Combine both runs: T = (Tv Ti - 1) / (Tv + Ti + 2)
{% for tag, driver, loaded, vsource, isource in probes|map("tian_names") %}
let ti_{{ tag }} = -i({{ vsource }}) / (1 + i({{ vsource }}))
let t_{{ tag }} = ({$voltage_run}.tv_{{ tag }} * ti_{{ tag }} - 1) / ({$voltage_run}.tv_{{ tag }} + ti_{{ tag }} + 2)
{% endfor %}
{%- endmacro %}
