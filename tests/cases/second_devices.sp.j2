{% macro device(d, junctions) -%}
X{{ d.name }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.body }} sky130_fd_pr__{{ d.model }} W={{ "%g" % d.width_um }} L={{ "%g" % d.length_um }} nf=1 ad={{ "%g" % junctions[d.model].area }} as={{ "%g" % junctions[d.model].area }} pd={{ "%g" % junctions[d.model].perimeter }} ps={{ "%g" % junctions[d.model].perimeter }} m={{ d.fingers }}
{%- endmacro %}

{% macro subcircuit(point, junctions, name=None) -%}
.subckt {{ name or point.cell }} {{ point.ports | join(" ") }}
{% for d in point.devices %}
{{ device(d, junctions) }}
{% endfor %}
.ends {{ name or point.cell }}
{%- endmacro %}
