# Sizing

`make size` turns the locked specification into the design point of `quench_frontend`. It reads the block's devices and nets from `design/topology.yaml`, where every size the search chooses is named, predicts every row with plain equations over the device tables, and searches the sizes with optuna. It writes `build/size/quench_frontend.yaml`, and `make design` copies that over the committed `design/quench_frontend.yaml`, which netlists and layouts read. Sign-off's `[[rebuilt]]` check holds the two equal, so the committed point is always the one a fresh search gives.

## Topology

`design/topology.yaml` holds the plan's cells. Logic gates and delay chains are written as gates there and become unit devices in the design point. A gate may carry a drive, a whole number of unit gates in parallel, a PMOS length of its own, and finger counts of its own for either device.

| cell | devices | function |
|---|---|---|
| anode_stage | quench and reset switches, keeper, native cascode, sense pull-up | as `doc/anode_stage.md` gives it, held at its landed sizes |
| discriminator | skewed NAND of the sense node and the armed flag, output inverter | `detect_b` falls at the sense-node threshold only while armed, and `out` rises from it |
| level_shifter | cross-coupled thick PMOS latch, LVT pull-downs under native cascodes at vcas, a park branch of an LVT pull-down under a native cascode, both gated by `park` | one cell for both switch gates, instanced twice; the park branch sets the output low in sleep, when vcas sits at vss |
| holdoff_timer | precharge PMOS, MOS timing capacitor, legs of 1, 1, 2 and 4 mirror units, comparator | `dt` enables the last three legs, and `expired` is forced high in sleep, which its `en` input, `en_stretched` in the block, marks |
| bias | transmission gate, diode reference, PMOS mirror, thick diode for vcas, sleep pull-downs | no branch conducts in sleep, and vcas then sits at vss |
| control | two set-dominant NAND latches, the quench release, recharge one-shot from inverter chains, armed latch, a buffer on vcas, a NOR on the sense pull-up's gate, a chain and NAND that make `en_stretched`, two park drivers | the loop of the plan's control rules and the order of the switches when `en` falls |

The hold-off latch (`start`) is set by `detect` while no recharge phase runs. Its complement `hold_b` rises when the timer expires, which releases the quench switch at once through `quench_off_b` and `quench_off`. Expiry also sets the recharge latch, and the recharge phase's NAND3 waits for `quench_off` as well, so the reset pulse can only follow the quench release's logic edge. After `break_stages` inverters it fires a reset pulse `pulse_stages` plus two inverters long. The phase clears the armed flag as it starts, so the discriminator is disarmed while the reset switch recharges the anode, and its armed PMOS lifts `detect_b` at once. The pulse's last inverter but one sets the armed flag again, and the pulse's end clears the recharge phase. An avalanche that lands in the pulse is detected when the flag rises, and its `detect` sets the hold-off latch again, which is the plan's new quench after a late avalanche. The flag rises before the reset switch opens, because set from the pulse's end it rose 0.3 ns after the switch opened at ss_cold, and an avalanche at the re-armed instant waited for it. In sleep, `expired` is held high, so the recharge phase is pending and the first pulse after `en` rises is the wake recharge. That pulse also waits for vcas to pass a unit inverter's threshold. Until the cascode conducts, the pull-up holds the sense node at vdd, and without that wait the functional bench's armed flag rose before vcas did and `out` rose with no avalanche. A NOR of the disarmed latch and `detect` turns the sense pull-up off in the armed idle state alone, so that the pull-up's current leaves the armed current and it still holds the sense node in the hold-off, the recharge and sleep (finding F13).

When `en` falls, the reset switch opens before the quench switch closes, because the quench PMOS conducts long before the reset NMOS stops and `en` may fall during a reset pulse. `en` ends the reset pulse through the pulse's NAND3, keeps the pulse's end from arming the discriminator through the NAND that makes `arm_b`, and drives the reset shifter's park branch through an inverter of two unit gates. `en_stretched` follows `en` up at once and falls only after a chain of five inverters, 3.5 ns after `en` at ss_cold and 1.4 ns at ff_hot by the equations on the schematic. It takes the place of `en` in the quench release and in the timer's forced expiry, and its inverter drives the quench shifter's park branch. A hold-off that `en` cuts short therefore keeps the quench switch on until the park branch holds it (finding F7).

The unit gate has a 1 um NMOS of 0.15 um and two 0.42 um PMOS fingers of 0.5 um. The gates on the dead-time path drive the heavy nets, `start`, `hold_b` and the shifters' inputs, with two to four unit gates. The delay chains and the gates off that path, the sleep inverter, the vcas buffer and the armed latch's holding NAND, take PMOS of 1 um, since a 0.5 um PMOS leaks ten times more at ff and 85 C. The NAND that sets the armed flag drives the discriminator's armed NMOS with four unit gates of 0.5 um, because with two of 1 um the flag reached 90 % of vdd 0.6 ns after the reset switch opened at ss_cold, and an avalanche at that instant came 35 ps later than the first. Its PMOS conduct while armed and leak only in sleep, 0.5 nA at tt. The inverter that watches vcas has one 0.42/2 um PMOS finger and four NMOS fingers. Its PMOS gate sits at vcas while the block is armed, so the PMOS conducts at vdd - vcas (finding F8), and the strong NMOS starts the wake pulse at a low vcas, so that the armed flag is up before the bias settles (finding F9).

## Equations

Every figure is a plain function of table lookups through `kotsa.devices`, at one locked corner and excess bias. Device currents and capacitances are the tables' values per um times the device's width and finger count. The functions live in `kotsa/equations/`, one module for each cell (`anode.py`, `discriminator.py`, `level_shifter.py`, `holdoff.py`, `bias.py` and `control.py`), `timeline.py`, which joins them into the latency, the dead time and the enable time, and `block.py` for the block's currents and area. `common.py` holds the circuit, its wiring and the shared solvers.

| figure | equation | source |
|---|---|---|
| time to threshold | the avalanche current (Vex - V) / Rd charges the anode from its idle level V0, V(t) = Vex - (Vex - V0) exp(-t / (Rd C)), starting trise after the onset, since the detector model's state rises with that time constant | Ultra-high-sensitivity CMOS imagers, section 2.6.1 (the passive quenching equivalent circuit) |
| idle anode | the armed anode sits where the sense pull-up's current through the cascode, and the quench switch's leakage, meet the keeper, its gate on `en`, and the reset switch | first-order |
| anode capacitance | the detector's 0.2 pF, the stage's drains, the sense node through the cascode, and the anode's wire | signoff run of the anode stage on commit 00b4e55 for its extracted wire |
| sense lag | C of the sense node over the cascode's channel conductance at the threshold, the lag of a first-order follower on a ramp | first-order |
| discriminator threshold | input voltage where the NAND's input NMOS and PMOS carry equal current with the output at vdd / 2 | first-order |
| detection | from the onset, the sense node, `detect_b` and `out` are integrated in 2 ps steps on their devices' currents at their own voltages; the sense node follows the anode through the cascode, whose gate vcas is lifted by the cascode's gate charge, since nothing on vcas moves charge within a nanosecond; the input NMOS sits over the armed NMOS's on-resistance; each gate's swing couples into its drain through the overlap and the drain's share of the channel charge, 0.4 in saturation and 0.5 in triode as the PDK's models partition it; every gate load is taken at the level of the node that drives it | first-order |
| discriminator delay | the detection's sense node at the threshold to `detect_b` at vdd / 2, then to `out` at vdd / 2 | first-order |
| latency | the detection's onset to `out` at vdd / 2 | plan, Figure definitions |
| latency spread | the latency's sigma under threshold mismatch. The discriminator's input_n, armed_n, input_p, buffer_n and buffer_p and the anode stage's cascode each take in turn a threshold raised by its sigma, and the detection runs again in 4 ps steps on a circuit derived for that device; the changes from the nominal detection on the same step add as a root sum of squares. A sigma is the PDK's matching constant over the square root of W L and the fingers, since the netlists give the fingers as the model's mult as well as the instance's m (finding F14, `kotsa/equations/mismatch.py` names the parameters). latency_3sigma_slow is the latency plus three times the spread, at ss_cold | sky130 models, `models_fet.spice` and `models_global.spice` |
| latency shift | the largest latency change with vdd 100 mV up or down 2 ns before the avalanche; the step moves the idle anode at once through the keeper's gate-drain and the input PMOS's gate-source capacitance, and it then settles on the keeper's conductance; vcas moves at once through the PMOS whose sources sit on vdd and settles on the diode's gm and the mirror's gds; the detection starts from both as they are at the avalanche | plan, Figure definitions |
| jitter | the square root of the sense node's kT/C and the first stage's channel noise 4 k T / gm over a bandwidth of 1 / (4 t), over the anode slope at the threshold | Electronics of a 3D photon-to-digital converter for a 10 ps FWHM timing resolution, sections 3.2 and 3.3 (jitter against threshold and excess bias) |
| shifter flip | the pull-down path's current, with the native cascode's midpoint solved for, over the latch PMOS at full drive, with the latch node at vq / 2 | review R8 |
| shifter edges | from the shifter input crossing vdd / 2, the pull-down's current follows its gate and first empties the node under its cascode from the off level. The cascode conducts with vcas lowered by the charge its channel draws as its source falls, spread over every device on vcas. A falling output comes down on that current less its own latch PMOS, whose current follows the output's drop from vq, since the PMOS carries nothing while the output still sits at vq. A rising output waits for the complement to fall against the other latch PMOS at full drive, and its latch PMOS lifts it as its gate comes down. The cell bench's rows take the input as its control gate drives it after a step, and the timeline takes the input's own wave. Drains follow the circuit's wiring | first-order |
| quench | the anode's charge from Vex - Ilatch Rd to vq - 0.1 V over the quench switch's current at each level it passes, at full gate drive. Above the cascode's cutoff, vcas less its threshold, the anode does not see the sense node | first-order |
| hold-off | the charge of the start edge, the switches' gate charge less its share on the body and the precharge PMOS's gate-drain charge, lifts the timing node and the nodes under the switches to each switch's follower level, and the node then falls on (1 + code) mirror units as a charge integral over its level, while the reference diode draws off the mirrors' kick of the bias node with its own current and the comparator's three stages are each stepped in time on their moving input | first-order |
| precharge | start falling to the timing node within 2 % of vdd, lifted by the precharge PMOS from where a long hold-off leaves it | first-order |
| quench hold | at code 7, the anode within 0.1 V of vq from the end of the quench until the reset switch has pulled it that far down. As the quench switch turns off, its gate-drain charge lifts the anode above vq, and the reset switch's gate follows its latch PMOS from a quarter of vq on | second-review case 1 |
| control edges | each gate answers the wave of the input that moves it, step by step. Its PMOS and its NMOS chain carry their table currents at the input's and the output's level, with the chain's inner levels solved for. The input's move couples into the output through the switching devices, by their cgd in triode and by the drain's 40 % of the channel charge in saturation (the models' xpart = 0). The output's capacitance follows its level, with each fan-out gate taken at the bias its own output still holds, the fan-out drains' gate-drain charge as they follow their static transfer, and the chain's inner nodes above the switching device | first-order |
| discriminator release | the recharge phase clears the armed flag, the armed PMOS lifts `detect_b` with the input stack cut off, and the detect inverter answers its rise. The armed flag must rise again after that and after the anode has fallen below the threshold, or the block quenches again | findings F5 and F9 |
| re-arm after an avalanche in the pulse | the reset switch holds the anode where the avalanche's current through Rd matches the switch's. The discriminator detects from the pulse's end as the anode rises from there, and a whole dead time follows that detection. The avalanche at a quarter of the pulse waits longest | second-review case 2, review R4 |
| dead time | at code 7, the onset to the later of the recharge's end and the reset pulse's end. Each gate of the control answers its input's wave, and each shifter's pull-down follows the wave of the gate that drives it | plan, Figure definitions, second-review case 2 |
| recharge | the anode's charge from vq to 10 % of Vex over the reset switch's current at each level it passes, at full gate drive, which falls as the switch leaves saturation. In the timeline the anode starts above vq by the quench switch's release and the reset switch's gate follows its latch PMOS | `doc/anode_stage.md`, hand sizing |
| vcas | where the mirror's output PMOS, at the source-gate voltage of its diode carrying the leg current, and the thick vcas diode carry the same current; at ss and -20 C the diode needs nearly all of vdd and the PMOS leaves saturation | first-order |
| bias wake-up | ibias charges the bias node's gates, at Simpson's mean of their capacitance, to the diode voltage, then ln 50 time constants C / gm; vcas follows on the mirror's current at half its swing, and settles on the diode's gm and the mirror PMOS's gds together | first-order |
| enable to armed | the bias wake-up, then the wake recharge, whose pulse starts from vcas reaching the inverter that watches it as a step and follows the gates to the reset switch | plan, Figure definitions |
| armed current | ibias, the vcas branch, the sense pull-up, the thick devices off with vq across them, the discriminator's off devices, the other thin-oxide devices of the bias and the shifters off with vdd across them, and the logic's off devices with a rail on each side in the armed idle state, a PMOS with its gate on vcas or nbias at that level | review R9, finding F8 |
| sleep current | the leakage of the same devices in sleep, with the anode and the latch nodes at vq | review R9 |
| logic levels | a switch-level evaluation of the control and the timer from their inputs and the latch states of the armed idle state and of sleep, repeated until no net changes | first-order |
| sense maximum | the parked sense node where the cascode's current from vq equals the pull-up's current back into vdd | second-review case 3, finding F1 |
| thin-oxide drain maximum | the drain of an off shifter pull-down, where the cascode's current equals the pull-down's off current | second-review case 3 |
| shifter park flip | the park branch's current with its gate at vdd, the native cascode's midpoint solved for with its gate on the same net, over the latch PMOS at full drive, with the latch node at vq / 2 | review R8 |
| sleep break | from a step of `en` down, the reset gate below 0.5 V as the reset shifter's park branch follows `reset_park`, against the quench gate 0.5 V below vq as either the quench shifter's input pull-down follows `quench_off_b` under a vcas still at its armed level or its park branch follows `quench_park`, both after the chain that makes `en_stretched`; each falling gate is followed step by step against its latch PMOS | finding F7 |
| area | the footprints of the project's laygo2 templates for the thick and native devices, a pitch estimate for the thin devices, times 1.5 for wells, spacing and routing | first-order |

The logic's leakage counts only the devices that the switch-level evaluation finds off with one rail on each side, so a device inside a series stack is left out. The bias and the shifters' thin-oxide devices are still counted off with vdd across them, an upper bound. The discriminator's devices are counted in their known states. The thin-oxide devices have no layout template yet, so their footprint is an estimate, stated in `kotsa/equations/block.py`.

## Wiring

Every capacitance of a net in the equations carries that net's wire and counts the junctions of the drains on it, as the circuit's wiring says. The search and `make predict` take the layout's estimate, so that the margins they hold survive extraction. The bench tests compare the equations with the schematic, which has neither.

| wiring | wire on a net | drain junctions | used by |
|---|---|---|---|
| estimate | inside a cell 0.5 fF and 0.5 fF for each gate on the net, between cells 3 fF and 1 fF for each gate, and on the anode and sense nets also the wire of the anode stage's extraction (12.3 and 2.3 fF, signoff run of commit 00b4e55) | counted, except in the anode stage, whose extraction holds them | `make size`, `make predict` |
| schematic | none | left out, as the schematic gives no junction areas | the tests that set the equations beside the benches |
| fixed | one value inside a cell and one between cells | left out | the test of the probe with wire |

A net inside one cell is named `INSTANCE.NET`, and every other net joins cells. The estimate is written once, under `wire_estimate` in `design/topology.yaml`, and copied into the design point. Its reader refuses a missing, negative or unreadable value. `make wiring` will replace it with the extracted wire of each drawn cell.

## Search

| setting | value |
|---|---|
| sampler | optuna TPE, multivariate, seed 20261220, one process |
| trials | 60 trials of the sampler, then at most 60 evaluations of a refinement that steps one size at a time to a neighbouring choice while the rank improves; the committed point's search took 253.6 s of CPU on commit 355056c, about 2.1 s an evaluation |
| first trial | each size's start in `design/topology.yaml`, a point of an earlier search on the disarmed discriminator with the timer's legs and reference at one finger |
| objective | the area equation |
| predictions | with the layout's wire estimate (section Wiring) |
| held rows | every binding and own row with an equation, at every locked corner and both excess biases, each predicted at least 10 % inside its limit, and once more on the schematic as ROW/schematic each binding row with an equation, quench_hold, latency_3sigma_slow and deadtime_recharge_rearm, since sign-off judges every row there until the block is drawn. On the schematic latency keeps 14 % and dead_time 12 %, so that both keep 12 % after extraction adds wire, and the latency's bench figure runs 2 to 3 % above its equation at ss_cold |
| held checks | shifter flip ratio of at least 2 for the input pull-downs and for the park branch, break-before-make, sleep-break and discriminator-release margins of at least 0, and a reset pulse that outlasts the recharge by at least 0.5 ns, about half the recharge at ss_cold, since the equations' dead time runs about a tenth short of the bench's |
| held first | binding rows on both wirings, checks, sense_lag, the own row the cascode fault is caught on, and quench_hold on the schematic, the quench's own safety row, which trades against the dead time with wire; the sampler weighs their shortfall ten times another own row's |
| not held | stretch rows, and the anode stage's rows, which its own bench measures with vcas from a bench source and which its landed sizes meet |
| best point | the least area among points that hold every margin, or else the fewest rows held first short of their margin, then their shortfall to 1 % of the limit, then the fewest rows short, then the least total shortfall; rows that no trial of the sampler held with their margin are ranked after all of these, by their shortfall, so that a row out of reach does not pull the rows in reach down |

Twenty-three sizes are searched, the anode stage's three among them with ranges of one value. Lengths are chosen from the lengths of the device tables, so that every lookup stays on their grid. Searches that let the anode stage's devices widen spent their trials trading its capacitance row, which kept 6 % margin after extraction, against latency, and never held every other row. The rows that no equation predicts are latency_sigma, the Monte Carlo at tt, whose spread latency_3sigma_slow holds at ss_cold, and anode_sense_convergence, a property of the simulator.

A row that no trial holds is printed as a miss, with the best value any trial reached, the best point is still written and `make size` exits 0 (review R11). It exits non-zero only on missing or garbled tables, configuration, topology or design point, or a crash.

## Predicted rows

`make size` on commit 4ccdb18 printed the table below for the committed design point, with the layout's wire estimate and, for the rows held on the schematic, once more there. The search took 261.7 s of CPU for 60 trials and 60 refinement steps on eight cores shared with other work. No point held every margin. Eight rows were out of reach of every trial and were ranked after the others: latency, latency_3sigma_slow, sense_lag, enable_to_armed and deadtime_recharge_rearm with the wire estimate, bias_wakeup, discriminator_threshold and discriminator_delay. The bench figures beside these predictions are in `doc/block_benches.md`.

| row | kind | limit | predicted worst | where | margin |
|---|---|---|---|---|---|
| latency | binding | at most 500 ps | 556.6 ps | ss_cold, Vex 2 V | miss; the best trial reached 545.7 ps |
| jitter | binding | at most 20 ps | 0.465 ps | ss_cold, Vex 2 V | 97.7 % |
| dead_time | binding | at most 20 ns | 19.28 ns | ss_cold, Vex 2 V | 3.6 %, short of 10 % |
| enable_to_armed | binding | at most 50 ns | 60.62 ns | ss_cold, Vex 2 V | miss; the best trial reached 49.06 ns |
| armed_current | binding | at most 10 uA | 8.41 uA | ff_hot | 15.9 % |
| latency/schematic | binding | at most 500 ps | 428.6 ps | ss_cold, Vex 2 V | 14.3 % |
| jitter/schematic | binding | at most 20 ps | 0.529 ps | ss_cold, Vex 2 V | 97.4 % |
| dead_time/schematic | binding | at most 20 ns | 14.48 ns | ss_cold, Vex 2 V | 27.6 % |
| enable_to_armed/schematic | binding | at most 50 ns | 43.79 ns | ss_cold, Vex 2 V | 12.4 % |
| armed_current/schematic | binding | at most 10 uA | 8.41 uA | ff_hot | 15.9 % |
| sleep_current | stretch | at most 10 nA | 30.8 nA | tt | miss |
| latency_shift | stretch | at most 20 ps per 100 mV | 38.0 ps | ss_cold, Vex 2 V | miss |
| area | stretch | at most 600 um2 | 1947 um2 | | miss |
| sense_lag | own | at most 40 ps | 54.1 ps | ss_hot, Vex 2 V | miss; the best trial reached 36.4 ps |
| latency_3sigma_slow | own | at most 500 ps | 591.1 ps | ss_cold, Vex 2 V | miss |
| latency_3sigma_slow/schematic | own | at most 500 ps | 449.4 ps | ss_cold, Vex 2 V | 10.1 % |
| sense_max | own | at most 1.8 V | 1.37 V | ff_hot | 23.9 % |
| quench_hold | own | at least 3 ns | 3.61 ns | ff_hot, Vex 2 V | 20.3 % |
| quench_hold/schematic | own | at least 3 ns | 3.45 ns | ff_hot, Vex 2 V | 15.0 % |
| deadtime_recharge_rearm | own | at most 20 ns | 23.25 ns | ss_cold, Vex 2 V | miss; the best trial reached 18.68 ns |
| deadtime_recharge_rearm/schematic | own | at most 20 ns | 17.26 ns | ss_cold, Vex 2 V | 13.7 % |
| holdoff_step | own | at least 5 % | 15.8 % | ss_hot | 216 % |
| holdoff_code7 | own | at most 8 ns | 5.86 ns | ss_cold | 26.8 % |
| holdoff_precharge | own | at most 3.5 ns | 2.87 ns | ss_cold | 17.9 % |
| thin_oxide_drain_max | own | at most 1.8 V | 1.54 V | fs_cold | 14.5 % |
| bias_wakeup | own | at most 20 ns | 55.6 ns | ss_cold | miss; the best trial reached 44.0 ns |
| discriminator_threshold | own | 0.2 to 0.5 V | 0.694 V | fs_cold | miss; the best trial reached 0.647 V |
| discriminator_delay | own | at most 200 ps | 352 ps | ss_cold, Vex 2 V | miss; the best trial reached 342 ps |
| level shifter edges | own | at most 1.5 and 2 ns | 0.82 ns | ss_hot | 45 % or more |
| shifter_flip | check | at least 2 | 2.13 | ss_cold, Vex 2 V | |
| shifter_park_flip | check | at least 2 | 2.05 | ss_cold, Vex 2 V | |
| break_before_make | check | at least 0 ns | 0.66 ns | ff_cold, Vex 2 V | |
| sleep_break | check | at least 0 ns | 1.37 ns | ff_cold, Vex 2 V | |
| reset_pulse | check | at least 0.5 ns | 0.70 ns | ff_hot, Vex 2 V | |
| detect_release | check | at least 0 ns | 0.23 ns | fs_cold, Vex 2 V | |

The wire estimate and the drains' junctions add 128 ps to the latency, 4.8 ns to the dead time and 17 ns to the enable time at ss_cold, Vex 2 V, over the same point on the schematic. The latency on the schematic keeps 14 %, because the discriminator's output PMOS has eleven fingers and its armed NMOS 32: the sense pull-up no longer draws from the armed current (finding F13), which pays for the output PMOS's leakage at ff_hot. The dead time with wire falls short of its 10 % because the search held the quench hold on the schematic first, and both rest on the same hold-off. The search took the shifters' input pull-downs from five fingers to four, which leaves the two flip checks 6.3 and 2.6 % above their least at ss_cold, and the park branch's pull-down takes the same size. The anode stage's rows are printed as before and not held. The stretch rows are printed and not held.

## Second simulations

`tests/test_second_simulations.py` runs one short ngspice deck of each kind of predicted figure, built from the design point's own devices with the tables' junction areas, and holds each ratio of simulated to predicted within 0.7 to 1.4. The ratios below are from its run on commit 5808f48.

| figure | condition | simulated | predicted | ratio |
|---|---|---|---|---|
| discriminator delay | tt, Vex 2 V | 172.3 ps | 188 ps | 0.916 |
| discriminator threshold | tt | 0.5658 V | 0.5654 V | 1.001 |
| hold-off, code 7 | tt | 4.75 ns | 3.93 ns | 1.208 |
| hold-off, code 0 | tt | 47.06 ns | 43.0 ns | 1.094 |
| quench shifter rising edge | ss_cold | 275.6 ps | 256 ps | 1.077 |
| quench shifter falling edge | ss_cold | 81.6 ps | 82 ps | 0.995 |
| bias wake-up | fs_cold | 25.51 ns | 24.83 ns | 1.027 |
| discriminator vdd current, armed | ff_hot | 1868 nA | 1870 nA | 0.999 |
| anode stage vdd current, armed | ff_hot | 1.358 uA | 1.357 uA | 1.001 |
| recharge, anode bench | tt, Vex 2 V | 0.817 ns | 0.905 ns | 0.903 |
| quench shifter's park branch, falling edge, vcas at vss | ss_cold | 113.8 ps | 85.0 ps | 1.339 |

The discriminator's deck drives the sense node from an ideal ramp at the anode slope, so its prediction is the detection on the same ramp, with the devices' junctions and no wire. On the working tree of eq-shift based on b83751e the deck gave 185.4 ps against 181.0 ps predicted, a ratio of 1.02, with the first stage at 114.6 against 112.8 ps and the output stage at 70.7 against 68.2 ps.

A shifter of one pull-down finger against four latch fingers, which the flip check rejects with a ratio of 0.14, does not flip at ss_cold in the same deck, and with vcas at vss its park branch, which the park check rejects with a ratio of 0.51, leaves the output of a wrong latch at 2.76 V. The park branch's row is from the test's run on commit 355056c. Its edge sits at 1.34, inside the band but near its top, and why the equation runs short there was not looked into. The deck steps the shifter's inputs in 20 ps, holds vcas and draws no wire, and is compared with the equation for those conditions. The two shifter rows and the recharge row are from the test's run on the working tree of eq-timing based on b83751e. The falling edge sat at 0.708 while the equation held the output's latch PMOS at full current from the start, although that PMOS carries nothing while the output still sits at vq. The cell benches' ratios at every corner are in `doc/cell_benches.md`.

## Latency spread

A derived circuit carries a threshold offset for one device, and every table lookup of that device through the circuit takes its gate voltage less the offset. It keeps its own figures. A figure whose `cached` declaration names the devices it reads, such as vcas, the threshold and each discriminator device's current surface, is taken from the nominal circuit when none of those devices carries an offset. `tests/test_spread.py` holds the spread equal with that turned off.

The test compares the spread on the schematic with the sigma of 40 mismatch samples of the latency bench at ss_cold, within 0.7 to 1.4, and the row's verdict with the samples'. The figures below are from the samples of the signoff run of the design point from `make size` on commit d284eb9.

| Vex | samples' sigma | spread | ratio | samples' mean plus three sigma | latency plus three times the spread |
|---|---|---|---|---|---|
| 2 V | 9.00 ps | 6.93 ps | 1.30 | 468.6 ps | 449.4 ps |
| 3 V | 8.14 ps | 6.14 ps | 1.33 | 369.4 ps | 350.2 ps |

Both verdicts meet the row at both excess biases. The equations' latency lies 9.7 ps under the bench's nominal 438.3 ps at Vex 2 V, and the samples' mean lies 3.3 ps over that nominal. The spread fell to half with the netlists' mult (finding F14), and the equation now reads 0.77 of the samples' sigma where it read 0.93 with one draw for all of a device's fingers. Other sources, such as the bias cell and the mean's shift, were not split out. With the layout's wire estimate the equations give 591.1 ps.

On commit 2b0605b's point, with one draw for all fingers, the input NMOS, the cascode and the output PMOS carried the spread. Raised by its sigma, each moved the latency at Vex 2 V by 10.5, 10.9 and 7.3 ps on the schematic, and the armed NMOS, the input PMOS and the output NMOS by under 0.5 ps each. An ngspice Monte Carlo in that test, of 150 input NMOS at their fingers and 150 at one finger at ss and -20 C with seed 11, holds each sigma against the model's constant, over the square root of the fingers for the first.

## Functional bench

`benches/function.sp` and its results are described in `doc/cell_benches.md`. At tt the bench's latency is 1.02 times its prediction, its re-arming 1.08 times the predicted dead time, its reset pulse 1.13 times the delay chain's estimate and its wake-up 0.94 times the predicted enable time (`tests/test_function.py`, commit 5808f48).
