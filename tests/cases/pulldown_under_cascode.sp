thin pull-down under a native cascode whose gate is at vdd, latch node at vq
{model_section}
.temp {temperature}
vlatch latch 0 3.3
vsupply supply 0 {vdd}
xcascode latch supply drain 0 sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 m=5
xpulldown drain 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 m=2
.control
op
let drain_v = v(drain)
print drain_v
.endc
.end
