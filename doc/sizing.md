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
| control | two set-dominant NAND latches, recharge one-shot from inverter chains, armed latch | the loop of the plan's control rules |

The hold-off latch (`start`) is set by `detect` while no recharge phase runs, and cleared when the timer expires. Expiry sets the recharge latch, which releases the quench switch at once and, after `break_stages` inverters, fires a reset pulse `pulse_stages` inverters long. The pulse's end clears the recharge phase and sets the armed flag. If `detect` is still asserted then, the hold-off latch sets again, which is the plan's new quench after a late avalanche. In sleep, `expired` is held high, so the recharge phase is pending and the first pulse after `en` rises is the wake recharge.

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
| dead time | at code 7, the onset to the later of the recharge's end and the reset pulse's end | plan, Figure definitions, second-review case 2 |
| recharge | the reset switch's saturated current, then its on-resistance (`kotsa.hand.recharge_time`) | `doc/anode_stage.md`, hand sizing |
| bias wake-up | ibias charges the bias node's gates, at Simpson's mean of their capacitance, to the diode voltage, then ln 50 time constants C / gm, and vcas follows in the same way on its mirrored current | first-order |
| enable to armed | the later of the bias wake-up and the wake recharge | plan, Figure definitions |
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
| trials | 500, fixed from a timed run of 600 trials that took 145 s of CPU; the committed point's search took 104 s |
| objective | the area equation |
| held rows | every binding and own row with an equation, at every locked corner and both excess biases, each predicted at least 10 % inside its limit |
| held checks | shifter flip ratio of at least 2, break-before-make and reset-pulse margins of at least 0 |
| not held | stretch rows, and the anode stage's rows, which its own bench measures with vcas from a bench source and which its landed sizes meet |
| best point | the least area among trials that hold every margin, or else the least total shortfall |

Twenty sizes are searched, the anode stage's three among them with ranges of one value. Lengths are chosen from the lengths of the device tables, so that every lookup stays on their grid. Searches that let the anode stage's devices widen spent their trials trading its capacitance row, which kept 6 % margin after extraction, against latency, and never held every other row. The rows that no equation predicts are latency_sigma, a Monte Carlo figure, and anode_sense_convergence, a property of the simulator.

A row that no trial holds is printed as a miss, with the best value any trial reached, the best point is still written and `make size` exits 0 (review R11). It exits non-zero only on missing or garbled tables, configuration, topology or design point, or a crash.

## Predicted rows

`make size` on this commit printed the table below for the committed design point. The search took 103.8 s of CPU for 500 trials, 4.8 trials per second, and its first trial that held every margin was trial 282.

| row | kind | limit | predicted worst | where | margin |
|---|---|---|---|---|---|
| latency | binding | at most 500 ps | 439.6 ps | ss_cold, Vex 2 V | 12.1 % |
| jitter | binding | at most 20 ps | 0.50 ps | ss_cold, Vex 2 V | 97.5 % |
| dead_time | binding | at most 20 ns | 13.5 ns | ss_cold, Vex 2 V | 32.6 % |
| enable_to_armed | binding | at most 50 ns | 44.6 ns | ss_hot, Vex 2 V | 10.8 % |
| armed_current | binding | at most 10 uA | 8.96 uA | ff_hot | 10.4 % |
| sleep_current | stretch | at most 10 nA | 22.6 nA | tt | miss |
| latency_shift | stretch | at most 20 ps per 100 mV | 17.0 ps | ss_cold, Vex 3 V | 14.8 % |
| area | stretch | at most 600 um2 | 1399 um2 | | miss |
| anode_sense_max | own | at most 1.8 V | 1.37 V | ff_hot | 23.9 % |
| anode_recharge | own | at most 1.5 ns | 0.975 ns | ss_hot, Vex 2 V | 35.0 % |
| anode_added_capacitance | own | at most 30 fF | 27.5 fF | ff_hot | 8.5 % |
| sense_lag | own | at most 40 ps | 29.1 ps | fs_cold, Vex 2 V | 27.2 % |
| sense_max | own | at most 1.8 V | 1.37 V | ff_hot | 23.9 % |
| quench_hold | own | at least 3 ns | 4.28 ns | fs_cold, Vex 2 V | 42.6 % |
| holdoff_step | own | at least 5 % | 16.4 % | ss_cold | 228.6 % |
| thin_oxide_drain_max | own | at most 1.8 V | 1.62 V | fs_cold | 10.1 % |
| shifter_flip | check | at least 2 | 3.56 | ss_cold, Vex 2 V | |
| break_before_make | check | at least 0 ns | 0.33 ns | ff_cold, Vex 2 V | |
| reset_pulse | check | at least 0 ns | 0.064 ns | ff_hot, Vex 2 V | |

The stretch rows are printed and not held. The sleep current misses its 10 nA at tt because the discriminator's output PMOS, nine fingers at the timing path's 0.35 um, is off with vdd across it in sleep and leaks 22 nA; a 0.5 um length or a gated rail would cut that, at a cost in latency. The area misses its 600 um2 mostly in the control logic (82 unit devices) and the two level shifters, by an estimate that counts each thin-oxide device as a separate row. Neither is measured until the block's benches and layout exist.

## Second simulations

`tests/test_second_simulations.py` runs one short ngspice deck of each kind of predicted figure, built from the design point's own devices with the tables' junction areas, and holds each ratio of simulated to predicted within 0.7 to 1.4. The ratios below are from its run on this commit.

| figure | condition | simulated | predicted | ratio |
|---|---|---|---|---|
| discriminator delay | tt, Vex 2 V | 175.9 ps | 184 ps | 0.956 |
| discriminator threshold | tt | 0.6289 V | 0.6274 V | 1.002 |
| hold-off, code 7 | tt | 5.873 ns | 5.548 ns | 1.058 |
| hold-off, code 0 | tt | 59.61 ns | 59.44 ns | 1.003 |
| quench shifter rising edge | ss_cold | 303.5 ps | 294 ps | 1.032 |
| quench shifter falling edge | ss_cold | 59.3 ps | 66.2 ps | 0.895 |
| bias wake-up | fs_cold | 37.06 ns | 43.04 ns | 0.861 |
| discriminator vdd current, armed | ff_hot | 2400 nA | 2404 nA | 0.999 |
| anode stage vdd current, armed | ff_hot | 1.358 uA | 1.357 uA | 1.001 |
| recharge, anode bench | tt, Vex 2 V | 0.817 ns | 0.803 ns | 1.018 |

A shifter of one pull-down finger against four latch fingers, which the flip check rejects with a ratio of 0.15, does not flip at ss_cold in the same deck. The first runs of these decks found the shifter's rising edge at 2.3 times its equation and the hold-off's parts off by up to a factor of two in opposite directions. The equations above were fixed at those causes, the hand-off of drive between the two nodes of a stage and the three effects of the timer's start edge, and the design point was searched again.
