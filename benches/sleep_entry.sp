quench_frontend: en falling in the reset pulse, and sleep from every wrong state of the shifter latches
.include $ROOT/benches/spad.sp
.param t_photon=1n t_edge=100p t_asleep=100n t_check=20n
.param awake=1 t_sleep=1 quench_level=vq reset_level=0

* supplies, detector and hold-off code 7; vq is counted at the block's own pin
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vvq_pin vq block_vq 0
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1)
xspad cathode anode trigger spad
vdt0 dt0 0 {vdd}
vdt1 dt1 0 {vdd}
vdt2 dt2 0 {vdd}
ven en 0 pwl(0 {vdd * awake} {t_sleep} {vdd * awake} {t_sleep + t_edge} 0)

* array periphery: a PMOS mirror from vdd feeds ibias (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
cout out 0 10f

xdut anode out en dt0 dt1 dt2 ibias vdd block_vq 0 quench_frontend

* The runs that fire an avalanche start from the armed idle state, as the latency bench does. The
* shifter latches start where .ic sets them, so that no run rests on the state that the operating
* point happens to find: quench switch off and reset switch off when armed, and in the runs asleep
* from the start each wrong state in turn.
.nodeset v(xdut.start)=0 v(xdut.armed)={vdd} v(xdut.xcontrol.recharge)=0
.ic v(xdut.quench_gate)={quench_level} v(xdut.quench_gate_b)={vq - quench_level}
.ic v(xdut.reset_gate)={reset_level} v(xdut.reset_gate_b)={vq - reset_level}

* levels and instants the measures read, since .control cannot see .param values
vgate_level gate_level 0 {vq / 2}
vswitch_on switch_on 0 {vq - 0.5}
vphoton_time photon_time 0 {t_photon}
vasleep_time asleep_time 0 {t_asleep}
vcheck_time check_time 0 {t_check}

.control
* first sample after since where a wave lies below level; 1 s past the first sample when none
define first_below(wave, level, times, since) vecmin(times + 1 - (times gt since) * (wave lt level))
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2

* First run: the reset pulse after one avalanche, at the reset gate's half swing, places the instants
* at which en falls in the next three. Every run takes the 50 ps step cap of the functional bench's
* later runs, so that each of those repeats the first up to its fall of en.
tran 5p 30n 0 50p
let photon_time = v(photon_time)[0]
let gate_level = v(gate_level)[0]
meas tran reset_start when v(xdut.reset_gate)=$&gate_level rise=1 from=$&photon_time
meas tran reset_end when v(xdut.reset_gate)=$&gate_level fall=1 from=$&photon_time
let reset_pulse_ns = (reset_end - reset_start) * 1e9
echo "reset_pulse_ns = $&reset_pulse_ns"
let middle = (reset_start + reset_end) / 2
set pulse_start = $&reset_start
set pulse_middle = $&middle
set pulse_end = $&reset_end
set asleep_time = $&v(asleep_time)[0]
set check_time = $&v(check_time)[0]
set switch_on = $&v(switch_on)[0]
set vq_level = $&v(vq)[0]

* The next three runs repeat that avalanche with en falling at the start, the middle and the end of
* the reset pulse, and the last three hold en low from the start with the quench latch, the reset
* latch or both set wrong. Each run sleeps t_asleep after en falls. A new tran makes a new plot that
* hides the vectors above, so what the runs share is kept in variables.
set vq_ua_max = 0
set anode_min = 10
set quench_gate_max = 0
set reset_gate_max = 0
set break_min = 1e3
set sense_max = 0
set drain_max = 0
set case_index = 0
foreach case pulse_start pulse_middle pulse_end quench_latch reset_latch both_latches
  if $case_index lt 3
    if $case_index eq 0
      set sleep = $pulse_start
    end
    if $case_index eq 1
      set sleep = $pulse_middle
    end
    if $case_index eq 2
      set sleep = $pulse_end
    end
    alterparam awake=1
    alterparam t_sleep=$sleep
  else
    set sleep = 0
    alterparam awake=0
    let quench_level = $vq_level * ($case_index ne 4)
    let reset_level = $vq_level * ($case_index ge 4)
    alterparam quench_level=$&quench_level
    alterparam reset_level=$&reset_level
  end
  reset
  let stop_time = $sleep + $asleep_time
  tran 5p $&stop_time 0 50p
  * The state is read over the last t_check of the sleep: the current from vq, the anode, and the two
  * switch gates, which in sleep must follow their logic inputs to the quench on and the reset off.
  * After en falls in the reset pulse the reset switch counts as off once its gate is below 0.5 V and
  * the quench switch as on once its gate is 0.5 V below vq. A level never reached counts as the end
  * of the sleep, so a reset switch that never opens gives a negative break.
  let check_end = $sleep + $asleep_time - 1n
  let check_start = check_end - $check_time
  meas tran vq_avg avg i(vvq_pin) from=$&check_start to=$&check_end
  meas tran anode_check min v(anode) from=$&check_start to=$&check_end
  meas tran quench_check max v(xdut.quench_gate) from=$&check_start to=$&check_end
  meas tran reset_check max v(xdut.reset_gate) from=$&check_start to=$&check_end
  let vq_ua = vq_avg * 1e6
  echo "vq_ua_$case = $&vq_ua"
  echo "anode_v_$case = $&anode_check"
  echo "quench_gate_v_$case = $&quench_check"
  echo "reset_gate_v_$case = $&reset_check"
  if $case_index lt 3
    let reset_off = smaller(first_below(v(xdut.reset_gate), 0.5, time, $sleep), check_end)
    let quench_on = smaller(first_below(v(xdut.quench_gate), $switch_on, time, $sleep), check_end)
    let break_ns = (quench_on - reset_off) * 1e9
    echo "break_ns_$case = $&break_ns"
    let break_min = smaller($break_min, break_ns)
    set break_min = $&break_min
  end
  let vq_ua_max = larger($vq_ua_max, vq_ua)
  let anode_min = smaller($anode_min, anode_check)
  let quench_gate_max = larger($quench_gate_max, quench_check)
  let reset_gate_max = larger($reset_gate_max, reset_check)
  set vq_ua_max = $&vq_ua_max
  set anode_min = $&anode_min
  set quench_gate_max = $&quench_gate_max
  set reset_gate_max = $&reset_gate_max
  * highest sense node and thin-oxide drain over the run
  let sense_max = larger($sense_max, vecmax(v(xdut.sense)))
  set sense_max = $&sense_max
  let drain_max = $drain_max
  foreach drain xquench_shifter.pull_left xquench_shifter.pull_right xquench_shifter.park_pull xreset_shifter.pull_left xreset_shifter.pull_right xreset_shifter.park_pull
    let drain_max = larger(drain_max, vecmax(v(xdut.$drain)))
  end
  set drain_max = $&drain_max
  let next_index = $case_index + 1
  set case_index = $&next_index
end
echo "function_sleep_entry_vq_ua = $vq_ua_max"
echo "function_sleep_entry_anode_v = $anode_min"
echo "function_sleep_entry_quench_gate_v = $quench_gate_max"
echo "function_sleep_entry_reset_gate_v = $reset_gate_max"
echo "function_sleep_entry_break_ns = $break_min"
echo "sense_max_v = $sense_max"
echo "thin_oxide_drain_max_v = $drain_max"
.endc
.end
