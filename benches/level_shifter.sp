level shifters: edges on the switch gates, flip in every state, thin-oxide drains under the cascodes
.param t_wake=5n t_armed=60n t_quench=70n t_release=80n t_reset_on=85n t_reset_off=90n t_stop=95n t_edge=100p

.subckt unit_inverter input output vdd vss
xn output input vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xp output input vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 m=2
.ends unit_inverter

.subckt driver input output vdd vss
xn output input vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=3
xp output input vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=6
.ends driver

* supplies
vvdd vdd 0 {vdd}
vvq vq 0 {vq}

* The first edge after the wake-up waits 55 ns, so that vcas has settled at every corner before the
* shifters are asked to flip.
* Requests at vdd. Each shifter input pair comes from two gates of three unit gates' drive in
* series, as the control cell drives them, so the complement input lags by one gate.
* The dc values give the sleep state; the control block alters them for the static states.
ven en_drive 0 dc {vdd} pwl(0 {vdd} {t_wake} {vdd} {t_wake + t_edge} 0)
vquench_drive quench_drive 0 dc {vdd} pwl(0 {vdd} {t_armed} {vdd} {t_armed + t_edge} 0
+ {t_quench} 0 {t_quench + t_edge} {vdd} {t_release} {vdd} {t_release + t_edge} 0)
vreset_drive reset_drive 0 dc {vdd} pwl(0 {vdd} {t_reset_on} {vdd} {t_reset_on + t_edge} 0
+ {t_reset_off} 0 {t_reset_off + t_edge} {vdd})
xenable en_drive en vdd 0 unit_inverter
xsleep en en_b vdd 0 unit_inverter
xpark en park vdd 0 unit_inverter
xquench_invert quench_drive quench_release vdd 0 unit_inverter
xquench_request_b quench_release quench_off_b vdd 0 driver
xquench_request quench_off_b quench_off vdd 0 driver
xreset_invert reset_drive pulse vdd 0 unit_inverter
xreset_request_b pulse reset_on_b vdd 0 driver
xreset_request reset_on_b reset_on vdd 0 driver

* array periphery, a PMOS mirror from vdd into ibias
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xbias ibias en en_b nbias vcas vdd 0 bias

* both shifters on the switch gates of one anode stage, with the detector's capacitance
xquench_shifter quench_off quench_off_b quench_gate quench_gate_b park vcas vq 0 level_shifter
xreset_shifter reset_on reset_on_b reset_gate reset_gate_b park vcas vq 0 level_shifter
xanode anode sense quench_gate reset_gate en 0 vcas vdd vq 0 anode_stage
cdetector anode 0 0.2p

* levels and instants the measures read, since .control cannot see .param values
vhalf half 0 {vdd / 2}
vgate_level gate_level 0 {vq / 2}
vwake_instant wake_instant 0 {t_wake}
varmed_instant armed_instant 0 {t_armed}
vquench_instant quench_instant 0 {t_quench}
vrelease_instant release_instant 0 {t_release}
vreset_on_instant reset_on_instant 0 {t_reset_on}
vreset_off_instant reset_off_instant 0 {t_reset_off}
vstop_instant stop_instant 0 {t_stop}

.control
tran 5p 95n 0 10p
let half = v(half)[0]
let gate_level = v(gate_level)[0]
let rail = 2 * gate_level
let armed_time = v(armed_instant)[0]
let quench_time = v(quench_instant)[0]
let release_time = v(release_instant)[0]
let reset_on_time = v(reset_on_instant)[0]
let reset_off_time = v(reset_off_instant)[0]

* edge delays from the vdd-level input whose pull-down moves the switch gate
let before = quench_time - 1n
meas tran quench_fall_s trig v(quench_off_b) val=$&half rise=1 td=$&before targ v(quench_gate) val=$&gate_level fall=1 td=$&before
let before = release_time - 1n
meas tran quench_rise_s trig v(quench_off) val=$&half rise=1 td=$&before targ v(quench_gate) val=$&gate_level rise=1 td=$&before
let before = reset_on_time - 1n
meas tran reset_rise_s trig v(reset_on) val=$&half rise=1 td=$&before targ v(reset_gate) val=$&gate_level rise=1 td=$&before
let before = reset_off_time - 1n
meas tran reset_fall_s trig v(reset_on_b) val=$&half rise=1 td=$&before targ v(reset_gate) val=$&gate_level fall=1 td=$&before
let quench_fall_ns = quench_fall_s * 1e9
let quench_rise_ns = quench_rise_s * 1e9
let reset_rise_ns = reset_rise_s * 1e9
let reset_fall_ns = reset_fall_s * 1e9
echo "quench_fall_ns = $&quench_fall_ns"
echo "quench_rise_ns = $&quench_rise_ns"
echo "reset_rise_ns = $&reset_rise_ns"
echo "reset_fall_ns = $&reset_fall_ns"

* every output near its rail shortly before each next edge
let quench_parked = (v(quench_gate) lt 0.1 * rail) * (v(quench_gate_b) gt 0.9 * rail)
let quench_released = (v(quench_gate) gt 0.9 * rail) * (v(quench_gate_b) lt 0.1 * rail)
let reset_idle = (v(reset_gate) lt 0.1 * rail) * (v(reset_gate_b) gt 0.9 * rail)
let reset_driven = (v(reset_gate) gt 0.9 * rail) * (v(reset_gate_b) lt 0.1 * rail)
let expected = quench_parked * reset_idle * (time lt armed_time)
let expected = expected + quench_released * reset_idle * (time ge armed_time) * (time lt quench_time)
let expected = expected + quench_parked * reset_idle * (time ge quench_time) * (time lt release_time)
let expected = expected + quench_released * reset_idle * (time ge release_time) * (time lt reset_on_time)
let expected = expected + quench_released * reset_driven * (time ge reset_on_time) * (time lt reset_off_time)
let expected = expected + quench_released * reset_idle * (time ge reset_off_time)
let checked = 0 * time
foreach instant wake_instant armed_instant quench_instant release_instant reset_on_instant reset_off_instant stop_instant
  let edge_time = v($instant)[0]
  let checked = checked + (time ge edge_time - 0.6n) * (time lt edge_time - 0.2n)
end
let level_shifter_flipped = vecmin(expected + 1 - checked) gt 0.5
echo "level_shifter_flipped = $&level_shifter_flipped"

* pull-down drains in the sleep, armed and hold-off windows and in those states held
* The drains sit on leakage, so the pass at the configured gmin is repeated at 1e-18.
let vdd_level = 2 * half
set vdd_level = $&vdd_level
set fine_pass = 0
repeat 2
  if $fine_pass
    option gmin=1e-18
    tran 5p 95n 0 10p
  end
  let steady = (time lt v(wake_instant)[0])
  let steady = steady + (time ge v(armed_instant)[0] + 1n) * (time lt v(quench_instant)[0])
  let steady = steady + (time ge v(quench_instant)[0] + 1n) * (time lt v(release_instant)[0])
  let drain_max = 0
  foreach drain xquench_shifter.pull_left xquench_shifter.pull_right xquench_shifter.park_pull xreset_shifter.pull_left xreset_shifter.pull_right xreset_shifter.park_pull
    let drain_level = vecmax(steady * v($drain))
    let drain_max = (drain_max + drain_level + abs(drain_max - drain_level)) / 2
  end
  set drain_judged = $&drain_max
  * armed, hold-off and sleep held, where the drains settle on leakage
  alter ven dc = 0
  alter vquench_drive dc = 0
  op
  let drain_max = $drain_judged
  foreach drain xquench_shifter.pull_left xquench_shifter.pull_right xquench_shifter.park_pull xreset_shifter.pull_left xreset_shifter.pull_right xreset_shifter.park_pull
    let drain_level = v($drain)
    let drain_max = (drain_max + drain_level + abs(drain_max - drain_level)) / 2
  end
  set drain_judged = $&drain_max
  alter vquench_drive dc = $vdd_level
  op
  let drain_max = $drain_judged
  foreach drain xquench_shifter.pull_left xquench_shifter.pull_right xquench_shifter.park_pull xreset_shifter.pull_left xreset_shifter.pull_right xreset_shifter.park_pull
    let drain_level = v($drain)
    let drain_max = (drain_max + drain_level + abs(drain_max - drain_level)) / 2
  end
  set drain_judged = $&drain_max
  alter ven dc = $vdd_level
  op
  let drain_max = $drain_judged
  foreach drain xquench_shifter.pull_left xquench_shifter.pull_right xquench_shifter.park_pull xreset_shifter.pull_left xreset_shifter.pull_right xreset_shifter.park_pull
    let drain_level = v($drain)
    let drain_max = (drain_max + drain_level + abs(drain_max - drain_level)) / 2
  end
  set drain_judged = $&drain_max
  if $fine_pass
    let drain_shift_mv = abs($drain_judged - $drain_coarse) * 1e3
    echo "drain_shift_mv = $&drain_shift_mv"
  else
    set drain_coarse = $drain_judged
    let thin_oxide_drain_max_v = $drain_judged
    echo "thin_oxide_drain_max_v = $&thin_oxide_drain_max_v"
  end
  set fine_pass = 1
end
.endc
.end
