quench_frontend: sleep, wake, armed, one avalanche, quench, hold-off, recharge and re-armed, then an avalanche
.include $ROOT/benches/spad.sp
.param t_enable=10n t_photon=100n t_stop=160n t_edge=100p
.param t_third=200n t_wake_again=260n t_sequence=340n
.param t_short_fall=100n t_short_low=6n t_short_wait=80n t_short_tail=20n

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
vthird_time third_time 0 {t_third}
vwake_again_time wake_again_time 0 {t_wake_again}
vsequence_time sequence_time 0 {t_sequence}
vedge_time edge_time 0 {t_edge}
vswitch_off switch_off 0 {vq - 0.5}
vshort_fall short_fall 0 {t_short_fall}
vshort_return short_return 0 {t_short_fall + t_edge + t_short_low}
vshort_photon short_photon 0 {t_short_fall + t_edge + t_short_low + t_edge + t_short_wait}
vshort_stop short_stop 0 {t_short_fall + t_edge + t_short_low + t_edge + t_short_wait + t_short_tail}

.control
* the detector model needs a step cap of trise / 2
tran 5p 160n 0 10p
let half = v(half)[0]
let gate_level = v(gate_level)[0]
let anode_level = v(anode_level)[0]
let enable_time = v(enable_time)[0]
let photon_time = v(photon_time)[0]
meas tran armed_s when v(xdut.armed)=$&half rise=1
* Break before make: the quench switch counts as off once its gate is within 0.5 V of vq, and the
* reset switch as on from 0.5 V on its gate, both below the thick devices' thresholds. At the wake-up
* the first sample past each level is taken, within a 10 ps step, because meas when returned the
* quench gate's crossing after the photon at ss_cold in ngspice 45, wherever it stood in the deck.
let switch_off = v(switch_off)[0]
let waking = (time gt enable_time) * (time lt photon_time)
let released_samples = time + 1 - waking * (v(xdut.quench_gate) gt switch_off)
let conducting_samples = time + 1 - waking * (v(xdut.reset_gate) gt 0.5)
let wake_quench_released = vecmin(released_samples)
let wake_reset_conducts = vecmin(conducting_samples)
let function_wake_break_ns = (wake_reset_conducts - wake_quench_released) * 1e9
echo "function_wake_break_ns = $&function_wake_break_ns"
* asleep before en rises, the anode parked near vq
let before_wake = enable_time - 1n
meas tran anode_before_wake find v(anode) at=$&before_wake
let function_parked_before_wake = anode_before_wake gt v(vq)[0] - 0.1
echo "function_parked_before_wake = $&function_parked_before_wake"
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

* break before make after the avalanche
meas tran quench_released when v(xdut.quench_gate)=$&switch_off rise=1 from=$&photon_time
meas tran reset_conducts when v(xdut.reset_gate)=0.5 rise=1 from=$&photon_time
let function_break_ns = (reset_conducts - quench_released) * 1e9
echo "function_break_ns = $&function_break_ns"


* rising edges of out over the whole run, one avalanche
let out_high = v(out) gt $&half
let samples = length(out_high)
let out_steps = out_high[1,samples - 1] - out_high[0,samples - 2]
let out_rises = out_steps gt 0
let function_out_edges = mean(out_rises) * length(out_rises)
echo "function_out_edges = $&function_out_edges"

* instants that place the avalanches of the next runs
meas tran wake_recharged when v(anode)=$&anode_level fall=1
meas tran holdoff_start when v(xdut.start)=$&half rise=1 from=$&photon_time
meas tran holdoff_end when v(xdut.expired)=$&half rise=1 from=$&photon_time
let third_time = v(third_time)[0]
let wake_again_time = v(wake_again_time)[0]
let edge_time = v(edge_time)[0]

* The later runs judge states rather than instants, so they take a 50 ps step cap, which keeps the
* avalanches but lets the quiet stretches run at a coarser step.
* Second run: the same first avalanche, a second one halfway through its reset pulse (review R4),
* a third one with en falling halfway through its hold-off, and a second wake-up. A new tran makes
* a new plot that hides the vectors above, so what the later runs read is kept in variables.
* The detector fires on a rising trigger edge, so the trigger drops back 1 ns after each photon.
let recharge_photon = (reset_start + reset_end) / 2
let recharge_photon_end = recharge_photon + 10p
let recharge_photon_drop = recharge_photon + 1n
let recharge_photon_low = recharge_photon_drop + 10p
let photon_end = photon_time + 10p
let photon_drop = photon_time + 1n
let photon_low = photon_drop + 10p
let third_end = third_time + 10p
alter @vtrigger[pwl] = [ 0 0 $&photon_time 0 $&photon_end 1 $&photon_drop 1 $&photon_low 0 $&recharge_photon 0 $&recharge_photon_end 1 $&recharge_photon_drop 1 $&recharge_photon_low 0 $&third_time 0 $&third_end 1 ]
let sleep_time = third_time + (holdoff_start + holdoff_end) / 2 - photon_time
let sleep_end = sleep_time + edge_time
let enable_end = enable_time + edge_time
let supply = 2 * half
let wake_again_end = wake_again_time + edge_time
alter @ven[pwl] = [ 0 0 $&enable_time 0 $&enable_end $&supply $&sleep_time $&supply $&sleep_end 0 $&wake_again_time 0 $&wake_again_end $&supply ]
let before_third = third_time - 1n
let asleep_time = sleep_time + 30n
let sequence_end = v(sequence_time)[0] - 1n
let parked_level = v(vq)[0] - 0.1
let wake_photon = (wake_recharged + armed_s) / 2
let wake_photon_end = wake_photon + 10p
set half = $&half
set supply = $&supply
set gate_level = $&gate_level
set anode_level = $&anode_level
set parked_level = $&parked_level
set enable_time = $&enable_time
set enable_end = $&enable_end
set recharge_photon_end = $&recharge_photon_end
set third_time = $&third_time
set before_third = $&before_third
set asleep_time = $&asleep_time
set sequence_end = $&sequence_end
set wake_photon = $&wake_photon
set wake_photon_end = $&wake_photon_end
tran 5p 340n 0 50p
meas tran requench_gate min v(xdut.quench_gate) from=$recharge_photon_end to=$third_time
let function_recharge_avalanche_quench = requench_gate lt $gate_level
echo "function_recharge_avalanche_quench = $&function_recharge_avalanche_quench"
meas tran out_before_third find v(out) at=$before_third
meas tran anode_before_third find v(anode) at=$before_third
let function_recharge_avalanche_rearmed = (out_before_third lt $half) * (anode_before_third lt $anode_level)
echo "function_recharge_avalanche_rearmed = $&function_recharge_avalanche_rearmed"
meas tran out_asleep find v(out) at=$asleep_time
meas tran anode_asleep find v(anode) at=$asleep_time
meas tran armed_asleep find v(xdut.armed) at=$asleep_time
let function_sleep_from_holdoff = (out_asleep lt 0.1 * $half) * (armed_asleep lt 0.1 * $half) * (anode_asleep gt $parked_level)
echo "function_sleep_from_holdoff = $&function_sleep_from_holdoff"
meas tran out_again find v(out) at=$sequence_end
meas tran anode_again find v(anode) at=$sequence_end
meas tran armed_again find v(xdut.armed) at=$sequence_end
let function_rewake_rearmed = (out_again lt $half) * (anode_again lt $anode_level) * (armed_again gt $half)
echo "function_rewake_rearmed = $&function_rewake_rearmed"

* Third run: an avalanche while the wake pulse recharges the anode, before the armed flag rises, so
* en rises during an avalanche. en then falls from the armed idle state at 120 ns.
alter @vtrigger[pwl] = [ 0 0 $wake_photon 0 $wake_photon_end 1 ]
alter @ven[pwl] = [ 0 0 $enable_time 0 $enable_end $supply 120n $supply 120.1n 0 ]
tran 5p 160n 0 50p
meas tran wake_armed when v(xdut.armed)=$half rise=1
meas tran wake_out_before_armed max v(out) from=$enable_time to=$&wake_armed
let function_wake_avalanche_out_ratio = wake_out_before_armed / $half / 2
echo "function_wake_avalanche_out_ratio = $&function_wake_avalanche_out_ratio"
let out_high = v(out) gt $half
let samples = length(out_high)
let out_steps = out_high[1,samples - 1] - out_high[0,samples - 2]
let out_rises = out_steps gt 0
let function_wake_avalanche_out_edges = mean(out_rises) * length(out_rises)
echo "function_wake_avalanche_out_edges = $&function_wake_avalanche_out_edges"
meas tran wake_out_end find v(out) at=119n
meas tran wake_anode_end find v(anode) at=119n
meas tran wake_armed_end find v(xdut.armed) at=119n
let function_wake_avalanche_rearmed = (wake_out_end lt $half) * (wake_anode_end lt $anode_level) * (wake_armed_end gt $half)
echo "function_wake_avalanche_rearmed = $&function_wake_avalanche_rearmed"
meas tran armed_out_asleep find v(out) at=159n
meas tran armed_anode_asleep find v(anode) at=159n
meas tran armed_flag_asleep find v(xdut.armed) at=159n
let function_sleep_from_armed = (armed_out_asleep lt 0.1 * $half) * (armed_flag_asleep lt 0.1 * $half) * (armed_anode_asleep gt $parked_level)
echo "function_sleep_from_armed = $&function_sleep_from_armed"

* Fourth run: from the armed idle state en falls for t_short_low, the shortest low time that the
* documents allow, and one avalanche follows 80 ns after en returns. No rising edge of out may come
* before it, and it must raise out within the latency row.
let short_fall = v(short_fall)[0]
let short_fall_end = short_fall + v(edge_time)[0]
let short_return = v(short_return)[0]
let short_return_end = short_return + v(edge_time)[0]
let short_photon = v(short_photon)[0]
let short_photon_end = short_photon + 10p
let short_stop = v(short_stop)[0]
alter @vtrigger[pwl] = [ 0 0 $&short_photon 0 $&short_photon_end 1 ]
alter @ven[pwl] = [ 0 0 $enable_time 0 $enable_end $supply $&short_fall $supply $&short_fall_end 0 $&short_return 0 $&short_return_end $supply ]
set short_fall = $&short_fall
set short_photon = $&short_photon
set short_stop = $&short_stop
tran 5p $short_stop 0 50p
let short_high = v(out) gt $half
let samples = length(short_high)
let out_rises = (short_high[1,samples - 1] - short_high[0,samples - 2]) gt 0
let rise_times = time[1,samples - 1]
let before_photon = (rise_times gt $short_fall) * (rise_times lt $short_photon)
let short_early = out_rises * before_photon
let function_short_sleep_out_edges = mean(short_early) * length(short_early)
echo "function_short_sleep_out_edges = $&function_short_sleep_out_edges"
* out's first upward crossing of half the supply after the trigger's, found between samples since
* the run's 50 ps step would otherwise add up to a step to the latency; 1 s when there is none
let out_above = v(out) - $half
let out_lead = out_above[0,samples - 2]
let out_lag = out_above[1,samples - 1]
let time_lead = time[0,samples - 2]
let crossed = out_rises * (rise_times gt $short_photon)
let crossing_times = time_lead - out_lead * (rise_times - time_lead) / (out_lag - out_lead + 1 - crossed)
let short_out_rise = vecmin(crossed * crossing_times + 1 - crossed)
let function_short_sleep_latency_ps = (short_out_rise - $short_photon - 5p) * 1e12
echo "function_short_sleep_latency_ps = $&function_short_sleep_latency_ps"
.endc
.end
