quench_frontend asleep at {{ corner }}, 1 us after en falls from the armed idle state
.lib {{ library }} {{ process }}
.temp {{ temperature }}
.options {{ options }}
.param vdd={{ vdd }} vq={{ vq }}
{% for path in netlists %}
.include {{ path }}
{% endfor %}

* supplies, each counted at the block's own pin
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vvdd_pin vdd block_vdd 0
vvq_pin vq block_vq 0

* detector capacitance on the anode, hold-off code 7, en falling from vdd
canode anode 0 0.2p
vdt0 dt0 0 {vdd}
vdt1 dt1 0 {vdd}
vdt2 dt2 0 {vdd}
ven en 0 pwl(0 {vdd} {{ fall_s }} {vdd} {{ fall_s + edge_s }} 0)

* array periphery: a PMOS mirror from vdd fed by the 1 uA reference
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out periphery_drain periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
vibias_pin periphery_drain ibias 0
cout out 0 10f

xdut anode out en dt0 dt1 dt2 ibias block_vdd block_vq 0 quench_frontend
* breakpoints every 25 ps for 3 ns from en falling, as in benches/current.sp
vfall_steps fall_steps 0 pulse(0 1 {{ fall_s }} 25p 25p 25p 100p 30)
rfall_steps fall_steps 0 1k
.nodeset v(xdut.start)=0 v(xdut.armed)={vdd}

.control
* Gear's method, because at a 1 ns step the trapezoidal rule leaves the pin currents alternating
* by microamperes from one step to the next.
option method=gear
tran 1n {{ stop_s }} 0 1n
let armed_before = v(xdut.armed)[0] gt ({{ vdd }} / 2)
echo "armed_before = $&armed_before"
meas tran armed_after find v(xdut.armed) at={{ measure_s }}
meas tran anode_after find v(anode) at={{ measure_s }}
let parked = (armed_after lt ({{ vdd }} / 2)) * (anode_after gt ({{ vq }} - 0.1))
echo "parked = $&parked"
meas tran ibias_asleep find i(vibias_pin) at={{ measure_s }}
meas tran vdd_asleep find i(vvdd_pin) at={{ measure_s }}
meas tran vq_asleep find i(vvq_pin) at={{ measure_s }}
let sleep_ibias_na = ibias_asleep * 1e9
let sleep_vdd_na = vdd_asleep * 1e9
let sleep_vq_na = vq_asleep * 1e9
let sleep_na = sleep_ibias_na + sleep_vdd_na + sleep_vq_na
echo "sleep_ibias_na = $&sleep_ibias_na"
echo "sleep_vdd_na = $&sleep_vdd_na"
echo "sleep_vq_na = $&sleep_vq_na"
echo "sleep_na = $&sleep_na"
.endc
.end
