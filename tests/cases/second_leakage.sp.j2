armed idle supply currents of the discriminator and the anode stage
{% from "second_devices.sp.j2" import device, subcircuit %}
{{ model_section }}
.temp {{ temperature }}
{{ subcircuit(discriminator, junctions) }}
{{ subcircuit(anode_stage, junctions) }}

* Use the device tables' gmin and abstol, which resolve sub-picoampere off currents.
.options gmin={{ gmin }} abstol={{ abstol }}

vvss vss 0 0
vvq vq vss {{ vq }}
vvcas vcas vss {{ vcas }}

* discriminator armed with the sense node low, so out is low
vdiscriminator_vdd discriminator_vdd vss {{ vdd }}
vsense sense_low vss 0
varmed armed vss {{ vdd }}
xdiscriminator sense_low armed detect_b out discriminator_vdd vss discriminator

* anode stage armed with its anode and sense node left to the stage
vanode_vdd anode_vdd vss {{ vdd }}
vquench_gate quench_gate vss {{ vq }}
vreset_gate reset_gate vss 0
vkeeper_gate keeper_gate vss {{ vdd }}
xanode anode sense quench_gate reset_gate keeper_gate anode_vdd vcas anode_vdd vq vss anode_stage

.control
op
let discriminator_vdd_a = -i(vdiscriminator_vdd)
let anode_vdd_a = -i(vanode_vdd)
let detect_b_v = v(detect_b)
let out_v = v(out)
let anode_v = v(anode)
let sense_v = v(sense)
echo "discriminator_vdd_a = $&discriminator_vdd_a"
echo "anode_vdd_a = $&anode_vdd_a"
echo "detect_b_v = $&detect_b_v"
echo "out_v = $&out_v"
echo "anode_v = $&anode_v"
echo "sense_v = $&sense_v"
.endc
.end
