direct operating points against the device tables, corner {{ corner }}
.lib {{ library }} {{ corner }}
.temp {{ temperature }}
.options gmin={{ gmin }} abstol={{ abstol }}
{% for state, point in points %}
{% set key = state ~ "_" ~ point.device %}
{% set model = "sky130_fd_pr__" ~ point.device %}
{% set geometry = "W=" ~ point.width ~ " L=" ~ point.length ~ " nf=1 ad=" ~ point.area ~ " as=" ~ point.area ~ " pd=" ~ point.perimeter ~ " ps=" ~ point.perimeter %}
* {{ key }}: the operating point, with its drain current read at its own source, then a copy
* driven at the gate and one driven at the drain
vgate_{{ key }} gate_{{ key }} 0 {{ point.sign * point.vgs }}
vdrain_{{ key }} drain_{{ key }} 0 {{ point.sign * point.vds }}
vbody_{{ key }} body_{{ key }} 0 {{ -point.vsb }}
x{{ key }} drain_{{ key }} gate_{{ key }} 0 body_{{ key }} {{ model }} {{ geometry }}
{% if state == "on" %}
vgate_ac_{{ key }} gate_ac_{{ key }} 0 dc {{ point.sign * point.vgs }} ac 1
vdrain_gate_{{ key }} drain_gate_{{ key }} 0 {{ point.sign * point.vds }}
xgate_{{ key }} drain_gate_{{ key }} gate_ac_{{ key }} 0 body_{{ key }} {{ model }} {{ geometry }}
vdrain_ac_{{ key }} drain_ac_{{ key }} 0 dc {{ point.sign * point.vds }} ac 1
xdrain_{{ key }} drain_ac_{{ key }} gate_{{ key }} 0 body_{{ key }} {{ model }} {{ geometry }}
{% endif %}
{% endfor %}
.control
op
{% for state, point in points %}
{% set key = state ~ "_" ~ point.device %}
{% set instance = "@m.x" ~ key ~ ".msky130_fd_pr__" ~ point.device %}
let {{ key }}_id = abs(i(vdrain_{{ key }}))
echo "{{ key }}_id = $&{{ key }}_id"
{% if state == "on" %}
let {{ key }}_gm = abs({{ instance }}[gm])
let {{ key }}_gds = abs({{ instance }}[gds])
let {{ key }}_vth = {{ instance }}[vth]
echo "{{ key }}_gm = $&{{ key }}_gm"
echo "{{ key }}_gds = $&{{ key }}_gds"
echo "{{ key }}_vth = $&{{ key }}_vth"
{% endif %}
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for state, point in points if state == "on" %}
{% set key = state ~ "_" ~ point.device %}
let {{ key }}_cgg_ac = abs(imag(i(vgate_ac_{{ key }}))) / (2 * pi * {{ frequency }})
let {{ key }}_cdd_ac = abs(imag(i(vdrain_ac_{{ key }}))) / (2 * pi * {{ frequency }})
echo "{{ key }}_cgg_ac = $&{{ key }}_cgg_ac"
echo "{{ key }}_cdd_ac = $&{{ key }}_cdd_ac"
{% endfor %}
.endc
.end
