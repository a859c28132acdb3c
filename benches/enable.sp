quench_frontend: en rising to armed at dt = 7 and dt = 0, with an avalanche at the armed instant
.include $ROOT/benches/spad.sp
.param t_sleep=5n t_enable=65n t_edge=100p

* The operating point with en high is the armed idle state, which gives the final bias levels. en
* then falls, so that the wake-up starts from a sleep reached from the armed state.
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 1 0)
xspad cathode anode trigger spad
vdt0 dt0 0 {vdd}
vdt1 dt1 0 {vdd}
vdt2 dt2 0 {vdd}
ven en 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep + t_edge} 0 {t_enable} 0 {t_enable + t_edge} {vdd})

* array periphery: a PMOS mirror from vdd feeds ibias, so the pin has a real compliance (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
cout out 0 10f

xdut anode out en dt0 dt1 dt2 ibias vdd vq 0 quench_frontend

* Breakpoints every 5 ps over 2 ns from the photon cap the step where the detector model needs it,
* while the wake-up runs at a coarser step. The window moves with the photon.
vwindow window 0 pulse(0 1 1 5p 5p 0 10p 200)
rwindow window 0 1k

* The latches take their armed idle values at the operating point. Without a value the recharge
* latch settled at half of vdd at ss_cold, and the first avalanche waited 6 ns for it to resolve.
.nodeset v(xdut.start)=0 v(xdut.armed)={vdd} v(xdut.xcontrol.recharge)=0

vhalf half 0 {vdd / 2}
vanode_level anode_level 0 {0.1 * vex}
venable_time enable_time 0 {t_enable + t_edge / 2}

.control
* The worst over both codes is carried in variables, because each tran makes a new plot.
set armed_worst = 0
set flag_worst = 0
set out_worst = 0
set latency_worst = 0
set sense_worst = 0
set drain_worst = 0
* The first run of each code stops 100 ns after en rises, twice the limit, so that a slow wake-up
* shows as a number. The second stops 3 ns after its photon.
foreach code 7 0
  tran 10p 165n 0 50p
  let half = v(half)[0]
  let anode_level = v(anode_level)[0]
  let enable_time = v(enable_time)[0]
  let nbias_final = v(xdut.nbias)[0]
  let vcas_final = v(xdut.vcas)[0]
  * Each settling instant is the last sample outside its band after en rises, plus one sample.
  let waking = time gt enable_time
  let anode_high = waking * (v(anode) gt anode_level)
  let nbias_out = waking * (abs(v(xdut.nbias) - nbias_final) gt 0.02 * nbias_final)
  let vcas_out = waking * (abs(v(xdut.vcas) - vcas_final) gt 0.02 * vcas_final)
  let unsettled = (anode_high + nbias_out + vcas_out) gt 0
  let armed_s = vecmax(unsettled * time) + 10p
  let armed_code_ns = (armed_s - enable_time) * 1e9
  echo "armed_ns_code$code = $&armed_code_ns"
  let flag_high = waking * (v(xdut.armed) gt half)
  let flag_samples = time + 1 - flag_high
  let flag_code_ns = (vecmin(flag_samples) - enable_time) * 1e9
  echo "enable_flag_ns_code$code = $&flag_code_ns"
  let before_armed = waking * (time lt armed_s)
  let out_ratio = vecmax(before_armed * v(out)) / v(vdd)[0]
  echo "enable_out_before_armed_ratio_code$code = $&out_ratio"
  let worst = $armed_worst
  let worst = worst * (worst ge armed_code_ns) + armed_code_ns * (armed_code_ns gt worst)
  set armed_worst = $&worst
  let worst = $flag_worst
  let worst = worst * (worst ge flag_code_ns) + flag_code_ns * (flag_code_ns gt worst)
  set flag_worst = $&worst
  let worst = $out_worst
  let worst = worst * (worst ge out_ratio) + out_ratio * (out_ratio gt worst)
  set out_worst = $&worst
  * avalanche at the armed instant
  let photon_end = armed_s + 10p
  let window_start = armed_s - 100p
  alter @vtrigger[pwl] = [ 0 0 $&armed_s 0 $&photon_end 1 ]
  alter @vwindow[pulse] = [ 0 1 $&window_start 5p 5p 0 10p 200 ]
  let photon_stop = armed_s + 3n
  set armed_s = $&armed_s
  set photon_stop = $&photon_stop
  set half = $&half
  tran 10p $photon_stop 0 50p
  meas tran photon_s when v(trigger)=0.5 rise=1
  meas tran out_s when v(out)=$half rise=1 from=$armed_s
  let latency_code_ps = (out_s - photon_s) * 1e12
  echo "enable_latency_ps_code$code = $&latency_code_ps"
  let worst = $latency_worst
  let worst = worst * (worst ge latency_code_ps) + latency_code_ps * (latency_code_ps gt worst)
  set latency_worst = $&worst
  * highest sense node and thin-oxide drain over both runs
  let highest = vecmax(v(xdut.sense))
  let worst = $sense_worst
  let worst = worst * (worst ge highest) + highest * (highest gt worst)
  set sense_worst = $&worst
  let worst = $drain_worst
  let highest = vecmax(v(xdut.xquench_shifter.pull_left))
  let worst = worst * (worst ge highest) + highest * (highest gt worst)
  let highest = vecmax(v(xdut.xquench_shifter.pull_right))
  let worst = worst * (worst ge highest) + highest * (highest gt worst)
  let highest = vecmax(v(xdut.xquench_shifter.park_pull))
  let worst = worst * (worst ge highest) + highest * (highest gt worst)
  let highest = vecmax(v(xdut.xreset_shifter.pull_left))
  let worst = worst * (worst ge highest) + highest * (highest gt worst)
  let highest = vecmax(v(xdut.xreset_shifter.pull_right))
  let worst = worst * (worst ge highest) + highest * (highest gt worst)
  let highest = vecmax(v(xdut.xreset_shifter.park_pull))
  let worst = worst * (worst ge highest) + highest * (highest gt worst)
  set drain_worst = $&worst
  * the next pass at code 0, without the photon
  alter @vtrigger[pwl] = [ 0 0 1 0 ]
  alter vdt0 dc = 0
  alter vdt1 dc = 0
  alter vdt2 dc = 0
end
echo "armed_ns = $armed_worst"
echo "enable_flag_ns = $flag_worst"
echo "enable_latency_ps = $latency_worst"
echo "enable_out_before_armed_ratio = $out_worst"
echo "sense_max_v = $sense_worst"
echo "thin_oxide_drain_max_v = $drain_worst"
.endc
.end
