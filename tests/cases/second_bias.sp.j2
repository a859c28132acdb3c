bias wake-up from en rising
{% from "second_devices.sp.j2" import device, subcircuit %}
{{ model_section }}
.temp {{ temperature }}
{{ subcircuit(bias, junctions) }}

vvss vss 0 0
vvdd vdd vss {{ vdd }}
vhalf_vdd half_vdd vss {{ vdd / 2 }}
vhalf_vq half_vq vss {{ vq / 2 }}
ven en vss pwl(0 0 {{ wake }} 0 {{ wake + edge }} {{ vdd }})
ven_b en_b vss pwl(0 {{ vdd }} {{ wake }} {{ vdd }} {{ wake + edge }} 0)

* The plan's bench feeds ibias from a PMOS mirror. This bench uses an ideal source and switches it
* with en, since with the pass gates off it would have no path and drive its node without bound.
ibias vdd ibias pwl(0 0 {{ wake }} 0 {{ wake + edge }} {{ ibias_ua }}u)
xbias ibias en en_b nbias vcas vdd vss bias

* nbias drives the timer's four leg mirrors, vcas the anode stage's cascode and four shifter cascodes
{% for d in loads %}
{{ device(d, junctions) }}
{% endfor %}

.control
tran {{ step }} {{ stop }}
wrdata {{ waveform }} v(en) v(nbias) v(vcas)
.endc
.end
