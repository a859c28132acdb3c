device tables at corner {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }} abstol={{ abstol }}
{% for family in families %}
* {{ family.name }}: every length on one gate, drain and body, each drain through its own ammeter
vgate_{{ family.name }} gate_{{ family.name }} 0 0
vdrain_{{ family.name }} drain_{{ family.name }} 0 0
vbody_{{ family.name }} body_{{ family.name }} 0 0
{% for length in family.lengths %}
vmeter_{{ family.name }}_{{ loop.index0 }} drain_{{ family.name }} drain_{{ family.name }}_{{ loop.index0 }} 0
x{{ family.name }}_{{ loop.index0 }} drain_{{ family.name }}_{{ loop.index0 }} gate_{{ family.name }} 0 body_{{ family.name }} sky130_fd_pr__{{ family.name }} W={{ family.width }} L={{ length }} nf=1 ad={{ family.area }} as={{ family.area }} pd={{ family.perimeter }} ps={{ family.perimeter }}
{% endfor %}
{% endfor %}
{% for family in families %}
.save v(drain_{{ family.name }}) v(body_{{ family.name }}){% for length in family.lengths %}{% set index = loop.index0 %} i(vmeter_{{ family.name }}_{{ index }}){% for quantity in quantities %} @m.x{{ family.name }}_{{ index }}.msky130_fd_pr__{{ family.name }}[{{ quantity }}]{% endfor %}{% endfor %}

{% endfor %}
.control
set appendwrite
set wr_singlescale
{% for family in families %}
{% for temperature in temperatures %}
option temp={{ temperature }}
{% for vsb in family.vsb %}
alter vbody_{{ family.name }} dc = {{ -vsb }}
{% for vds in family.vds %}
alter vdrain_{{ family.name }} dc = {{ family.sign * vds }}
dc vgate_{{ family.name }} {{ family.sign * family.vgs_start }} {{ family.sign * family.vgs_stop }} {{ family.sign * family.vgs_step }}
wrdata {{ family.name }}.txt v(drain_{{ family.name }}) v(body_{{ family.name }}){% for length in family.lengths %}{% set index = loop.index0 %} i(vmeter_{{ family.name }}_{{ index }}){% for quantity in quantities %} @m.x{{ family.name }}_{{ index }}.msky130_fd_pr__{{ family.name }}[{{ quantity }}]{% endfor %}{% endfor %}

destroy all
{% endfor %}
{% endfor %}
{% endfor %}
{% endfor %}
echo "tables done"
.endc
.end
