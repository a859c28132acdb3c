quench_frontend: latency and sense lag from the armed idle state
.include $ROOT/benches/spad.sp
.param t_photon=100p t_stop=3n

* supplies, detector and hold-off code 7, awake since the operating point
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1)
xspad cathode anode trigger spad
vdt0 dt0 0 {vdd}
vdt1 dt1 0 {vdd}
vdt2 dt2 0 {vdd}
ven en 0 {vdd}

* array periphery: a PMOS mirror from vdd feeds ibias, so the pin has a real compliance (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
cout out 0 10f

xdut anode out en dt0 dt1 dt2 ibias vdd vq 0 quench_frontend

* A second discriminator, armed and with its sense node swept, gives the threshold at which the
* sense lag is read. It shares only the ideal supply with the block.
vprobe_sense probe_sense 0 0
xprobe probe_sense vdd probe_detect_b probe_out vdd 0 discriminator

* The operating point with en high is the armed idle state. The guard keeps the hold-off latch
* released and the armed latch set in case a netlist change makes either state ambiguous.
* The latches take their armed idle values at the operating point. Without a value the recharge
* latch settled at half of vdd at ss_cold, and the first avalanche waited 6 ns for it to resolve.
.nodeset v(xdut.start)=0 v(xdut.armed)={vdd} v(xdut.xcontrol.recharge)=0

vhalf half 0 {vdd / 2}

.control
* 10 mV steps, because each point of the sweep solves the whole block as well
dc vprobe_sense 0 1.2 10m
let half = v(half)[0]
meas dc threshold when v(probe_detect_b)=$&half fall=1
echo "threshold_v = $&threshold"
* a new plot hides the vectors above, so the transient reads these as variables
set half = $&half
set threshold = $&threshold

* the detector model needs a step cap of trise / 4
tran 5p 3n 0 5p
meas tran latency_s trig v(trigger) val=0.5 rise=1 targ v(out) val=$half rise=1
let latency_ps = latency_s * 1e12
echo "latency_ps = $&latency_ps"
meas tran anode_at_threshold when v(anode)=$threshold rise=1 from=0
meas tran sense_at_threshold when v(xdut.sense)=$threshold rise=1 from=0
let sense_lag_ps = (sense_at_threshold - anode_at_threshold) * 1e12
echo "sense_lag_ps = $&sense_lag_ps"
meas tran sense_highest max v(xdut.sense)
echo "sense_max_v = $&sense_highest"
meas tran quench_gate_low min v(xdut.quench_gate)
let quenched = quench_gate_low lt v(vq)[0] / 2
echo "latency_quenched = $&quenched"
.endc
.end
