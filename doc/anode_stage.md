# Anode stage

`anode_stage` is the cell of `quench_frontend` that touches the SPAD anode. It holds the quench switch, the reset switch, the keeper, the native cascode and the sense pull-up, each thick-oxide device inside its own guard ring. Its devices are the cell `anode_stage` of the block's design point `design/quench_frontend.yaml`, which `make size` writes (`doc/sizing.md`) and which holds the stage at the sizes below. `make cells` renders the cell through `templates/anode_stage.spice.j2` into `cells/anode_stage.spice`. The layout is drawn by `kotsa/layout` into `build/gds/anode_stage.gds`.

## Ports

| port | domain | function |
|---|---|---|
| anode | vq | SPAD anode |
| sense | vdd | cascode source, the discriminator input of the block |
| quench_gate | vq | quench switch gate, low to pull the anode to vq |
| reset_gate | vq | reset switch gate, high to pull the anode to vss |
| keeper_gate | vdd | keeper gate, tied to `en` in the block |
| pullup_gate | vdd | sense pull-up gate, high from the control in the armed idle state only, so that the pull-up draws no current while armed |
| vcas | vdd | cascode gate bias, made by the bias cell in the block |
| vdd | supply | 1.2 V rail, the sense pull-up's source and n-well |
| vq | supply | 3.3 V quench rail, also the quench switch's n-well |
| vss | supply | ground and substrate |

## Devices

| device | model | fingers x W / L (um) | drain | gate | source | body |
|---|---|---|---|---|---|---|
| quench | pfet_g5v0d10v5 | 4 x 1.5 / 0.5 | anode | quench_gate | vq | vq |
| reset | nfet_g5v0d10v5 | 2 x 1.5 / 0.5 | anode | reset_gate | vss | vss |
| keeper | nfet_g5v0d10v5 | 1 x 1.5 / 4 | anode | keeper_gate | vss | vss |
| cascode | nfet_03v3_nvt | 5 x 0.42 / 0.5 | anode | vcas | sense | vss |
| pullup | pfet_g5v0d10v5 | 1 x 1.5 / 4 | sense | pullup_gate | vdd | vdd |

Each family uses one finger width, 1.5 um for the thick-oxide devices and 0.42 um for the native device, and sizes change by finger count. The 1.5 um width sits inside one model bin of both thick-oxide families, clear of the bin edges at 1 and 3 um.

## Hand sizing

The anode carries the detector's 0.2 pF. Every size below starts from that capacitance and from the plan's dead-time budget.

**Reset switch.** The plan's budget gives the recharge 1.5 ns, from vq down to 10 % of Vex. Discharging about 0.22 pF by 3.1 V in that time needs 0.45 mA on average. Two fingers of 1.5/0.5 um carry 1.03 mA at VGS = VDS = 3.3 V and show 758 Ohm at VDS = 0.1 V at tt (the operating points in `tests/test_anode_figures.py`). With the knee at 0.78 V, the saturated part takes 0.53 ns and the resistive part 0.22 ns, so the hand estimate is 0.75 ns at tt. That leaves a factor of two against the row at tt, and the slow corners and the wiring use part of it.

**Quench switch.** The avalanche stops by itself once the anode reaches Vex less Ilatch Rd (1.8 V at Vex 2 V), so the quench switch lifts the anode the remaining 1.5 V to vq and then holds it there for the hold-off. At the plan's 130 uA/um of thick PMOS current at full drive, four fingers of 1.5 um give about 0.8 mA, which moves 0.22 pF by 1.5 V in 0.4 ns, well inside the budget of 3 ns for level shift and quench.

**Keeper.** The keeper only has to hold the anode against junction leakage while armed. A single finger with a 4 um channel keeps the current that it draws from vq through the quench switch during a hold-off small.

**Cascode.** Five fingers of 0.42/0.5 um are the smallest count the finger rule allows at the least size, and they keep the capacitance the cascode adds to the anode low. The cascode's share of the sense lag is judged in the block, on the own row sense_lag.

**Cascode bias.** The bench drives vcas at 0.8 V until the bias cell exists. That value leaves the discriminator threshold, about 0.5 V, well inside the range the sense node follows.

**Sense pull-up.** With the anode at vq the native cascode carries only subthreshold current into the sense node, and with nothing else on it the node settles where leakage and the simulator's gmin balance that current. In a sign-off run of the extracted stage before the pull-up was added, the parked level sat between 1.32 and 1.67 V at gmin 1e-15 and rose by up to 0.15 V (ff_cold) at 1e-18. The pull-up is a long-channel thick PMOS from vdd with its gate at vss, so it is always on. While the anode is parked it holds the sense node at vdd, and when the cascode pushes more current than that it conducts the other way, into vdd. A switched clamp was tried first, in `signoff sim` runs on schematic variants that the repository does not keep. Gated by the quench gate, its channel charge lifted the sense node to as much as 2.21 V (ff_hot) when the quench was released, and gated from a vdd-level signal it still reached 1.85 V (ff_cold). An always-on device has no edge to inject. Its cost is a current from vdd through the cascode and the keeper while the stage is armed, which the 4 um channel keeps under 1.4 uA, and the anode rests that current times the keeper's resistance above vss. In sleep the bias cell must take vcas to vss. The cascode is then off, and the pull-up carries only junction leakage, so no path from the sense node or the anode to vss conducts.

## Bench

`benches/anode.sp` runs the stage with the detector model on the anode, the switch gates driven between 0 and vq from bench sources, and vcas at 0.8 V. The anode starts parked at vq. The quench switch is released at 5 ns and the reset switch is turned on at 6 ns. The recharge is free for 6.5 ns, four times the row's limit, so that a weak reset switch still gives a figure. An avalanche is then triggered at 12.5 ns while the reset switch still conducts, and the reset switch turns off at 14.5 ns. Three more copies of the stage run beside it. One is armed with its anode driven by a small signal and gives the added capacitance. One is armed with its anode open and gives the pull-up's current and the anode's rest level. One sleeps, with the anode parked, the keeper off and vcas at vss.

The configuration sets gmin to 1e-15 for every bench. After its other figures the bench repeats the transient at 1e-18 and prints how far the highest sense-node voltage moved.

| figure | definition | own row |
|---|---|---|
| sense_max_v | highest sense-node voltage over the whole transient, the parked state included | anode_sense_max, at most 1.8 V |
| sense_max_shift_mv | change of sense_max_v when gmin drops from 1e-15 to 1e-18 | anode_sense_convergence, at most 10 mV |
| recharge_ns | reset gate crossing vq/2 rising to the anode crossing 10 % of Vex falling | anode_recharge, at most 1.5 ns, at Vex 2 V and 3 V |
| added_capacitance_ff | capacitance at the anode of the armed stage at 10 MHz, sense node open | anode_added_capacitance, at most 30 fF |
| reset_hold_v | anode voltage 1 ns after an avalanche that starts while the reset switch conducts | none |
| parked_current_ua | current from vq with the anode parked and the keeper on, the hold-off state | none |
| pullup_parked_na | current the pull-up returns into vdd in the hold-off state, drawn from vq through the cascode | none |
| pullup_armed_ua | current the pull-up draws from vdd while armed, its gate at vdd | none |
| armed_anode_mv | the armed anode's rest level above vss | none |
| pullup_sleep_na | current the pull-up returns into vdd in sleep | none |
| sleep_vq_na | current from vq in sleep, mostly junction leakage of the anode to vss | none |

`tests/test_anode_figures.py` compares recharge_ns at tt and Vex 2 V with the hand estimate above, and added_capacitance_ff with a second simulation that drives the armed anode with a triangle and reads the step in current at the slope reversal. Both must agree within a factor of 1.25.

## Results

The figures below come from `signoff run signoff/quench_frontend.toml`, as `.ci/run` calls it, on the netlist extracted from the layout. The cell measures 32.63 by 4.29 um, 139.8 um2, and its wiring adds 21.2 fF over all nets.

| row | limit | worst | where | range over corners |
|---|---|---|---|---|
| anode_sense_max | at most 1.8 V | 1.322 V | ff_hot | 1.082 to 1.322 V |
| anode_sense_convergence | at most 10 mV | 0.005 mV | tt | 0 to 0.005 mV |
| anode_recharge | at most 1.5 ns | 1.050 ns | ss_hot, Vex 2 V | 0.657 to 1.050 ns |
| anode_added_capacitance | at most 30 fF | 28.3 fF | ss_hot | 26.9 to 28.3 fF |

The same run gives the figures without a row below.

| figure | least | greatest |
|---|---|---|
| reset_hold_v at Vex 2 V | 0.54 V, ff_cold | 0.78 V, ss_hot |
| reset_hold_v at Vex 3 V | 0.95 V, ff_cold | 1.38 V, ss_hot |
| parked_current_ua | 0.91 uA, ss_cold | 5.4 uA, ff_cold |
| pullup_parked_na | 0.23 nA, ss_cold | 246 nA, sf_hot |
| pullup_armed_ua | 0.016 uA, ss_cold | 1.36 uA, ff_hot |
| armed_anode_mv | 1.8 mV, ss_cold | 76 mV, ff_hot |
| pullup_sleep_na | below 0.001 nA at every corner | |
| sleep_vq_na | 0.00005 nA, fs_cold | 1.1 nA, sf_hot |

On the schematic (`signoff sim signoff/quench_frontend.toml anode --schematic`) the added capacitance is 16.0 to 16.6 fF, so the layout's wiring adds about 11 fF to the anode. That leaves 6 % of margin on the row. The layout runs the met2 anode bus over the top walls of the guard rings, with the gate wires passing under it, and the sense bus, which the anode sees through the cascode, runs over the bottom walls from the cascode to the pull-up. How the wiring splits between those was not extracted separately.

## Known limits

The sense node's highest value is its parked level. That sits at vdd where the pull-up sources current, and up to 0.10 V above vdd at sf_hot, where the cascode pushes 246 nA back through the pull-up.

The pull-up's armed current, up to 1.36 uA at ff_hot, counts in the armed current of the block, and it lifts the armed anode by up to 76 mV, which takes as much from the excess bias. With vcas held at 0.8 V in sleep instead of vss, the pull-up would carry the cascode's current in sleep too, 0.7 nA at tt.

An avalanche that starts while the reset switch conducts holds the anode at reset_hold_v until the reset pulse ends. That level sits near or above a 0.5 V discriminator threshold, so the block's control must start a new quench when the one-shot ends with the discriminator asserted, as the plan's control rules require.
