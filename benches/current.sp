quench_frontend: armed and sleep currents at the block's vdd, vq and ibias pins
.include $ROOT/benches/spad.sp
.param t_enable=10n t_disable=1m t_edge=100p t_settle=1u

* supplies, each counted at the block's own pin
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vvdd_pin vdd block_vdd 0
vvq_pin vq block_vq 0

* detector at rest, hold-off code 7
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 0
xspad cathode anode trigger spad
vdt0 dt0 0 {vdd}
vdt1 dt1 0 {vdd}
vdt2 dt2 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable + t_edge} {vdd} {t_disable} {vdd} {t_disable + t_edge} 0)

* array periphery: a PMOS mirror from vdd feeds ibias, so a stuck power-down gate draws current (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out periphery_drain periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
vibias_pin periphery_drain ibias 0
cout out 0 10f

xdut anode out en dt0 dt1 dt2 ibias block_vdd block_vq 0 quench_frontend

* Breakpoints every 200 ps for 60 ns from en rising and every 25 ps for 3 ns from en falling
* hold the step there, because at a free or 1 ns step the wake-up's recharge pulse is lost at
* ff_cold and the block never arms. Elsewhere the block sits still and the step runs free.
vwake_steps wake_steps 0 pulse(0 1 {t_enable} 200p 200p 200p 800p 75)
rwake_steps wake_steps 0 1k
vfall_steps fall_steps 0 pulse(0 1 {t_disable} 25p 25p 25p 100p 30)
rfall_steps fall_steps 0 1k

* levels and instants the measures read, since .control cannot see .param values
vhalf half 0 {vdd / 2}
venable_time enable_time 0 {t_enable}
vdisable_time disable_time 0 {t_disable + t_edge / 2}
vsettle_time settle_time 0 {t_settle}

.control
* The block is held armed for 1 ms, since the thin-oxide drains settle on leakage over hundreds
* of microseconds at ss_cold, and en falling from that state lifts the quench shifter's off-side
* drain for about 300 ps. The run integrates with Gear's method, because at large steps the
* trapezoidal rule leaves the pin currents alternating by microamperes from one step to the next.
option method=gear
set fine_pass = 0
repeat 2
  if $fine_pass
    * Sense-node and drain figures hold only where they no longer move with gmin. The first run
    * is at the gmin of the configuration, and this one repeats it at 1e-18.
    option gmin=1e-18
  end
  tran 1n 1.00105m 0 20u
  let half = v(half)[0]
  let enable_time = v(enable_time)[0]
  let disable_time = v(disable_time)[0]
  let settle_time = v(settle_time)[0]
  let sleep_at = disable_time + settle_time
  meas tran sense_asleep find v(xdut.sense) at=$&sleep_at
  let drain_max = 0
  foreach drain xquench_shifter.pull_left xquench_shifter.pull_right xquench_shifter.park_pull xreset_shifter.pull_left xreset_shifter.pull_right xreset_shifter.park_pull
    let drain_level = vecmax(v(xdut.$drain))
    let drain_max = (drain_max + drain_level + abs(drain_max - drain_level)) / 2
  end
  if $fine_pass
    let sense_max_shift_mv = abs(sense_asleep - $sense_judged) * 1e3
    echo "sense_max_shift_mv = $&sense_max_shift_mv"
    let drain_shift_mv = abs(drain_max - $drain_judged) * 1e3
    echo "drain_shift_mv = $&drain_shift_mv"
  else
    * the armed flag's first sample past vdd / 2 after en rises
    let waking = (time gt enable_time) * (time lt disable_time)
    let armed_samples = time + 1 - waking * (v(xdut.armed) gt half)
    let armed_s = vecmin(armed_samples)
    let wake_ns = (armed_s - enable_time) * 1e9
    echo "wake_ns = $&wake_ns"
    * pin currents 1 us after arming and 1 us after en falls
    * When the armed flag never rises, the armed instant lies past the run and its measures fail.
    let armed_at = armed_s + settle_time
    meas tran armed_vdd find i(vvdd_pin) at=$&armed_at
    meas tran armed_vq find i(vvq_pin) at=$&armed_at
    meas tran armed_ibias find i(vibias_pin) at=$&armed_at
    meas tran sleep_vdd find i(vvdd_pin) at=$&sleep_at
    meas tran sleep_vq find i(vvq_pin) at=$&sleep_at
    meas tran sleep_ibias find i(vibias_pin) at=$&sleep_at
    let armed_vdd_ua = armed_vdd * 1e6
    let armed_vq_ua = armed_vq * 1e6
    let armed_ibias_ua = armed_ibias * 1e6
    let armed_ua = armed_vdd_ua + armed_vq_ua + armed_ibias_ua
    let sleep_vdd_na = sleep_vdd * 1e9
    let sleep_vq_na = sleep_vq * 1e9
    let sleep_ibias_na = sleep_ibias * 1e9
    let sleep_na = sleep_vdd_na + sleep_vq_na + sleep_ibias_na
    echo "armed_ua = $&armed_ua"
    echo "armed_vdd_ua = $&armed_vdd_ua"
    echo "armed_vq_ua = $&armed_vq_ua"
    echo "armed_ibias_ua = $&armed_ibias_ua"
    echo "sleep_na = $&sleep_na"
    echo "sleep_vdd_na = $&sleep_vdd_na"
    echo "sleep_vq_na = $&sleep_vq_na"
    echo "sleep_ibias_na = $&sleep_ibias_na"
    * highest sense node and thin-oxide drain over the run
    let sense_max_v = vecmax(v(xdut.sense))
    let sense_asleep_v = sense_asleep
    let thin_oxide_drain_max_v = drain_max
    echo "sense_max_v = $&sense_max_v"
    echo "sense_asleep_v = $&sense_asleep_v"
    echo "thin_oxide_drain_max_v = $&thin_oxide_drain_max_v"
    set sense_judged = $&sense_asleep
    set drain_judged = $&drain_max
  end
  set fine_pass = 1
end
.endc
.end
