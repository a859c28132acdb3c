quench_frontend at dt = 7: dead time, quench hold, a second avalanche at the re-armed instant, avalanches during the recharge
.include $ROOT/benches/spad.sp
.param t_photon=1n t_edge=10p t_drop=1n t_window=100n t_first=40n
* The detector's step cap comes from breakpoints every t_spacing over t_cap from t_lead before each
* avalanche, since ngspice cuts the step after a breakpoint to a tenth of the spacing and doubles it
* from there, so 25 ps gives steps of at most 10 ps. Elsewhere the step is held to t_quiet. The caps
* start t_lead before the trigger so that none of their breakpoints falls on a corner of the
* trigger, because two breakpoints a rounding error apart stopped a run with a time step too small.
.param t_spacing=25p t_lead=30p t_cap=2n t_quiet=50p

* supplies, detector and hold-off code 7, armed from the operating point
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 {t_photon} 0 {t_photon + t_edge} 1)
xspad cathode anode trigger spad
vdt0 dt0 0 {vdd}
vdt1 dt1 0 {vdd}
vdt2 dt2 0 {vdd}
ven en 0 {vdd}

* array periphery: a PMOS mirror from vdd feeds ibias (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
cout out 0 10f

xdut anode out en dt0 dt1 dt2 ibias vdd vq 0 quench_frontend
* The latches take their armed idle values at the operating point. Without a value the recharge
* latch settled at half of vdd at ss_cold, and the first avalanche waited 6 ns for it to resolve.
.nodeset v(xdut.start)=0 v(xdut.armed)={vdd} v(xdut.xcontrol.recharge)=0

* breakpoints around the first avalanche, and once altered around a later one and its release
vfirst_cap first_cap 0 pulse(0 1 {t_photon - t_lead} {t_spacing} {t_spacing} {t_spacing} {4 * t_spacing} {ceil(t_cap / (4 * t_spacing))})
vlater_cap later_cap 0 pulse(0 1 1 {t_spacing} {t_spacing} {t_spacing} {4 * t_spacing} 1)
vrelease_cap release_cap 0 pulse(0 1 1 {t_spacing} {t_spacing} {t_spacing} {4 * t_spacing} 1)

* levels and instants the measures read, since .control cannot see .param values
vhalf half 0 {vdd / 2}
vgate_level gate_level 0 {vq / 2}
vanode_level anode_level 0 {0.1 * vex}
vheld_level held_level 0 {vq - 0.1}
vphoton_time photon_time 0 {t_photon}
vedge_time edge_time 0 {t_edge}
vdrop_time drop_time 0 {t_drop}
vwindow_time window_time 0 {t_window}
vfirst_time first_time 0 {t_first}
vspacing_time spacing_time 0 {t_spacing}
vlead_time lead_time 0 {t_lead}
vcap_time cap_time 0 {t_cap}
vquiet_time quiet_time 0 {t_quiet}

.control
* first instant after since where a wave rises through zero, linearly interpolated; 1 s when none
define lead(wave) wave[0,length(wave)-2]
define lag(wave) wave[1,length(wave)-1]
define edge(wave) (lead(wave) lt 0) * (lag(wave) ge 0)
define instant(wave, times) lead(times) - lead(wave) * (lag(times) - lead(times)) / (lag(wave) - lead(wave) + 1 - edge(wave))
define upward(wave, times, since) edge(wave) * (instant(wave, times) gt since)
define crossing(wave, times, since) vecmin(upward(wave, times, since) * instant(wave, times) + 1 - upward(wave, times, since))
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
define whole_ns(instant) ceil(instant * 1e9) * 1e-9

op
let half = v(half)
let gate_level = v(gate_level)
let anode_level = v(anode_level)
let held_level = v(held_level)
let photon_time = v(photon_time)
let edge_time = v(edge_time)
let drop_time = v(drop_time)
let spacing_time = v(spacing_time)
let lead_time = v(lead_time)
let cap_time = v(cap_time)
let quiet_time = v(quiet_time)
let onset = photon_time + edge_time / 2
let window_end = onset + v(window_time)
let photon_end = photon_time + edge_time
let photon_drop = photon_time + drop_time
let photon_low = photon_drop + edge_time
let period = 4 * spacing_time
let count = ceil(cap_time / period)
let first_end = whole_ns(onset + v(first_time))
let window_stop = whole_ns(window_end)
set half = $&half
set gate_level = $&gate_level
set anode_level = $&anode_level
set held_level = $&held_level
set photon_time = $&photon_time
set edge_time = $&edge_time
set spacing_time = $&spacing_time
set lead_time = $&lead_time
set cap_time = $&cap_time
set quiet_time = $&quiet_time
set onset = $&onset
set window_end = $&window_end
set photon_end = $&photon_end
set photon_drop = $&photon_drop
set photon_low = $&photon_low
set period = $&period
set count = $&count

* First run: one avalanche from the armed idle state. A block re-armed within t_first gives the same
* instants as over the whole window, so the whole window is run only when it is not. Every run
* stops on a whole nanosecond, because a stop at 101.005 ns ended a run at tt in a time step too
* small on its last point.
set first_stop = $&first_end
foreach run_end $&first_end $&window_stop
  tran 10p $run_end 0 $quiet_time
  let reset_start = crossing(v(xdut.reset_gate) - $gate_level, time, $onset)
  let reset_end = crossing($gate_level - v(xdut.reset_gate), time, reset_start)
  let recharged = crossing($anode_level - v(anode), time, reset_start)
  if larger(recharged, reset_end) lt $run_end
    break
  end
end
let out_rise = crossing(v(out) - $half, time, $onset)
let first_latency_ps = (out_rise - $onset) * 1e12
echo "first_latency_ps = $&first_latency_ps"
let held_start = crossing(v(anode) - $held_level, time, $onset)
let held_end = crossing($held_level - v(anode), time, held_start)
let quench_hold_ns = (smaller(held_end, $window_end) - smaller(held_start, $window_end)) * 1e9
echo "quench_hold_ns = $&quench_hold_ns"
let rearmed = smaller(larger(recharged, reset_end), $window_end)
let dead_time_min_ns = (rearmed - $onset) * 1e9
echo "dead_time_min_ns = $&dead_time_min_ns"
* an instant that the last run did not reach prints as none
if reset_start lt $run_end
  let reset_start_ns = (reset_start - $onset) * 1e9
  echo "reset_start_ns = $&reset_start_ns"
else
  echo "reset_start_ns = none"
end
if reset_end lt $run_end
  let reset_end_ns = (reset_end - $onset) * 1e9
  echo "reset_end_ns = $&reset_end_ns"
else
  echo "reset_end_ns = none"
end
if recharged lt $run_end
  let recharged_ns = (recharged - $onset) * 1e9
  echo "recharged_ns = $&recharged_ns"
else
  echo "recharged_ns = none"
end
let sense_max = vecmax(v(xdut.sense))
let drains = larger(larger(larger(v(xdut.xquench_shifter.pull_left), v(xdut.xquench_shifter.pull_right)), larger(v(xdut.xreset_shifter.pull_left), v(xdut.xreset_shifter.pull_right))), larger(v(xdut.xquench_shifter.park_pull), v(xdut.xreset_shifter.park_pull)))
let drain_max = vecmax(drains)
* the span that the gmin pass repeats: the first avalanche until 5 ns after it re-armed, and no
* longer than the first run, so that a block too slow for the later cases does not pay a whole window
let fine_end = smaller(smaller(whole_ns(rearmed + 5n), $run_end), $first_stop)
let fine_span = time le fine_end
let sense_coarse = vecmax(fine_span * v(xdut.sense))
let drain_coarse = vecmax(fine_span * drains)
* The later cases run only for a block re-armed within the first run, twice the row's limit; a slower
* one has failed the row already, and its later cases would cost several window-long runs. The test
* reads the unclamped instant, since smaller() of the 1 s that stands for none and the window's end
* carries a rounding error of about 1e-16 s.
let in_window = larger(recharged, reset_end) lt $first_stop
let dead_time = rearmed - $onset
set sense_max = $&sense_max
set drain_max = $&drain_max
set fine_end = $&fine_end
set sense_coarse = $&sense_coarse
set drain_coarse = $&drain_coarse
set in_window = $&in_window
set dead_time = $&dead_time
set quench_hold = $&quench_hold_ns
set reset_start = $&reset_start
set reset_end = $&reset_end
* The limit of deadtime_recharge_rearm sets how long the runs in the recharge last. It is written
* here and not read from a source like the levels above, because one more source changed the step
* sequence of the gmin pass, and its sense change at tt from 0.004 to 1.2 mV.
set rearm_limit = 20n
* ngspice ends a variable's name only at a character that no name holds, so the unit of the
* figures named by percent comes from a variable.
set in_ns = _ns

* The later runs place avalanches at the first run's instants. For a block that is not re-armed
* within the first run their figures are printed failing. Each later run
* ends a quarter dead time and 2 ns after the block should have re-armed once more.
* The detector fires on a rising trigger edge, so the trigger drops back after each photon.
if $in_window
  * second run: a second avalanche with its onset at the re-armed instant (second review, case 2)
  let second_photon = $photon_time + $dead_time
  let second_end = second_photon + $edge_time
  let second_onset = $onset + $dead_time
  let run_end = whole_ns(second_onset + 1.25 * $dead_time + 2n)
  let second_cap = second_photon - $lead_time
  set second_onset = $&second_onset
  set run_end = $&run_end
  alter @vtrigger[pwl] = [ 0 0 $photon_time 0 $photon_end 1 $photon_drop 1 $photon_low 0 $&second_photon 0 $&second_end 1 ]
  alter @vlater_cap[pulse] = [ 0 1 $&second_cap $spacing_time $spacing_time $spacing_time $period $count ]
  tran 10p $run_end 0 $quiet_time
  let out_rise = crossing(v(out) - $half, time, $second_onset)
  let deadtime_rearm_latency_ps = (smaller(out_rise, $run_end) - $second_onset) * 1e12
  echo "deadtime_rearm_latency_ps = $&deadtime_rearm_latency_ps"
  let held_start = crossing(v(anode) - $held_level, time, $second_onset)
  let held_end = crossing($held_level - v(anode), time, held_start)
  let held = (held_end lt $run_end) * (held_end - held_start) * 1e9
  let deadtime_rearm_hold_ratio = held / $quench_hold
  echo "deadtime_rearm_hold_ratio = $&deadtime_rearm_hold_ratio"
  let last = length(time) - 1
  let deadtime_rearm_rearmed = (v(out)[last] lt $half) * (v(anode)[last] lt $anode_level) * (v(xdut.armed)[last] gt $half)
  echo "deadtime_rearm_rearmed = $&deadtime_rearm_rearmed"
  let second_onset_ns = ($second_onset - $onset) * 1e9
  echo "second_onset_ns = $&second_onset_ns"
  let sense_max = larger($sense_max, vecmax(v(xdut.sense)))
  let drains = larger(larger(larger(v(xdut.xquench_shifter.pull_left), v(xdut.xquench_shifter.pull_right)), larger(v(xdut.xreset_shifter.pull_left), v(xdut.xreset_shifter.pull_right))), larger(v(xdut.xquench_shifter.park_pull), v(xdut.xreset_shifter.park_pull)))
  let drain_max = larger($drain_max, vecmax(drains))
  set sense_max = $&sense_max
  set drain_max = $&drain_max

  * Avalanches at 25, 50 and 75 % of the first reset pulse (review R4). The reset switch holds the
  * anode low under each until the pulse ends, so the step is capped at the onset and again from
  * just before that release, as the anode rises and is quenched. Each run lasts at least 2 ns past
  * the row's limit from its avalanche, so that a re-arm near the limit is measured, not clipped.
  alter @vlater_cap[pulse] = [ 0 1 1 $spacing_time $spacing_time $spacing_time $period 1 ]
  foreach percent 25 50 75
    let later_onset = $reset_start + $percent / 100 * ($reset_end - $reset_start)
    let later_photon = later_onset - $edge_time / 2
    let later_end = later_photon + $edge_time
    let run_end = whole_ns(larger($reset_end + 1.25 * $dead_time + 2n, later_onset + $rearm_limit + 2n))
    let later_cap = later_photon - $lead_time
    let release_cap = larger($reset_end - 250p, later_photon + 500p)
    let release_count = ceil(($reset_end + $cap_time - release_cap) / $period)
    set later_onset = $&later_onset
    set run_end = $&run_end
    alter @vtrigger[pwl] = [ 0 0 $photon_time 0 $photon_end 1 $photon_drop 1 $photon_low 0 $&later_photon 0 $&later_end 1 ]
    alter @vlater_cap[pulse] = [ 0 1 $&later_cap $spacing_time $spacing_time $spacing_time $period 5 ]
    alter @vrelease_cap[pulse] = [ 0 1 $&release_cap $spacing_time $spacing_time $spacing_time $period $&release_count ]
    tran 10p $run_end 0 $quiet_time
    let quenched = crossing($gate_level - v(xdut.quench_gate), time, $later_onset)
    let deadtime_recharge_quench = quenched lt $run_end
    echo "deadtime_recharge_quench_$percent = $&deadtime_recharge_quench"
    * re-armed after the second reset pulse, the one that the new quench's hold-off starts
    let first_pulse_end = crossing($gate_level - v(xdut.reset_gate), time, $later_onset)
    let second_start = crossing(v(xdut.reset_gate) - $gate_level, time, first_pulse_end)
    let second_end = crossing($gate_level - v(xdut.reset_gate), time, second_start)
    let second_recharged = crossing($anode_level - v(anode), time, second_start)
    let recharge_rearmed = smaller(larger(second_recharged, second_end), $run_end)
    let recharge_rearm = (recharge_rearmed - $later_onset) * 1e9
    set recharge_rearm_$percent = $&recharge_rearm
    echo "deadtime_recharge_rearm_$percent$in_ns = $&recharge_rearm"
    let last = length(time) - 1
    let deadtime_recharge_rearmed = (v(out)[last] lt $half) * (v(anode)[last] lt $anode_level) * (v(xdut.armed)[last] gt $half)
    echo "deadtime_recharge_rearmed_$percent = $&deadtime_recharge_rearmed"
    let sense_max = larger($sense_max, vecmax(v(xdut.sense)))
    let drains = larger(larger(larger(v(xdut.xquench_shifter.pull_left), v(xdut.xquench_shifter.pull_right)), larger(v(xdut.xreset_shifter.pull_left), v(xdut.xreset_shifter.pull_right))), larger(v(xdut.xquench_shifter.park_pull), v(xdut.xreset_shifter.park_pull)))
    let drain_max = larger($drain_max, vecmax(drains))
    set sense_max = $&sense_max
    set drain_max = $&drain_max
  end
else
  let deadtime_rearm_latency_ps = ($run_end - $onset) * 1e12
  echo "deadtime_rearm_latency_ps = $&deadtime_rearm_latency_ps"
  echo "deadtime_rearm_hold_ratio = 0"
  echo "deadtime_rearm_rearmed = 0"
  let recharge_rearm = ($run_end - $onset) * 1e9
  foreach percent 25 50 75
    echo "deadtime_recharge_quench_$percent = 0"
    echo "deadtime_recharge_rearmed_$percent = 0"
    set recharge_rearm_$percent = $&recharge_rearm
    echo "deadtime_recharge_rearm_$percent$in_ns = $&recharge_rearm"
  end
end
let deadtime_recharge_rearm_ns = larger(larger($recharge_rearm_25, $recharge_rearm_50), $recharge_rearm_75)
echo "deadtime_recharge_rearm_ns = $&deadtime_recharge_rearm_ns"
echo "sense_max_v = $sense_max"
echo "thin_oxide_drain_max_v = $drain_max"

* The sense node and the drains are judged at the configured gmin; the first avalanche is repeated at
* 1e-18 over that span, and the change of each maximum over it is printed.
alter @vtrigger[pwl] = [ 0 0 $photon_time 0 $photon_end 1 ]
alter @vlater_cap[pulse] = [ 0 1 1 $spacing_time $spacing_time $spacing_time $period 1 ]
alter @vrelease_cap[pulse] = [ 0 1 1 $spacing_time $spacing_time $spacing_time $period 1 ]
option gmin=1e-18
tran 10p $fine_end 0 $quiet_time
let drains = larger(larger(larger(v(xdut.xquench_shifter.pull_left), v(xdut.xquench_shifter.pull_right)), larger(v(xdut.xreset_shifter.pull_left), v(xdut.xreset_shifter.pull_right))), larger(v(xdut.xquench_shifter.park_pull), v(xdut.xreset_shifter.park_pull)))
let sense_max_shift_mv = abs(vecmax(v(xdut.sense)) - $sense_coarse) * 1e3
echo "sense_max_shift_mv = $&sense_max_shift_mv"
let drain_shift_mv = abs(vecmax(drains) - $drain_coarse) * 1e3
echo "drain_shift_mv = $&drain_shift_mv"
.endc
.end
