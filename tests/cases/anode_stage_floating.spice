* Anode stage with the sense pull-up removed, so that nothing but leakage sets the parked sense
* node. The junction areas are those of the drawn layout, because the schematic's default areas
* give the sense node more leakage than the extracted stage has.
.subckt anode_stage anode sense quench_gate reset_gate keeper_gate pullup_gate vcas vdd vq vss
Xquench anode quench_gate vq vq sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 m=4 ad=0.39 as=0.585 pd=2.02 ps=3.03
Xreset anode reset_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 m=2 ad=0.39 as=0.78 pd=2.02 ps=4.04
Xkeeper anode keeper_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=4 nf=1 m=1 ad=0.63 as=0.63 pd=3.84 ps=3.84
Xcascode anode vcas sense vss sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 nf=1 m=5 ad=0.1092 as=0.1092 pd=0.94 ps=0.94
.ends anode_stage
