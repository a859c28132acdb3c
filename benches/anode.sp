anode stage: sense-node level, recharge time and added anode capacitance
.include $ROOT/benches/spad.sp
.param vcas_bias=0.8
.param t_release=5n t_reset=6n t_photon=12.5n t_reset_end=14.5n t_edge=100p

* supplies and detector
vvq vq 0 {vq}
vvdd vdd 0 {vdd}
vvcas vcas 0 {vcas_bias}
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1)
xspad cathode anode trigger spad

* parked at vq, quench released, reset pulsed, and a photon while reset conducts
* The reset pulse runs 6.5 ns before the photon, so that a weak reset switch still gives a
* recharge figure up to four times the row's limit.
vquench quench_gate 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vq})
vreset reset_gate 0 pwl(0 0 {t_reset} 0 {t_reset + t_edge} {vq} {t_reset_end} {vq} {t_reset_end + t_edge} 0)
vkeeper keeper_gate 0 {vdd}
* the pull-up on, as in sleep, the wake-up and the recharge, where the sense node sits highest
xdut anode sense quench_gate reset_gate keeper_gate 0 vcas vdd vq 0 anode_stage

* armed copy for the capacitance, anode driven by a small signal, the pull-up off as the control holds it in the armed idle state
vprobe anode_probe 0 dc 0 ac 1
vprobe_quench quench_probe 0 {vq}
vprobe_vdd probe_vdd 0 {vdd}
xprobe anode_probe sense_probe quench_probe 0 keeper_gate probe_vdd vcas probe_vdd vq 0 anode_stage

* armed copy with nothing on its anode, for the pull-up's off current and the anode's rest level
varmed_vdd armed_vdd 0 {vdd}
xarmed armed_anode armed_sense quench_probe 0 keeper_gate armed_vdd vcas armed_vdd vq 0 anode_stage

* asleep: parked at vq, keeper off, cascode gate at vss
vsleep_vq sleep_vq 0 {vq}
vsleep_vdd sleep_vdd 0 {vdd}
xsleep sleep_anode sleep_sense 0 0 0 0 0 sleep_vdd sleep_vq 0 anode_stage

* levels the measures read, since .control cannot see .param values
vgate_level gate_level 0 {vq / 2}
vanode_level anode_level 0 {0.1 * vex}
vhold_time hold_time 0 {(t_photon + t_reset_end) / 2}
vparked_time parked_time 0 {t_release - 1n}

.control
* the detector model needs a step cap of trise / 2
tran 2p 16n 0 10p
let gate_level = v(gate_level)[0]
let anode_level = v(anode_level)[0]
let hold_time = v(hold_time)[0]
let parked_time = v(parked_time)[0]
meas tran sense_max_v max v(sense)
set sense_max_judged = $&sense_max_v
meas tran sense_parked_v find v(sense) at=$&parked_time
meas tran recharge_s trig v(reset_gate) val=$&gate_level rise=1 targ v(anode) val=$&anode_level fall=1
let recharge_ns = recharge_s * 1e9
echo "recharge_ns = $&recharge_ns"
meas tran reset_hold_v find v(anode) at=$&hold_time
meas tran parked_vq find i(vvq) at=$&parked_time
let parked_current_ua = -parked_vq * 1e6
echo "parked_current_ua = $&parked_current_ua"
meas tran parked_pullup find i(vvdd) at=$&parked_time
let pullup_parked_na = parked_pullup * 1e9
echo "pullup_parked_na = $&pullup_parked_na"
meas tran armed_pullup find i(varmed_vdd) at=$&parked_time
let pullup_armed_ua = -armed_pullup * 1e6
echo "pullup_armed_ua = $&pullup_armed_ua"
meas tran armed_anode find v(armed_anode) at=$&parked_time
let armed_anode_mv = armed_anode * 1e3
echo "armed_anode_mv = $&armed_anode_mv"
meas tran sleep_pullup find i(vsleep_vdd) at=$&parked_time
let pullup_sleep_na = sleep_pullup * 1e9
echo "pullup_sleep_na = $&pullup_sleep_na"
meas tran sleep_vq find i(vsleep_vq) at=$&parked_time
let sleep_vq_na = -sleep_vq * 1e9
echo "sleep_vq_na = $&sleep_vq_na"
ac lin 1 10meg 10meg
let added_capacitance_ff = -imag(i(vprobe)) / (2 * pi * 10e6) * 1e15
echo "added_capacitance_ff = $&added_capacitance_ff"
* The sense-node figures hold only where they no longer move with gmin. The first transient
* runs at the gmin of the configuration; this one repeats it at 1e-18.
option gmin=1e-18
tran 2p 16n 0 10p
meas tran sense_max_fine max v(sense)
let sense_max_shift_mv = abs(sense_max_fine - $sense_max_judged) * 1e3
echo "sense_max_shift_mv = $&sense_max_shift_mv"
.endc
.end
