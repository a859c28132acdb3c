# Sizing

`make size` turns the locked specification into the design point of `quench_frontend`. It reads the block's devices and nets from `design/topology.yaml`, where every size the search chooses is named, predicts every row with plain equations over the device tables, and searches the sizes with optuna. It writes `build/size/quench_frontend.yaml`, and `make design` copies that over the committed `design/quench_frontend.yaml`, which netlists and layouts read. Sign-off's `[[rebuilt]]` check holds the two equal, so the committed point is always the one a fresh search gives.

## Topology

`design/topology.yaml` holds the plan's cells. Logic gates and delay chains are written as gates there and become devices of one unit size in the design point.

| cell | devices | function |
|---|---|---|
| anode_stage | quench and reset switches, keeper, native cascode, sense pull-up | as `doc/anode_stage.md` gives it, held at its landed sizes |
| discriminator | skewed NAND of the sense node and the armed flag, output inverter | `detect_b` falls at the sense-node threshold only while armed, and `out` rises from it |
| level_shifter | cross-coupled thick PMOS latch, LVT pull-downs under native cascodes at vcas | one cell for both switch gates, instanced twice |
| holdoff_timer | precharge PMOS, MOS timing capacitor, legs of 1, 1, 2 and 4 mirror units, comparator | `dt` enables the last three legs, and `expired` is forced high in sleep |
| bias | transmission gate, diode reference, PMOS mirror, thick diode for vcas, sleep pull-downs | no branch conducts in sleep, and vcas then sits at vss |
| control | two set-dominant NAND latches, recharge one-shot from inverter chains, armed latch, a buffer on vcas | the loop of the plan's control rules |

The hold-off latch (`start`) is set by `detect` while no recharge phase runs, and cleared when the timer expires. Expiry sets the recharge latch, which releases the quench switch at once and, after `break_stages` inverters, fires a reset pulse `pulse_stages` inverters long. The pulse's end clears the recharge phase and sets the armed flag. If `detect` is still asserted then, the hold-off latch sets again, which is the plan's new quench after a late avalanche. In sleep, `expired` is held high, so the recharge phase is pending and the first pulse after `en` rises is the wake recharge. That pulse also waits for vcas to pass a unit inverter's threshold. Until the cascode conducts, the pull-up holds the sense node at vdd, and without that wait the functional bench's armed flag rose before vcas did and `out` rose with no avalanche.

## Equations

Every figure is a plain function in `kotsa/equations.py` of table lookups through `kotsa.devices`, at one locked corner and excess bias. Device currents and capacitances are the tables' values per um times the device's width and finger count.

| figure | equation | source |
|---|---|---|
| time to threshold | the avalanche current (Vex - V) / Rd charges the anode, V(t) = Vex (1 - exp(-t / (Rd C))), after half the avalanche's rise | Ultra-high-sensitivity CMOS imagers, section 2.6.1 (the passive quenching equivalent circuit) |
| anode capacitance | the detector's 0.2 pF, the stage's drains without junctions, the sense node through the cascode, and what the extraction adds over the schematic (12.3 fF) | signoff run of the anode stage on commit 00b4e55 |
| sense lag | C of the sense node over the cascode's channel conductance at the threshold, the lag of a first-order follower on a ramp | first-order |
| discriminator threshold | input voltage where the NAND's input NMOS and PMOS carry equal current with the output at vdd / 2 | first-order |
| discriminator delay | the first stage's net current, integrated as the sense node ramps on past the threshold, until it has moved its load by vdd / 2; the output inverter's PMOS current then follows `detect_b`'s fall until `out` reaches vdd / 2; a node moving from its rail to vdd / 2 leaves its driver 3/4 of vdd and the opposing device 1/4 | first-order |
| latency | time to threshold, sense lag and discriminator delay | plan, Figure definitions |
| latency shift | the largest latency change with vdd 100 mV up or down | plan, Figure definitions |
| jitter | the square root of the sense node's kT/C and the first stage's channel noise 4 k T / gm over a bandwidth of 1 / (4 t), over the anode slope at the threshold | Electronics of a 3D photon-to-digital converter for a 10 ps FWHM timing resolution, sections 3.2 and 3.3 (jitter against threshold and excess bias) |
| shifter flip | the pull-down path's current, with the native cascode's midpoint solved for, over the latch PMOS at full drive, with the latch node at vq / 2 | review R8 |
| shifter edges | a latch node falls on the pull-down path's current less the latch PMOS at full drive, with the charge of the node under the cascode; the other node rises on its latch PMOS, whose drive follows the falling node down to 0.1 vq, and recharges its own cascode's lower node | first-order |
| quench | the quench switch lifts the anode from Vex - Ilatch Rd to vq - 0.1 V on the average of its currents at the two ends | first-order |
| hold-off | the timing node moves from its start level to the comparator's threshold on (1 + code) mirror units; the start edge lifts it through the switches, the enabled legs' lower nodes share its charge, and the mirrors kick the bias node; the comparator's first inverter then switches on the slow ramp, and an inverter and a NAND follow | first-order |
| quench hold | the anode within 0.1 V of vq from the end of the quench to the reset switch turning on, at code 7 | second-review case 1 |
| control edges | each unit gate moves its own output net, with every gate and drain on it, by vdd / 2 on its NMOS or PMOS stack; a gate also waits for the edge that drives it, and a level shifter for its input | first-order |
| dead time | at code 7, the onset to the later of the recharge's end and the reset pulse's end, along the control's edges | plan, Figure definitions, second-review case 2 |
| recharge | the reset switch's saturated current, then its on-resistance (`kotsa.hand.recharge_time`) | `doc/anode_stage.md`, hand sizing |
| bias wake-up | ibias charges the bias node's gates, at Simpson's mean of their capacitance, to the diode voltage, then ln 50 time constants C / gm, and vcas follows in the same way on its mirrored current | first-order |
| enable to armed | the bias wake-up, then the wake recharge, which waits for vcas | plan, Figure definitions |
| armed current | ibias, the vcas branch, the sense pull-up, the thick devices off with vq across them and every thin-oxide device off with vdd across it | review R9 |
| sleep current | the leakage of the same devices in sleep, with the anode and the latch nodes at vq | review R9 |
| sense maximum | the parked sense node where the cascode's current from vq equals the pull-up's current back into vdd | second-review case 3, finding F1 |
| thin-oxide drain maximum | the drain of an off shifter pull-down, where the cascode's current equals the pull-down's off current | second-review case 3 |
| area | the footprints of the project's laygo2 templates for the thick and native devices, a pitch estimate for the thin devices, times 1.5 for wells, spacing and routing | first-order |

The leakage sums count every thin-oxide device of the logic, the timer and the bias as off with vdd across it, which bounds the sum from above, because only one side of a static gate is off. The discriminator's devices are counted in their known states. The thin-oxide devices have no layout template yet, so their footprint is an estimate, stated in `kotsa/equations.py`.

## Search

| setting | value |
|---|---|
| sampler | optuna TPE, multivariate, seed 20261220, one process |
| trials | 500, fixed from a timed run of 600 trials that took 145 s of CPU; the committed point's search took 126 s |
| objective | the area equation |
| held rows | every binding and own row with an equation, at every locked corner and both excess biases, each predicted at least 10 % inside its limit |
| held checks | shifter flip ratio of at least 2, break-before-make and reset-pulse margins of at least 0 |
| not held | stretch rows, and the anode stage's rows, which its own bench measures with vcas from a bench source and which its landed sizes meet |
| best point | the least area among trials that hold every margin, or else the least total shortfall |

Twenty sizes are searched, the anode stage's three among them with ranges of one value. Lengths are chosen from the lengths of the device tables, so that every lookup stays on their grid. Searches that let the anode stage's devices widen spent their trials trading its capacitance row, which kept 6 % margin after extraction, against latency, and never held every other row. The rows that no equation predicts are latency_sigma, a Monte Carlo figure, and anode_sense_convergence, a property of the simulator.

A row that no trial holds is printed as a miss, with the best value any trial reached, the best point is still written and `make size` exits 0 (review R11). It exits non-zero only on missing or garbled tables, configuration, topology or design point, or a crash.

## Predicted rows

`make size` on this commit printed the table below for the committed design point. The search took 125.6 s of CPU for 500 trials, 4.0 trials per second. No trial held every margin, so the point with the least total shortfall was written, and the search printed three misses.

| row | kind | limit | predicted worst | where | margin |
|---|---|---|---|---|---|
| latency | binding | at most 500 ps | 427.4 ps | ss_cold, Vex 2 V | 14.5 % |
| jitter | binding | at most 20 ps | 0.42 ps | ss_cold, Vex 2 V | 97.9 % |
| dead_time | binding | at most 20 ns | 18.0 ns | ss_cold, Vex 2 V | 9.9 %, a miss of the 10 % margin |
| enable_to_armed | binding | at most 50 ns | 59.3 ns | ss_hot, Vex 2 V | miss; the best trial reached 58.2 ns |
| armed_current | binding | at most 10 uA | 8.98 uA | ff_hot | 10.2 % |
| sleep_current | stretch | at most 10 nA | 22.6 nA | tt | miss |
| latency_shift | stretch | at most 20 ps per 100 mV | 14.4 ps | ss_cold, Vex 3 V | 28.0 % |
| area | stretch | at most 600 um2 | 1519 um2 | | miss |
| anode_sense_max | own | at most 1.8 V | 1.37 V | ff_hot | 23.9 % |
| anode_recharge | own | at most 1.5 ns | 0.990 ns | ss_hot, Vex 2 V | 34.0 % |
| anode_added_capacitance | own | at most 30 fF | 27.5 fF | ff_hot | 8.5 % |
| sense_lag | own | at most 40 ps | 39.1 ps | ss_hot, Vex 2 V | 2.3 %, a miss of the 10 % margin |
| sense_max | own | at most 1.8 V | 1.37 V | ff_hot | 23.9 % |
| quench_hold | own | at least 3 ns | 4.36 ns | fs_cold, Vex 2 V | 45.4 % |
| holdoff_step | own | at least 5 % | 20.0 % | ss_cold | 299.9 % |
| thin_oxide_drain_max | own | at most 1.8 V | 1.62 V | fs_cold | 10.3 % |
| shifter_flip | check | at least 2 | 3.87 | ss_cold, Vex 2 V | |
| break_before_make | check | at least 0 ns | 0.0002 ns | fs_cold, Vex 2 V | |
| reset_pulse | check | at least 0 ns | 0.38 ns | ff_hot, Vex 2 V | |

Once the control's edges took their real loads, the dead time and the wake-up's path grew. The search then traded the timer's and the bias's sizes between dead_time and enable_to_armed and held neither with its margin. The wake-up is slow because 1 uA of ibias charges the bias node's and vcas's gates, and the pulse now waits for vcas. break_before_make keeps no margin at fs_cold. The stretch rows are printed and not held. The sleep current misses because the discriminator's output PMOS, at the timing path's 0.35 um, is off with vdd across it in sleep. The area misses mostly in the control logic and the two level shifters, by an estimate that counts each thin-oxide device as a separate row.

## Second simulations

`tests/test_second_simulations.py` runs one short ngspice deck of each kind of predicted figure, built from the design point's own devices with the tables' junction areas, and holds each ratio of simulated to predicted within 0.7 to 1.4. The ratios below are from its run on this commit.

| figure | condition | simulated | predicted | ratio |
|---|---|---|---|---|
| discriminator delay | tt, Vex 2 V | 155.3 ps | 160 ps | 0.970 |
| discriminator threshold | tt | 0.6126 V | 0.6115 V | 1.002 |
| hold-off, code 7 | tt | 4.657 ns | 3.73 ns | 1.249 |
| hold-off, code 0 | tt | 53.96 ns | 52.83 ns | 1.021 |
| quench shifter rising edge | ss_cold | 302.9 ps | 300 ps | 1.010 |
| quench shifter falling edge | ss_cold | 54.6 ps | 62.3 ps | 0.875 |
| bias wake-up | fs_cold | 45.16 ns | 54.65 ns | 0.826 |
| discriminator vdd current, armed | ff_hot | 2401 nA | 2404 nA | 0.999 |
| anode stage vdd current, armed | ff_hot | 1.358 uA | 1.357 uA | 1.001 |
| recharge, anode bench | tt, Vex 2 V | 0.817 ns | 0.815 ns | 1.004 |

A shifter of one pull-down finger against four latch fingers, which the flip check rejects with a ratio of 0.15, does not flip at ss_cold in the same deck. The first runs of these decks found the shifter's rising edge at 2.3 times its equation and the hold-off's parts off by up to a factor of two in opposite directions. The equations above were fixed at those causes, the hand-off of drive between the two nodes of a stage and the three effects of the timer's start edge, and the design point was searched again.

## Functional bench

`benches/function.sp` runs the whole block on its schematic, with the detector model at Vex 3 V, `dt` at 7 and `ibias` from a PMOS mirror. `en` rises at 10 ns and an avalanche starts at 100 ns. The figures below are from `signoff run` on this commit.

| corner | en to armed flag | latency | onset to re-armed | reset pulse |
|---|---|---|---|---|
| tt | 41.5 ns | 283 ps | 12.6 ns | 2.36 ns |
| ss_hot | 47.0 ns | 360 ps | 18.0 ns | 3.51 ns |
| ss_cold | 53.3 ns | 362 ps | 21.4 ns | 3.49 ns |
| ff_hot | 34.9 ns | 238 ps | 9.5 ns | 1.61 ns |
| ff_cold | 38.1 ns | 238 ps | 9.3 ns | 1.54 ns |
| sf_hot | 41.9 ns | 284 ps | 16.4 ns | 3.03 ns |
| fs_cold | 42.2 ns | 302 ps | 10.4 ns | 1.89 ns |

`out` stays below 0.7 % of vdd from `en` rising until the armed flag at every corner, and the block ends each run re-armed. At tt the bench's latency is 1.035 times its prediction and its re-arming 1.150 times the predicted dead time (`tests/test_function.py`). Its reset pulse is 1.55 times the delay chain's estimate. That test is a listed miss. At ss_cold the block re-arms 21.4 ns after the onset, above the dead-time row's 20 ns, and its armed flag rises 53.3 ns after `en`, above the enable row's 50 ns. The binding rows' own benches will judge both.
