quench_frontend: latency when vdd steps 100 mV up or down 2 ns before the avalanche
.include $ROOT/benches/spad.sp
.param t_step=1n t_photon=3n t_stop=6n t_edge=100p

* en and the hold-off code follow vdd, as logic on the same rail would drive them
vvdd vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step + t_edge} {vdd})
vvq vq 0 {vq}
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1)
xspad cathode anode trigger spad

* array periphery: a PMOS mirror from vdd feeds ibias, so the pin has a real compliance (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
cout out 0 10f

xdut anode out vdd vdd vdd vdd ibias vdd vq 0 quench_frontend

* The latches take their armed idle values at the operating point. Without a value the recharge
* latch settled at half of vdd at ss_cold, and the first avalanche waited 6 ns for it to resolve.
.nodeset v(xdut.start)=0 v(xdut.armed)={vdd} v(xdut.xcontrol.recharge)=0

vlevels levels 0 {vdd}

.control
op
let nominal = v(levels)
let up = nominal + 0.1
let down = nominal - 0.1
set nominal = $&nominal
set up = $&up
set down = $&down
set sense_worst = 0
set drain_worst = 0
* At a step of 50 ps the output edge moved by up to 6 ps, which breakpoints from a PULSE source
* did not prevent, so every run takes the latency bench's step of 5 ps.
* no step
alter @vvdd[pwl] = [ 0 $nominal 1n $nominal 1.1n $nominal ]
tran 5p 6n 0 5p
let half = $nominal / 2
meas tran latency_s trig v(trigger) val=0.5 rise=1 targ v(out) val=$&half rise=1
let latency_nominal_ps = latency_s * 1e12
echo "latency_nominal_ps = $&latency_nominal_ps"
set latency_nominal = $&latency_nominal_ps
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
* vdd up 100 mV
alter @vvdd[pwl] = [ 0 $nominal 1n $nominal 1.1n $up ]
tran 5p 6n 0 5p
let half = $up / 2
meas tran latency_s trig v(trigger) val=0.5 rise=1 targ v(out) val=$&half rise=1
let latency_up_ps = latency_s * 1e12
echo "latency_up_ps = $&latency_up_ps"
set latency_up = $&latency_up_ps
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
* vdd down 100 mV
alter @vvdd[pwl] = [ 0 $nominal 1n $nominal 1.1n $down ]
tran 5p 6n 0 5p
let half = $down / 2
meas tran latency_s trig v(trigger) val=0.5 rise=1 targ v(out) val=$&half rise=1
let latency_down_ps = latency_s * 1e12
echo "latency_down_ps = $&latency_down_ps"
set latency_down = $&latency_down_ps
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
let up_shift = abs($latency_up - $latency_nominal)
let down_shift = abs($latency_down - $latency_nominal)
let latency_shift_ps = up_shift * (up_shift ge down_shift) + down_shift * (down_shift gt up_shift)
echo "latency_shift_ps = $&latency_shift_ps"
echo "sense_max_v = $sense_worst"
echo "thin_oxide_drain_max_v = $drain_worst"
.endc
.end
