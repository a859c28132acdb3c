# Anode stage

`anode_stage` is the cell of `quench_frontend` that touches the SPAD anode. It holds the quench switch, the reset switch, the keeper and the native cascode, each thick-oxide switch inside its own guard ring. The design point is `design/anode_stage.yaml`, and `make cells` renders it through `templates/anode_stage.spice.j2` into `cells/anode_stage.spice`. The layout is drawn by `kotsa/layout` into `build/gds/anode_stage.gds`.

## Ports

| port | domain | function |
|---|---|---|
| anode | vq | SPAD anode |
| sense | vdd | cascode source, the discriminator input of the block |
| quench_gate | vq | quench switch gate, low to pull the anode to vq |
| reset_gate | vq | reset switch gate, high to pull the anode to vss |
| keeper_gate | vdd | keeper gate, tied to `en` in the block |
| vcas | vdd | cascode gate bias, made by the bias cell in the block |
| vq | supply | 3.3 V quench rail, also the quench switch's n-well |
| vss | supply | ground and substrate |

The plan's port list for this cell also names vdd. No device of the stage connects to vdd, so the cell has no vdd port, and the level above ties nothing to it here.

## Devices

| device | model | fingers x W / L (um) | drain | gate | source | body |
|---|---|---|---|---|---|---|
| quench | pfet_g5v0d10v5 | 4 x 1.5 / 0.5 | anode | quench_gate | vq | vq |
| reset | nfet_g5v0d10v5 | 2 x 1.5 / 0.5 | anode | reset_gate | vss | vss |
| keeper | nfet_g5v0d10v5 | 1 x 1.5 / 4 | anode | keeper_gate | vss | vss |
| cascode | nfet_03v3_nvt | 5 x 0.42 / 0.5 | anode | vcas | sense | vss |

Each family uses one finger width, 1.5 um for the thick-oxide devices and 0.42 um for the native device, and sizes change by finger count. The 1.5 um width sits inside one model bin of both thick-oxide families, clear of the bin edges at 1 and 3 um.

## Hand sizing

The anode carries the detector's 0.2 pF. Every size below starts from that capacitance and from the plan's dead-time budget.

**Reset switch.** The plan's budget gives the recharge 1.5 ns, from vq down to 10 % of Vex. Discharging about 0.22 pF by 3.1 V in that time needs 0.45 mA on average. Two fingers of 1.5/0.5 um carry 1.03 mA at VGS = VDS = 3.3 V and show 758 Ohm at VDS = 0.1 V at tt (the operating points in `tests/test_anode_figures.py`). With the knee at 0.78 V, the saturated part takes 0.53 ns and the resistive part 0.22 ns, so the hand estimate is 0.75 ns at tt. That leaves a factor of two against the row at tt, and the slow corners and the wiring use part of it.

**Quench switch.** The avalanche stops by itself once the anode reaches Vex less Ilatch Rd (1.8 V at Vex 2 V), so the quench switch lifts the anode the remaining 1.5 V to vq and then holds it there for the hold-off. At the plan's 130 uA/um of thick PMOS current at full drive, four fingers of 1.5 um give about 0.8 mA, which moves 0.22 pF by 1.5 V in 0.4 ns, well inside the budget of 3 ns for level shift and quench.

**Keeper.** The keeper only has to hold the anode against junction leakage while armed. A single finger with a 4 um channel keeps the current that it draws from vq through the quench switch during a hold-off small.

**Cascode.** Five fingers of 0.42/0.5 um are the smallest count the finger rule allows at the least size, and they keep the capacitance the cascode adds to the anode low. The cascode's share of the sense lag is judged in the block, on the own row sense_lag.

**Cascode bias.** With the anode at vq the native cascode carries only subthreshold current, so the sense node rises well above vcas. The bench drives vcas at 0.8 V until the bias cell exists. That value keeps the sense node under the 1.8 V rule at every corner and leaves the discriminator threshold, about 0.5 V, well inside the range the sense node follows.

## Bench

`benches/anode.sp` runs the stage with the detector model on the anode, the switch gates driven between 0 and vq from bench sources, and vcas at 0.8 V. The anode starts parked at vq. The quench switch is released at 5 ns, the reset switch is turned on at 6 ns, an avalanche is triggered at 8 ns while the reset switch still conducts, and the reset switch turns off at 10 ns. A second copy of the stage, armed and with its anode driven by a small signal, gives the added capacitance.

| figure | definition | own row |
|---|---|---|
| sense_max_v | highest sense-node voltage over the whole transient, the parked state included | anode_sense_max, at most 1.8 V |
| recharge_ns | reset gate crossing vq/2 rising to the anode crossing 10 % of Vex falling | anode_recharge, at most 1.5 ns, at Vex 2 V and 3 V |
| added_capacitance_ff | capacitance at the anode of the armed stage at 10 MHz, sense node open | anode_added_capacitance, at most 30 fF |
| reset_hold_v | anode voltage 1 ns after an avalanche that starts while the reset switch conducts | none |
| parked_current_ua | current from vq with the anode parked and the keeper on, the hold-off state | none |

`tests/test_anode_figures.py` compares recharge_ns at tt and Vex 2 V with the hand estimate above, and added_capacitance_ff with a second simulation that drives the armed anode with a triangle and reads the step in current at the slope reversal. Both must agree within a factor of 1.25.

## Results

The figures below come from `signoff run signoff/quench_frontend.toml`, as `.ci/run` calls it, on the netlist extracted from the layout. The cell measures 25.06 by 4.29 um, 107.4 um2, and its wiring adds 14.8 fF over all nets.

| row | limit | worst | where | range over corners |
|---|---|---|---|---|
| anode_sense_max | at most 1.8 V | 1.557 V | sf_hot | 1.154 to 1.557 V |
| anode_recharge | at most 1.5 ns | 1.045 ns | ss_hot, Vex 2 V | 0.652 to 1.045 ns |
| anode_added_capacitance | at most 30 fF | 26.4 fF | ss_hot | 25.1 to 26.4 fF |

The same run gives reset_hold_v from 0.54 to 0.78 V at Vex 2 V and from 0.95 to 1.38 V at Vex 3 V, and parked_current_ua from 0.91 uA at ss_cold to 5.4 uA at ff_cold.

On the schematic (`signoff sim signoff/quench_frontend.toml anode --schematic`) the added capacitance is 15.3 to 15.8 fF, so the layout's wiring adds about 10 fF to the anode. That leaves 12 % of margin on the row. The layout runs the met2 anode bus over the top walls of the guard rings, with the gate wires passing under it. How the 10 fF splits between those was not extracted separately.

## Known limits

The sense node reaches its highest value while the reset switch pulls the anode through the sense level, not in the parked state. On the schematic the transient adds about 0.13 V at sf_hot, and the extracted sense node, which carries more capacitance, shows less. The block's discriminator load will lower that overshoot further, but the row is judged on the stage alone.

An avalanche that starts while the reset switch conducts holds the anode at reset_hold_v until the reset pulse ends. That level sits near or above a 0.5 V discriminator threshold, so the block's control must start a new quench when the one-shot ends with the discriminator asserted, as the plan's control rules require.
