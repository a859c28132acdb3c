holdoff_timer: the hold-off at code 0 on one mismatch sample, awake, start held by the hold latch
.param t_set=20n t_pulse=5n t_edge=100p t_window=1u

* supplies, enable high throughout and hold-off code 0, where only the first one-unit leg conducts
vvdd vdd 0 {vdd}
ven en 0 {vdd}
xen_invert_n en_b en 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xen_invert_p en_b en vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 m=2
vdt0 dt0 0 0
vdt1 dt1 0 0
vdt2 dt2 0 0

* one set pulse
vset set 0 pwl(0 0 {t_set} 0 {t_set + t_edge} {vdd} {t_set + t_pulse} {vdd} {t_set + t_pulse + t_edge} 0)
xset_invert_n set_b set 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xset_invert_p set_b set vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 m=2

* hold latch of the control cell: start rises with set and stays high until expired rises
xhold_latch_n0 start set_b hold_latch_stack1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=4
xhold_latch_p0 start set_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=8
xhold_latch_n1 hold_latch_stack1 hold_b 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=4
xhold_latch_p1 start hold_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=8
xhold_latch_b_n0 hold_b start hold_latch_b_stack1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2
xhold_latch_b_p0 hold_b start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=4
xhold_latch_b_n1 hold_latch_b_stack1 expired_b 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2
xhold_latch_b_p1 hold_b expired_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=4

* expired drives the control's inverter of two unit gates
xexpired_invert_n expired_b expired 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=2
xexpired_invert_p expired_b expired vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=4

* array periphery: a PMOS mirror from vdd into ibias, so the pin has a real compliance
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4

xbias ibias en en_b nbias vcas vdd 0 bias
xdut start dt0 dt1 dt2 nbias en expired vdd 0 holdoff_timer

* A sample whose timing node leaks to rest above the comparator's threshold has a second operating
* point with start latched high, so the run starts from the idle state that the block rests in.
.ic v(start)=0

* levels and instants the measures read, since .control cannot see .param values
vhalf half 0 {vdd / 2}
vset_time set_time 0 {t_set}
vwindow_time window_time 0 {t_window}

.control
* first instant after since where a wave crosses zero upward; 1 s when it never does
define lead(wave) wave[0,length(wave)-2]
define lag(wave) wave[1,length(wave)-1]
define edge(wave) (lead(wave) lt 0) * (lag(wave) ge 0)
define instant(wave, times) lead(times) - lead(wave) * (lag(times) - lead(times)) / (lag(wave) - lead(wave) + 1 - edge(wave))
define upward(wave, times, since) edge(wave) * (instant(wave, times) gt since)
define crossing(wave, times, since) vecmin(upward(wave, times, since) * instant(wave, times) + 1 - upward(wave, times, since))
define smaller(a, b) (a + b - abs(a - b)) / 2

op
let half = v(half)
let set_time = v(set_time)
let window_end = set_time + v(window_time)
set half = $&half
set set_time = $&set_time
set window_end = $&window_end
tran 20p $window_end 0 100p
let started = crossing(v(start) - $half, time, $set_time)
let ended = crossing(v(expired) - $half, time, started)
* A sample whose timing node settles above the comparator's threshold never expires; it prints the
* hold-off as the window's end, past any bound.
let holdoff_code0_ns = (smaller(ended, $window_end) - started) * 1e9
echo "holdoff_code0_ns = $&holdoff_code0_ns"
let timing_last_v = v(xdut.timing)[length(time) - 1]
echo "timing_last_v = $&timing_last_v"
.endc
.end
