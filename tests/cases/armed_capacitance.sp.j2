armed anode stage capacitance from a triangular anode drive
{{ model_section }}
.temp 27
.include {{ cell_netlist }}
.param vdd={{ vdd }} vq={{ vq }} vcas_bias={{ vcas }}
.param amplitude=4m ramp=2n settle=1n offset=200p

* armed bias, sense node open
vvq vq 0 {vq}
vvdd vdd 0 {vdd}
vvcas vcas 0 {vcas_bias}
vquench quench_gate 0 {vq}
vreset reset_gate 0 0
vkeeper keeper_gate 0 {vdd}
xdut anode sense quench_gate reset_gate keeper_gate vdd vcas vdd vq 0 anode_stage

* triangle on the anode, turning at its peak
vdrive anode 0 pwl(0 0 {settle} 0 {settle + ramp} {amplitude} {settle + 2 * ramp} 0)

* levels the measures read, since .control cannot see .param values
vbefore before 0 {settle + ramp - offset}
vafter after 0 {settle + ramp + offset}
vslope slope 0 {amplitude / ramp}

.options reltol=1e-5 abstol=1e-15
.control
tran 1p 5n
let before = v(before)[0]
let after = v(after)[0]
let slope = v(slope)[0]
let anode_current = -i(vdrive)
meas tran current_before_a find anode_current at=$&before
meas tran current_after_a find anode_current at=$&after
* The anode is at the same voltage at both instants, so the keeper's current
* cancels in the difference and only the capacitive step of 2 C dV/dt is left.
let capacitance_ff = (current_before_a - current_after_a) / (2 * slope) * 1e15
echo "capacitance_ff = $&capacitance_ff"
.endc
.end
