hold-off timer at codes 7 and 0
{% from "second_devices.sp.j2" import device, subcircuit %}
{{ model_section }}
.temp {{ temperature }}
{{ subcircuit(timer, junctions) }}

* one timer per code, each on its own reference branch, with a unit inverter on expired
.subckt holdoff_bench start dt0 dt1 dt2 en expired vdd vss
ibias vdd nbias {{ ibias_ua }}u
{% for d in branch %}
{{ device(d, junctions) }}
{% endfor %}
xtimer start dt0 dt1 dt2 nbias en expired vdd vss holdoff_timer
.ends holdoff_bench

vvss vss 0 0
vvdd vdd vss {{ vdd }}
ven en vss {{ vdd }}
vstart start vss pwl(0 0 {{ start }} 0 {{ start + edge }} {{ vdd }})
xcode7 start vdd vdd vdd en expired_code7 vdd vss holdoff_bench
xcode0 start vss vss vss en expired_code0 vdd vss holdoff_bench

.control
tran 5p {{ stop }}
meas tran holdoff_code7_s trig v(start) val={{ vdd / 2 }} rise=1 targ v(expired_code7) val={{ vdd / 2 }} rise=1
meas tran holdoff_code0_s trig v(start) val={{ vdd / 2 }} rise=1 targ v(expired_code0) val={{ vdd / 2 }} rise=1
.endc
.end
