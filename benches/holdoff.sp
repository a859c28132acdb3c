holdoff_timer: hold-off at every code, held expired in sleep, and the timing node's precharge
.param t_sleep=5n t_sleep_start=20n t_enable=40n t_first=100n
.param t_lead=5n t_set=5n t_idle=20n t_span=130n t_edge=100p
* Each code gets t_idle plus t_span over its leg weight (code + 1), about twice the slowest
* predicted hold-off, so a measure never reaches into the next code's window.
.param slot7={t_first}
.param slot6={slot7 + t_idle + t_span / 8}
.param slot5={slot6 + t_idle + t_span / 7}
.param slot4={slot5 + t_idle + t_span / 6}
.param slot3={slot4 + t_idle + t_span / 5}
.param slot2={slot3 + t_idle + t_span / 4}
.param slot1={slot2 + t_idle + t_span / 3}
.param slot0={slot1 + t_idle + t_span / 2}

* supplies and enable, asleep until t_enable
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable + t_edge} {vdd})
xen_invert_n en_b en 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xen_invert_p en_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 m=2

* codes 7 down to 0, one per window
vdt0 dt0 0 pwl(0 {vdd}
+ {slot6} {vdd} {slot6 + t_edge} 0 {slot5} 0 {slot5 + t_edge} {vdd}
+ {slot4} {vdd} {slot4 + t_edge} 0 {slot3} 0 {slot3 + t_edge} {vdd}
+ {slot2} {vdd} {slot2 + t_edge} 0 {slot1} 0 {slot1 + t_edge} {vdd}
+ {slot0} {vdd} {slot0 + t_edge} 0)
vdt1 dt1 0 pwl(0 {vdd}
+ {slot5} {vdd} {slot5 + t_edge} 0 {slot3} 0 {slot3 + t_edge} {vdd}
+ {slot1} {vdd} {slot1 + t_edge} 0)
vdt2 dt2 0 pwl(0 {vdd} {slot3} {vdd} {slot3 + t_edge} 0)

* set pulses, one in sleep and one per code
* The set pulse lasts 5 ns, because start rises on the NAND2's 1 um PMOS into the timer's switches
* and has to latch before set ends. Where a hold-off is shorter, start simply falls when set ends.
vset set 0 pwl(0 0
+ {t_sleep} 0 {t_sleep + t_edge} {vdd} {t_sleep + t_sleep_start} {vdd} {t_sleep + t_sleep_start + t_edge} 0
+ {slot7 + t_lead} 0 {slot7 + t_lead + t_edge} {vdd} {slot7 + t_lead + t_set} {vdd} {slot7 + t_lead + t_set + t_edge} 0
+ {slot6 + t_lead} 0 {slot6 + t_lead + t_edge} {vdd} {slot6 + t_lead + t_set} {vdd} {slot6 + t_lead + t_set + t_edge} 0
+ {slot5 + t_lead} 0 {slot5 + t_lead + t_edge} {vdd} {slot5 + t_lead + t_set} {vdd} {slot5 + t_lead + t_set + t_edge} 0
+ {slot4 + t_lead} 0 {slot4 + t_lead + t_edge} {vdd} {slot4 + t_lead + t_set} {vdd} {slot4 + t_lead + t_set + t_edge} 0
+ {slot3 + t_lead} 0 {slot3 + t_lead + t_edge} {vdd} {slot3 + t_lead + t_set} {vdd} {slot3 + t_lead + t_set + t_edge} 0
+ {slot2 + t_lead} 0 {slot2 + t_lead + t_edge} {vdd} {slot2 + t_lead + t_set} {vdd} {slot2 + t_lead + t_set + t_edge} 0
+ {slot1 + t_lead} 0 {slot1 + t_lead + t_edge} {vdd} {slot1 + t_lead + t_set} {vdd} {slot1 + t_lead + t_set + t_edge} 0
+ {slot0 + t_lead} 0 {slot0 + t_lead + t_edge} {vdd} {slot0 + t_lead + t_set} {vdd} {slot0 + t_lead + t_set + t_edge} 0)
xset_invert_n set_b set 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xset_invert_p set_b set vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 m=2

* hold latch of the control cell: start rises with set and falls once expired rises
* start comes from a NAND2 of drive 4 and loads the NAND2 of drive 2 that makes hold_b, as in the control cell
xhold_latch_n0 start set_b hold_latch_stack1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=4
xhold_latch_p0 start set_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=8
xhold_latch_n1 hold_latch_stack1 hold_b 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=4
xhold_latch_p1 start hold_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=8
xhold_latch_b_n0 hold_b start hold_latch_b_stack1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2
xhold_latch_b_p0 hold_b start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=4
xhold_latch_b_n1 hold_latch_b_stack1 expired_b 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2
xhold_latch_b_p1 hold_b expired_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=4

* expired drives an inverter of two unit gates, whose output drives two NAND2 inputs of two unit
* gates each, as in the block
xexpired_invert_n expired_b expired 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2
xexpired_invert_p expired_b expired vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=4
xrecharge_load_n0 recharge_load expired_b recharge_load_stack1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2
xrecharge_load_p0 recharge_load expired_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=4
xrecharge_load_n1 recharge_load_stack1 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2
xrecharge_load_p1 recharge_load vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=4

* array periphery: a PMOS mirror from vdd into ibias, so the pin has a real compliance
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4

xbias ibias en en_b nbias vcas vdd 0 bias
xdut start dt0 dt1 dt2 nbias en expired vdd 0 holdoff_timer

* levels and instants the measures read, since .control cannot see .param values
vhalf half 0 {vdd / 2}
vhigh high 0 {0.9 * vdd}
vprecharged precharged 0 {0.98 * vdd}
vsleep_end sleep_end 0 {t_enable}
vslot7 slot7 0 {slot7}
vslot6 slot6 0 {slot6}
vslot5 slot5 0 {slot5}
vslot4 slot4 0 {slot4}
vslot3 slot3 0 {slot3}
vslot2 slot2 0 {slot2}
vslot1 slot1 0 {slot1}
vslot0 slot0 0 {slot0}

.control
* the code-0 window ends at 613 ns
tran 20p 620n 0 50p
let half = v(half)[0]
let high = v(high)[0]
let precharged = v(precharged)[0]
let sleep_end = v(sleep_end)[0]

* held expired in sleep, while start is pulsed
meas tran sleep_expired_least min v(expired) from=1n to=$&sleep_end
meas tran sleep_start_most max v(start) from=1n to=$&sleep_end
let sleep_expired = (sleep_expired_least gt high) * (sleep_start_most gt half)
echo "sleep_expired = $&sleep_expired"

* hold-off at each code, start rising to expired rising
let slot = v(slot7)[0]
meas tran holdoff_code7_s trig v(start) val=$&half rise=1 td=$&slot targ v(expired) val=$&half rise=1 td=$&slot
let slot = v(slot6)[0]
meas tran holdoff_code6_s trig v(start) val=$&half rise=1 td=$&slot targ v(expired) val=$&half rise=1 td=$&slot
let slot = v(slot5)[0]
meas tran holdoff_code5_s trig v(start) val=$&half rise=1 td=$&slot targ v(expired) val=$&half rise=1 td=$&slot
let slot = v(slot4)[0]
meas tran holdoff_code4_s trig v(start) val=$&half rise=1 td=$&slot targ v(expired) val=$&half rise=1 td=$&slot
let slot = v(slot3)[0]
meas tran holdoff_code3_s trig v(start) val=$&half rise=1 td=$&slot targ v(expired) val=$&half rise=1 td=$&slot
let slot = v(slot2)[0]
meas tran holdoff_code2_s trig v(start) val=$&half rise=1 td=$&slot targ v(expired) val=$&half rise=1 td=$&slot
let slot = v(slot1)[0]
meas tran holdoff_code1_s trig v(start) val=$&half rise=1 td=$&slot targ v(expired) val=$&half rise=1 td=$&slot
let slot = v(slot0)[0]
meas tran holdoff_code0_s trig v(start) val=$&half rise=1 td=$&slot targ v(expired) val=$&half rise=1 td=$&slot
let holdoff_code7_ns = holdoff_code7_s * 1e9
let holdoff_code6_ns = holdoff_code6_s * 1e9
let holdoff_code5_ns = holdoff_code5_s * 1e9
let holdoff_code4_ns = holdoff_code4_s * 1e9
let holdoff_code3_ns = holdoff_code3_s * 1e9
let holdoff_code2_ns = holdoff_code2_s * 1e9
let holdoff_code1_ns = holdoff_code1_s * 1e9
let holdoff_code0_ns = holdoff_code0_s * 1e9
echo "holdoff_code7_ns = $&holdoff_code7_ns"
echo "holdoff_code6_ns = $&holdoff_code6_ns"
echo "holdoff_code5_ns = $&holdoff_code5_ns"
echo "holdoff_code4_ns = $&holdoff_code4_ns"
echo "holdoff_code3_ns = $&holdoff_code3_ns"
echo "holdoff_code2_ns = $&holdoff_code2_ns"
echo "holdoff_code1_ns = $&holdoff_code1_ns"
echo "holdoff_code0_ns = $&holdoff_code0_ns"

* least step from one code to the next longer one
let step = holdoff_code6_s / holdoff_code7_s - 1
let next = holdoff_code5_s / holdoff_code6_s - 1
let step = (step + next - abs(step - next)) / 2
let next = holdoff_code4_s / holdoff_code5_s - 1
let step = (step + next - abs(step - next)) / 2
let next = holdoff_code3_s / holdoff_code4_s - 1
let step = (step + next - abs(step - next)) / 2
let next = holdoff_code2_s / holdoff_code3_s - 1
let step = (step + next - abs(step - next)) / 2
let next = holdoff_code1_s / holdoff_code2_s - 1
let step = (step + next - abs(step - next)) / 2
let next = holdoff_code0_s / holdoff_code1_s - 1
let step = (step + next - abs(step - next)) / 2
let step_pct = step * 100
echo "step_pct = $&step_pct"

* precharge after the code-0 hold-off
let slot = v(slot0)[0]
meas tran start_fall_s when v(start)=$&half fall=1 from=$&slot
meas tran precharged_s when v(xdut.timing)=$&precharged rise=1 from=$&start_fall_s
let precharge_ns = (precharged_s - start_fall_s) * 1e9
echo "precharge_ns = $&precharge_ns"
.endc
.end
