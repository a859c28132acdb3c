{% macro device(d) -%}
X{{ d.name }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.body }} sky130_fd_pr__{{ d.model }} W={{ "%g" % d.width_um }} L={{ "%g" % d.length_um }} nf=1 mult={{ d.fingers }} m={{ d.fingers }}
{%- endmacro %}
