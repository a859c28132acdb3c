anode stage: sense-node clamp, recharge time and added anode capacitance
.include $ROOT/benches/spad.sp
.param vcas_bias=0.8
.param t_release=5n t_reset=6n t_photon=8n t_reset_end=10n t_edge=100p

* supplies and detector
vvq vq 0 {vq}
vvcas vcas 0 {vcas_bias}
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1)
xspad cathode anode trigger spad

* parked at vq, quench released, reset pulsed, and a photon while reset conducts
vquench quench_gate 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vq})
vreset reset_gate 0 pwl(0 0 {t_reset} 0 {t_reset + t_edge} {vq} {t_reset_end} {vq} {t_reset_end + t_edge} 0)
vkeeper keeper_gate 0 {vdd}
xdut anode sense quench_gate reset_gate keeper_gate vcas vq 0 anode_stage

* armed copy for the capacitance, anode driven by a small signal
vprobe anode_probe 0 dc 0 ac 1
vprobe_quench quench_probe 0 {vq}
xprobe anode_probe sense_probe quench_probe 0 keeper_gate vcas vq 0 anode_stage

* levels the measures read, since .control cannot see .param values
vgate_level gate_level 0 {vq / 2}
vanode_level anode_level 0 {0.1 * vex}
vhold_time hold_time 0 {(t_photon + t_reset_end) / 2}
vparked_time parked_time 0 {t_release - 1n}

.control
* the detector model needs a step cap of trise / 2
tran 2p 12n 0 10p
let gate_level = v(gate_level)[0]
let anode_level = v(anode_level)[0]
meas tran sense_max_v max v(sense)
meas tran recharge_s trig v(reset_gate) val=$&gate_level rise=1 targ v(anode) val=$&anode_level fall=1
let recharge_ns = recharge_s * 1e9
let hold_time = v(hold_time)[0]
meas tran reset_hold_v find v(anode) at=$&hold_time
let parked_time = v(parked_time)[0]
meas tran parked_current find i(vvq) at=$&parked_time
let parked_current_ua = -parked_current * 1e6
echo "parked_current_ua = $&parked_current_ua"
echo "recharge_ns = $&recharge_ns"
ac lin 1 10meg 10meg
let added_capacitance_ff = -imag(i(vprobe)) / (2 * pi * 10e6) * 1e15
echo "added_capacitance_ff = $&added_capacitance_ff"
.endc
.end
