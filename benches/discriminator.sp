discriminator: threshold, delay from a real sense node, and gating by the armed flag
.include $ROOT/benches/spad.sp
.param t_photon=0.5n

.subckt unit_inverter input output vdd vss
xn output input vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xp output input vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=2
.ends unit_inverter

* the control's detect inverter, whose PMOS has one finger
.subckt detect_inverter input output vdd vss
xn output input vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xp output input vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=1
.ends detect_inverter

* supplies and detector
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
ven en 0 {vdd}
vcathode cathode 0 {20 + vex}
vtrigger trigger 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1)
xspad cathode anode trigger spad

* array periphery, a PMOS mirror from vdd into ibias
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4

* bias and anode stage, quench and reset held off
xsleep en en_b vdd 0 unit_inverter
xbias ibias en en_b nbias vcas vdd 0 bias
vquench quench_gate 0 {vq}
vreset reset_gate 0 0
xanode anode sense quench_gate reset_gate vdd armed vcas vdd vq 0 anode_stage

* discriminator on the real sense node, armed
varmed armed 0 {vdd}
xdut sense armed detect_b out vdd 0 discriminator
xdetect detect_b detect vdd 0 detect_inverter
cout out 0 10f

* copies on a swept sense node, armed and not armed
vswept swept 0 0
xswept swept armed swept_detect_b swept_out vdd 0 discriminator
xswept_detect swept_detect_b swept_detect vdd 0 detect_inverter
cswept_out swept_out 0 10f
xunarmed swept 0 unarmed_detect_b unarmed_out vdd 0 discriminator
xunarmed_detect unarmed_detect_b unarmed_detect vdd 0 detect_inverter
cunarmed_out unarmed_out 0 10f

vhalf half 0 {vdd / 2}

.control
dc vswept 0 1.8 1m
let half = v(half)[0]
meas dc discriminator_threshold_v when v(swept_detect_b)=$&half fall=1
set threshold = $&discriminator_threshold_v
let out_unarmed_ratio = vecmax(v(unarmed_out)) / (2 * half)
echo "out_unarmed_ratio = $&out_unarmed_ratio"
* the detector model needs a step cap of trise / 2
tran 1p 2n 0 10p
let half = v(half)[0]
meas tran discriminator_delay_s trig v(sense) val=$threshold rise=1 targ v(out) val=$&half rise=1
let discriminator_delay_ps = discriminator_delay_s * 1e12
echo "discriminator_delay_ps = $&discriminator_delay_ps"
.endc
.end
