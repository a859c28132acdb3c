gated bias: sleep, wake-up of nbias and vcas on their block loads, armed, and sleep again
.param t_enable=10n t_disable=410n t_stop=560n t_edge=100p

* supplies and enable
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable + t_edge} {vdd} {t_disable} {vdd} {t_disable + t_edge} 0)

* en_b from a kit unit inverter
xsleep_n en_b en 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xsleep_p en_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 m=2

* array periphery as a PMOS mirror from vdd, so the pin has a real compliance (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out periphery_drain periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
vpin periphery_drain ibias 0

xdut ibias en en_b nbias vcas vdd 0 bias

* timer mirror legs on nbias, idle at code 7
vstart start 0 0
vdt dt 0 {vdd}
xtimer start dt dt dt nbias en expired vdd 0 holdoff_timer

* anode stage parked at vq, both shifters at rest and the control's inverter on vcas
vgate_low gate_low 0 0
xanode anode sense gate_low gate_low en 0 vcas vdd vq 0 anode_stage
vinput_low input_low 0 0
vinput_high input_high 0 {vdd}
xquench_shifter input_low input_high quench_gate quench_gate_b 0 vcas vq 0 level_shifter
xreset_shifter input_low input_high reset_gate reset_gate_b 0 vcas vq 0 level_shifter
xbias_low_n vcas_low vcas 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xbias_low_p vcas_low vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 m=2

* levels and instants the measures read, since .control cannot see .param values
vhalf half 0 {vdd / 2}
venable_time enable_time 0 {t_enable}
vdisable_time disable_time 0 {t_disable}
vstop_time stop_time 0 {t_stop}

.control
tran 20p 560n 0 50p
let half = v(half)[0]
let enable_time = v(enable_time)[0]
let disable_time = v(disable_time)[0]
let stop_time = v(stop_time)[0]
let armed_from = disable_time - 10n
let sleep_from = disable_time + 50n

* settled armed levels and pin current
meas tran nbias_armed_v avg v(nbias) from=$&armed_from to=$&disable_time
meas tran vcas_armed_v avg v(vcas) from=$&armed_from to=$&disable_time
meas tran armed_pin avg i(vpin) from=$&armed_from to=$&disable_time
let ibias_armed_ua = armed_pin * 1e6
echo "ibias_armed_ua = $&ibias_armed_ua"

* wake-up ends at the last sample outside the 2 % band
meas tran enable_s when v(en)=$&half rise=1
let armed = (time ge enable_time) * (time le disable_time)
let nbias_outside = abs(v(nbias) - nbias_armed_v) gt (0.02 * nbias_armed_v)
let vcas_outside = abs(v(vcas) - vcas_armed_v) gt (0.02 * vcas_armed_v)
let outside = (nbias_outside + vcas_outside) gt 0
let settled_s = vecmax(time * outside * armed)
let wakeup_ns = (settled_s - enable_s) * 1e9
echo "wakeup_ns = $&wakeup_ns"

* sleep levels and pin current after en falls
* The pin current is averaged over the window, because its samples swing by about 1.6 nA
* around a 10 pA mean at tt.
meas tran nbias_sleep_v max v(nbias) from=$&sleep_from to=$&stop_time
meas tran vcas_sleep_v max v(vcas) from=$&sleep_from to=$&stop_time
meas tran sleep_pin avg i(vpin) from=$&sleep_from to=$&stop_time
let ibias_sleep_na = sleep_pin * 1e9
echo "ibias_sleep_na = $&ibias_sleep_na"
.endc
.end
