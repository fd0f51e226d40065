{# Tian's loop probe: a series voltage source from the driving node to the loaded node, and a current
   source into the loaded node. tian_probe places them; tian_runs makes the two ac runs and leaves the
   return ratio t_TAG of each probe, positive at DC for negative feedback, in the plot of the second run. #}
{% macro tian_probe(tag, driver, loaded) %}
Vprobe_{{ tag }} {{ driver }} {{ loaded }} dc 0 ac 0
Iprobe_{{ tag }} 0 {{ loaded }} dc 0 ac 0
{%- endmacro %}
{% macro tian_runs(probes, sweep) %}
* Inject a voltage at every probe
{% for tag, driver, loaded in probes %}
alter vprobe_{{ tag }} acmag=1
alter iprobe_{{ tag }} acmag=0
{% endfor %}
ac {{ sweep }}
{% for tag, driver, loaded in probes %}
let tv_{{ tag }} = -v({{ driver }}) / v({{ loaded }})
{% endfor %}
set voltage_run = $curplot

* Inject a current at every probe
{% for tag, driver, loaded in probes %}
alter vprobe_{{ tag }} acmag=0
alter iprobe_{{ tag }} acmag=1
{% endfor %}
ac {{ sweep }}

* Combine both runs: T = (Tv Ti - 1) / (Tv + Ti + 2)
{% for tag, driver, loaded in probes %}
let ti_{{ tag }} = -i(vprobe_{{ tag }}) / (1 + i(vprobe_{{ tag }}))
let t_{{ tag }} = ({$voltage_run}.tv_{{ tag }} * ti_{{ tag }} - 1) / ({$voltage_run}.tv_{{ tag }} + ti_{{ tag }} + 2)
{% endfor %}
{%- endmacro %}
