quench_frontend: sleep, wake, armed, one avalanche, quench, hold-off, recharge and re-armed
.include $ROOT/benches/spad.sp
.param t_enable=10n t_photon=100n t_stop=160n t_edge=100p

* supplies, detector and hold-off code 7
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1)
xspad cathode anode trigger spad
vdt0 dt0 0 {vdd}
vdt1 dt1 0 {vdd}
vdt2 dt2 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable + t_edge} {vdd})

* array periphery: a PMOS mirror from vdd feeds ibias, so the pin has a real compliance (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
cout out 0 10f

xdut anode out en dt0 dt1 dt2 ibias vdd vq 0 quench_frontend

vhalf half 0 {vdd / 2}
vgate_level gate_level 0 {vq / 2}
vanode_level anode_level 0 {0.1 * vex}
venable_time enable_time 0 {t_enable}
vphoton_time photon_time 0 {t_photon}
vstop_time stop_time 0 {t_stop}

.control
* the detector model needs a step cap of trise / 2
tran 5p 160n 0 10p
let half = v(half)[0]
let gate_level = v(gate_level)[0]
let anode_level = v(anode_level)[0]
let enable_time = v(enable_time)[0]
let photon_time = v(photon_time)[0]
meas tran armed_s when v(xdut.armed)=$&half rise=1
meas tran out_before_armed max v(out) from=$&enable_time to=$&armed_s
let function_out_before_armed_ratio = out_before_armed / half / 2
echo "function_out_before_armed_ratio = $&function_out_before_armed_ratio"
meas tran latency_s trig v(trigger) val=0.5 rise=1 targ v(out) val=$&half rise=1
let latency_ps = (latency_s) * 1e12
echo "latency_ps = $&latency_ps"
meas tran out_high_s trig v(out) val=$&half rise=1 targ v(out) val=$&half fall=1
let out_high_ns = out_high_s * 1e9
echo "out_high_ns = $&out_high_ns"
meas tran rearmed_s when v(anode)=$&anode_level fall=1 from=$&photon_time
let rearmed_ns = (rearmed_s - photon_time) * 1e9
echo "rearmed_ns = $&rearmed_ns"
meas tran out_end find v(out) at=159n
meas tran anode_end find v(anode) at=159n
let function_rearmed = (out_end lt half) * (anode_end lt anode_level)
echo "function_rearmed = $&function_rearmed"
* the reset pulse at its gate's half swing
meas tran reset_start when v(xdut.reset_gate)=$&gate_level rise=1 from=$&photon_time
meas tran reset_end when v(xdut.reset_gate)=$&gate_level fall=1 from=$&photon_time
let reset_pulse_ns = (reset_end - reset_start) * 1e9
echo "reset_pulse_ns = $&reset_pulse_ns"
.endc
.end
