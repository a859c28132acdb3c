discriminator threshold and delay on a sense ramp
{% from "second_devices.sp.j2" import device, subcircuit %}
{{ model_section }}
.temp {{ temperature }}
{{ subcircuit(discriminator, junctions) }}

vvss vss 0 0
vvdd vdd vss {{ vdd }}
varmed armed vss {{ vdd }}
xdiscriminator sense armed detect_b out vdd vss discriminator
cout out vss {{ out_load_ff }}f

* detect_b drives one unit inverter of the control
{% for d in loads %}
{{ device(d, junctions) }}
{% endfor %}

* sense ramp at the anode's slope, held at vdd once it gets there
vsense sense vss pwl(0 0 {{ start }} 0 {{ start + vdd / slope }} {{ vdd }})

.control
dc vsense 0 {{ vdd }} 1m
meas dc threshold_v when v(detect_b)={{ vdd / 2 }} fall=1
tran 1p {{ stop }}
meas tran delay_s trig v(sense) val={{ threshold }} rise=1 targ v(out) val={{ vdd / 2 }} rise=1
meas tran first_stage_s trig v(sense) val={{ threshold }} rise=1 targ v(detect_b) val={{ vdd / 2 }} fall=1
meas tran output_stage_s trig v(detect_b) val={{ vdd / 2 }} fall=1 targ v(out) val={{ vdd / 2 }} rise=1
.endc
.end
