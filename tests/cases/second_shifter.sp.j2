level shifter edges, whether a shifter with a weak pull-down still flips, and the park branch asleep
{% from "second_devices.sp.j2" import device, subcircuit %}
{{ model_section }}
.temp {{ temperature }}
{{ subcircuit(shifter, junctions) }}
{{ subcircuit(weak_shifter, junctions, "weak_level_shifter") }}

vvss vss 0 0
vvq vq vss {{ vq }}
vvcas vcas vss {{ vcas }}
vinput input vss pwl(0 0 {{ rise }} 0 {{ rise + edge }} {{ vdd }} {{ fall }} {{ vdd }} {{ fall + edge }} 0)
vinput_b input_b vss pwl(0 {{ vdd }} {{ rise }} {{ vdd }} {{ rise + edge }} 0 {{ fall }} 0 {{ fall + edge }} {{ vdd }})
xshifter input input_b output output_b vss vcas vq vss level_shifter
xweak input input_b weak_output weak_output_b vss vcas vq vss weak_level_shifter

* two more copies asleep, vcas at vss and the latch set wrong, flipped by park alone
vpark park vss pwl(0 0 {{ rise }} 0 {{ rise + edge }} {{ vdd }})
xparked vss vss parked parked_b park vss vq vss level_shifter
xweak_parked vss vss weak_parked weak_parked_b park vss vq vss weak_level_shifter

* each output carries the gate of a quench switch
{% for d in loads %}
{{ device(d, junctions) }}
{% endfor %}

* Both shifters start with output low. A latch too strong for its pull-down holds either state, and
* the operating point may otherwise start the weak one high.
.ic v(output)=0 v(output_b)={{ vq }} v(weak_output)=0 v(weak_output_b)={{ vq }}
.ic v(parked)={{ vq }} v(parked_b)=0 v(weak_parked)={{ vq }} v(weak_parked_b)=0

.control
tran 1p {{ stop }}
meas tran output_peak_v max v(output) from={{ rise }} to={{ fall }}
meas tran weak_output_peak_v max v(weak_output) from={{ rise }} to={{ fall }}
meas tran rise_s trig v(input) val={{ vdd / 2 }} rise=1 targ v(output) val={{ vq / 2 }} rise=1
meas tran complement_fall_s trig v(input) val={{ vdd / 2 }} rise=1 targ v(output_b) val={{ vq / 2 }} fall=1
meas tran fall_s trig v(input) val={{ vdd / 2 }} fall=1 targ v(output) val={{ vq / 2 }} fall=1
meas tran park_fall_s trig v(park) val={{ vdd / 2 }} rise=1 targ v(parked) val={{ vq / 2 }} fall=1
meas tran parked_end_v find v(parked) at={{ stop }}
meas tran weak_parked_low_v min v(weak_parked) from={{ rise }} to={{ stop }}
.endc
.end
