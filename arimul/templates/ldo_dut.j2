{# One LDO under test with its bias and load. Nets carry the tag (vout_TAG, vsns_TAG). It has its own supply
   vin_TAG unless supply names a shared one. With probe true, VSNS is left for a loop probe to join to VOUT;
   otherwise it is tied to VOUT. cell names another subcircuit of the same ports, such as the gate-probed copy. #}
{% macro dut(tag, load, probe=false, supply=none, cell="ldo") %}
{% set vin = supply if supply else "vin_" ~ tag %}
* LDO at {{ load|sci }} A
{% if not supply %}
Vin_{{ tag }} {{ vin }} 0 {vdd}
{% endif %}
Ib_{{ tag }} {{ vin }} ibias_{{ tag }} {{ '{' }}{{ sizing.bias.ibias_a|sci }}*ibias_scale{{ '}' }}
X{{ tag }} {{ vin }} 0 vout_{{ tag }} {{ 'vsns_' ~ tag if probe else 'vout_' ~ tag }} vref ibias_{{ tag }} {{ vin }} {{ cell }}
Il_{{ tag }} vout_{{ tag }} 0 {{ load|sci }}
Cl_{{ tag }} vout_{{ tag }} esr_{{ tag }} {{ spec.load.cap_f|sci }}
Resr_{{ tag }} esr_{{ tag }} 0 {{ spec.load.esr_ohm|sci }}
{%- endmacro %}
{% macro reference() %}
Vref vref 0 {{ spec.reference.v|sci }}
{%- endmacro %}
{# Operating points. Each res_xhigh_po segment of the divider turns negative near 76 V, so the divider has
   false solutions with FB hundreds of volts off, and gmin or source stepping at full load lands in them. In
   HSPICE mode ngspice also solves each point of a dc sweep from scratch. Every operating point here is
   therefore a Newton solve from nodesets at a known solution. seed() finds the LDOs unloaded, where stepping
   is safe, ramps the loads up in a transient and keeps the result. sweep() moves a source one point at a
   time the same way. A failed solve stops the run. #}
{% set start_nodes = ["tail", "ng", "n2", "nb", "n3", "n1", "n5", "n6", "nd", "nf", "ns", "fb", "vc"] %}
{% set regulation_v = 0.05 %}
{# The filter's res_xhigh_po chain has false solutions too, so every start node must also lie in this range #}
{% set node_range_v = (-0.1, 2.0) %}
{# Nodesets for the start nodes and VOUT of every LDO, each from a parameter that keep() sets #}
{% macro nodeset(tags) %}
{% for t in tags %}
{{ "\n" if not loop.first }}.param{% for n in start_nodes %} ns_{{ t }}_{{ n }}={{ spec.reference.v|sci if n == "fb" else 0 }}{% endfor %} ns_{{ t }}_vout={{ spec.output.v|sci }}
.nodeset{% for n in start_nodes %} v(x{{ t }}.{{ n }})={ns_{{ t }}_{{ n }}}{% endfor %} v(vout_{{ t }})={ns_{{ t }}_vout}
{%- endfor %}
{%- endmacro %}
{# Copy the node voltages of the current plot into the nodesets, at the index at if it has several points #}
{% macro keep(tags, at="", nodes=start_nodes) %}
foreach tag {{ tags|join(" ") }}
  foreach node {{ nodes|join(" ") }}
    let start = v(x{$tag}.{$node}){{ at }}
    alterparam ns_{$tag}_{$node} = $&start
  end
  let start = v(vout_{$tag}){{ at }}
  alterparam ns_{$tag}_vout = $&start
end
{%- endmacro %}
{# Newton alone, without gmin or source stepping or a transient operating point #}
{% macro newton_only() %}
optran 1 0 0 0 1e-6 0
{%- endmacro %}
{# Set retry when a node of an LDO lies out of range at the index at of the current plot (the last point of a
   transient unless given), the mark of a false solution. An LDO off regulation there may be real (a fast pass device floats VOUT up at light load), and
   check() judges it after the operating point. #}
{% macro false_solution(tags, at="[length(time) - 1]") %}
let retry = 0
foreach tag {{ tags|join(" ") }}
  foreach node {{ start_nodes|join(" ") }}
    let level = v(x{$tag}.{$node}){{ at }}
    if level < {{ node_range_v[0] }} or level > {{ node_range_v[1] }}
      let retry = 1
    end
  end
end
{%- endmacro %}
{# loads maps each tag to its load current at the start of the analysis; supply and vin set a shared supply #}
{% macro seed(loads, supply=none, vin=none) %}
{% set tags = loads.keys()|list %}
* Stop at the first failed analysis
set strict_errorhandling

* Unload the LDOs, then ramp the loads up in a transient and let them settle
{% if supply %}
alter {{ supply }} dc = {{ vin|sci }}
{% endif %}
{% for tag, load in loads.items() if load > 0 %}
alter il_{{ tag }} dc = 0
alter il_{{ tag }} pwl = [ 0 0 100u {{ load|sci }} ]
{% endfor %}
optran 0 1 0 0 1e-6 0
tran 5u 500u
{{ false_solution(tags) }}

* Rarely gmin stepping still ends in a false solution, so try source stepping
{% for steps in [1, 100] %}
if retry
  optran 0 0 {{ steps }} 0 1e-6 0
  tran 5u 500u
  {{ false_solution(tags)|indent(2) }}
end
{% endfor %}

* Start from there
{{ keep(tags, "[length(time) - 1]") }}
reset
{{ newton_only() }}
{%- endmacro %}
{# Sweep source from low to high at step, each point from the one before, into one dc plot with the source
   voltage as its scale. With downward true the points are solved from high to low, though stored in rising
   order. vectors are the node voltages kept, besides every VOUT and start node. #}
{% macro sweep(tags, source, low, high, step, vectors, downward=false) %}
{% set points = ((high - low) / step)|round|int + 1 %}
{% set kept %}{{ vectors|join(" ") }}{% for t in tags %} vout_{{ t }}{% for n in start_nodes if ("x" ~ t ~ "." ~ n) not in vectors %} x{{ t }}.{{ n }}{% endfor %}{% endfor %}{% endset %}
* Frame for the results: a one-point sweep at the first point
{% set first = high if downward else low %}
dc {{ source }} {{ first|sci }} {{ first|sci }} 1
set sweep_plot = $curplot
let vin_v = {{ low|sci }} + {{ step|sci }} * vector({{ points }})
setscale vin_v
foreach name {{ kept }}
  let {$name} = vector({{ points }})
end
let index = {{ points - 1 if downward else 0 }}

* Solve each point from the one before
repeat {{ points }}
  let vin_now = {$sweep_plot}.vin_v[{$sweep_plot}.index]
  alter {{ source }} dc = $&vin_now
  op
  foreach name {{ kept }}
    let {$sweep_plot}.{$name}[{$sweep_plot}.index] = v({$name})
  end
  {{ keep(tags)|indent(2) }}
  reset
  {{ newton_only() }}
  let {$sweep_plot}.index = {$sweep_plot}.index {{ "-" if downward else "+" }} 1
end
setplot $sweep_plot
{%- endmacro %}
{# Stop with an error unless FB of every loaded LDO is within regulation_v of VREF and every start node in
   limits (node_range_v unless given), at every point or at points first to last. An LDO at no load may
   float above regulation on the pass device's off current. #}
{% macro check(tags, first=none, last=none, unloaded=[], limits=node_range_v) %}
{% macro span(vector) %}{{ "[%s,%s]"|format(first, last if last is not none else "length(" ~ vector ~ ") - 1") if first is not none }}{% endmacro %}
* Stop unless every LDO regulates
{% set regulated = tags|reject("in", unloaded)|list %}
{% if regulated %}
foreach tag {{ regulated|join(" ") }}
  let tap = v(x{$tag}.fb)
  let fb_error = vecmax(abs(tap{{ span("tap") }} - {{ spec.reference.v|sci }}))
  if fb_error > {{ regulation_v }}
    echo "Error: LDO $tag does not regulate, FB is $&fb_error V from VREF"
    quit 1
  end
end
{% endif %}
foreach tag {{ tags|join(" ") }}
  foreach node {{ start_nodes|join(" ") }}
    let level = v(x{$tag}.{$node})
{% if first is not none %}
    let level = level{{ span("level") }}
{% endif %}
    if vecmin(level) < {{ limits[0] }} or vecmax(level) > {{ limits[1] }}
      echo "Error: LDO $tag has node {$node} out of range"
      quit 1
    end
  end
end
{%- endmacro %}
