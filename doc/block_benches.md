# Block benches

Every binding row of the locked specification has a bench on `quench_frontend`, a plain ngspice deck under `benches/` that `signoff` runs at every locked corner and, where the row asks, at both excess biases. The block has no layout yet, so each row is judged on its schematic as the item ROW/schematic and stands open in `signoff/pending`. The decks run unchanged on the extracted netlist once the layout lands. The jitter bench has its own note, `doc/jitter_bench.md`, and the cell benches and the functional bench are in `doc/cell_benches.md`.

## Set-up

Every bench instances the whole block with the detector model of `benches/spad.sp` on the anode and the array periphery's PMOS mirror on `ibias` (review R10), with `dt` at 7 unless it says otherwise.

With `en` held at vdd, the operating point is the armed idle state at every corner. The benches that need no wake-up start there, and a nodeset on `start` and `armed` keeps the hold-off latch released and the armed latch set where the netlist alone would leave them open. The detector needs a step near 10 ps while the avalanche runs, so a PULSE source on a spare node puts breakpoints every 5 to 25 ps around each avalanche, and the rest of a run takes a coarser step. Each bench states its step where it sets one.

Every figure assumes `en` driven with edges of 100 ps, as every bench drives it; `en` loads its driver with 85 fF. That is the sizer's capacitance of the `en` net at ff_hot, the largest over the corners, with its wire estimate of 18 fF. A slower driver delays the wake-up pulse and the arming, which count against enable_to_armed. `en` must stay low for at least 6 ns. The functional bench's fourth run holds that time at every corner (rows function_short_sleep_out_edges and function_short_sleep_latency). Shorter low times from the armed idle state can leave the block disarmed until the next longer sleep, or raise `out` with no avalanche.

Each bench prints the highest sense-node voltage it sees, and each bench that moves the shifters prints the highest drain of the six thin-oxide pull-downs under their cascodes, the input pull-downs and the park branches, both over the whole run with the edges included. These figures are judged at the configuration's gmin of 1e-15. The current and dead-time benches repeat their longest parked state at 1e-18 and print the change.

## Benches

| bench | what it runs | figures with rows |
|---|---|---|
| `latency.sp` | from the armed idle state, one avalanche at 100 ps, over 3 ns at a 5 ps step; a second, armed discriminator swept on its own gives the threshold | latency, sense lag at the threshold, highest sense node; the latency row's 40-sample Monte Carlo |
| `deadtime.sp` | at dt = 7 from the armed idle state, one avalanche over a 40 ns window, or 100 ns when the block has not re-armed by then; a second avalanche at the re-armed instant; an avalanche at 25, 50 and 75 % of the reset pulse in three more runs | dead time, quench hold, the second avalanche's latency and hold-off, re-arming after each case, the time to re-arm after an avalanche in the reset pulse, sense and drain maxima with their change at gmin 1e-18 |
| `enable.sp` | the block goes to sleep from the armed state and wakes 60 ns later, at dt = 7 and at dt = 0; each code runs again with an avalanche at the armed instant | en to armed, the avalanche's latency, `out` from `en` rising until armed, sense and drain maxima |
| `current.sp` | wakes the block with no avalanche, holds it armed for 1 ms and lets `en` fall | currents into vdd, vq and `ibias` 1 us after arming and 1 us after `en` falls, sense and drain maxima and their change at gmin 1e-18 |
| `supply.sp` | from the armed idle state, vdd, `en` and `dt` step by 100 mV up or down 2 ns before the avalanche, against a run with no step, each run at the latency bench's step of 5 ps | latency shift, sense and drain maxima |
| `jitter.sp` | 64 avalanches in windows of under 1 ns with `trrandom` sources sized from the discriminator's `.noise` density | jitter and its window count, sense and drain maxima |
| `sleep_entry.sp` | from the armed idle state, one avalanche at 1 ns and `en` falling at the start, the middle and the end of its reset pulse, in three runs of 100 ns of sleep after the fall; then three runs with `en` low throughout, from the quench latch, the reset latch or both set wrong by `.ic` | the current from vq, the anode and both switch gates over the last 20 ns of each sleep, the reset switch opening to the quench switch closing after each fall of `en`, sense and drain maxima |

The sleep-entry bench places the falls of `en` from a first run with the same avalanche and no fall. Its shifter latches start from `.ic`, in the armed state in the runs with an avalanche and in each wrong state in the runs asleep from the start, so that no run rests on the state that the operating point happens to find. The limit of 1 uA on the current from vq is a tenth of the armed current's limit: a parked block draws only leakage, nanoamperes, and one conducting switch draws tens of microamperes.

The enable bench takes the armed instant as the later of the anode below 10 % of Vex and both nbias and vcas within 2 % of their armed levels, which is the plan's definition with vcas added. Its first run of each code stops 100 ns after `en` rises, twice the limit, so that a slow wake-up shows as a number. The dead-time bench's instants are the anode below 10 % of Vex and the reset gate falling through vq / 2, and its later runs take their avalanches' instants from the first. An avalanche in the reset pulse re-arms the block at the later of those two instants after the second reset pulse, the one that follows its own quench and hold-off. Each of those runs lasts at least 2 ns past the limit of deadtime_recharge_rearm from its avalanche, and a run that does not re-arm prints its end. An instant of the first avalanche that its last run did not reach prints as none. The current bench runs at a free step while the block sits still, with breakpoints every 200 ps for 60 ns after `en` rises and every 25 ps for 3 ns after it falls, because the wake pulse is lost at a coarser step at ff_cold. It integrates with Gear's method, since the trapezoidal rule made the pin currents ring at a 1 ns step.

## Own rows

Own rows of a bench take its name as a prefix, which the locked pending list allows while they are open.

| row | limit | holds |
|---|---|---|
| sense_lag | at most 40 ps | the anode's crossing of the threshold to the sense node's (review R1) |
| sense_max and sense_max_* | at most 1.8 V | the highest sense node in each bench |
| thin_oxide_drain_max_* | at most 1.8 V | the highest thin-oxide drain under a cascode in each bench |
| sense_max_convergence, deadtime_sense_convergence, current_drain_convergence, deadtime_drain_convergence | at most 10 mV | the change of those maxima at gmin 1e-18 |
| quench_hold | at least 3 ns | the anode within 0.1 V of vq after the quench (second-review case 1) |
| deadtime_rearm_latency, deadtime_rearm_hold, deadtime_rearm_rearmed | at most 500 ps, at least 0.95, at least 1 | a second avalanche at the re-armed instant meets the latency row, holds the quench as long as the first and re-arms (second-review case 2) |
| deadtime_recharge_quench_25, _50, _75 and deadtime_recharge_rearmed_25, _50, _75 | at least 1 | an avalanche during the reset pulse starts a new quench and the block re-arms (review R4) |
| deadtime_recharge_rearm | at most 20 ns | the longest time from an avalanche at 25, 50 or 75 % of the reset pulse to the block re-armed after the quench it starts, the dead-time row's limit |
| enable_latency | at most 500 ps | an avalanche at the armed instant meets the latency row (review R3) |
| enable_out_before_armed | at most 0.1 | `out` over vdd from `en` rising until armed (review R3) |
| jitter_distinct_crossings | at least 64 | no two windows of the jitter bench give the same crossing (review R6) |
| function_sleep_entry_vq, function_sleep_entry_parked | at most 1 uA, at least 3.2 V | every sleep of the sleep-entry bench parks the anode within 0.1 V of vq and draws no more from vq than leakage (finding F7) |
| function_sleep_entry_quench_gate, function_sleep_entry_reset_gate | at most 0.33 V each | in those sleeps both switch gates follow their logic inputs, the quench switch on and the reset switch off |
| function_sleep_entry_break | at least 0 ns | after `en` falls in the reset pulse, the reset gate is below 0.5 V before the quench gate is 0.5 V below vq |

## Checks

`make check-sleep` renders `templates/sleep.sp.j2` at tt with the committed netlists. It starts from the armed idle state, lets `en` fall and reads the current into `ibias` from the periphery mirror and the sum into the vdd, vq and `ibias` pins 1 us later. Each must stay below 100 nA, a tenth of the bias (review R10). The check fails with "the bias branch conducts in sleep" when either is over the limit, and it fails when the block was not armed before or not parked when read, or when ngspice, a netlist or a figure is missing or unreadable. `make check-noise` is described in `doc/jitter_bench.md`. CI runs both before the sizer.

## Faults

Each fault is a patch under `tests/faults/` that `signoff` applies to a copy of the project. The patches change the design point and the netlists rendered from it together, and `tests/test_faults.py` holds that the patched copy renders the netlists it holds.

| fault | patch | caught by |
|---|---|---|
| holdoff_reference_wide | the hold-off reference Xreference of the bias cell with ten fingers in place of one | spec:dead_time |
| cascode_fifth | the anode stage's native cascode with one finger in place of five, with the design-point reader's multiple-of-five rule lifted | spec:sense_lag |
| powerdown_stuck_on | the power-down transmission gate's NMOS gate on vdd and PMOS gate on vss, in the bias cell's template and netlist | make check-sleep |

`tests/test_sleep_entry_bench.py` applies one more patch, park_gate_grounded, which puts the gate of the park branch's pull-down on vss in the level shifter's design point and netlist, and runs the sleep-entry bench on it at ss_cold, where the latches set wrong by `.ic` must then stay wrong.

## Results

`signoff run` on the design point that `make size` gave on commit dff14a2 judged every row on the schematic. The block has no layout, so every row below stands open in `signoff/pending` whatever its value.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| latency | at most 500 ps | 438.2 ps | ss_cold, Vex 2 V | 12.4 % |
| latency_3sigma_slow | at most 500 ps | 470.4 ps | ss_cold, Vex 2 V, 40 samples | 5.9 % |
| jitter | at most 20 ps | 0.410 ps | sf_hot, Vex 2 V | 97.9 % |
| latency_sigma | at most 25 ps | 4.80 ps | tt, Vex 2 V, 40 samples | 80.8 % |
| dead_time | at most 20 ns | 15.92 ns | ss_cold, Vex 2 V | 20.4 % |
| enable_to_armed | at most 50 ns | 45.9 ns | ss_cold, Vex 2 V | 8.1 % |
| armed_current | at most 10 uA | 8.69 uA | ff_hot | 13.1 % |
| sleep_current (stretch) | at most 10 nA | 31.5 nA | tt | missed |
| latency_shift (stretch) | at most 20 ps per 100 mV | 28.0 ps | ss_cold, Vex 2 V, vdd from 1.08 V down to 0.98 V | missed |
| sense_lag | at most 40 ps | 23.7 ps | ss_hot, Vex 2 V | 40.8 % |
| sense_max and sense_max_* | at most 1.8 V | 1.688 V | ff_hot, Vex 3 V, dead-time bench | 6.2 % |
| sense_max_convergence, deadtime_sense_convergence | at most 10 mV | 0.106 mV | ff_cold, Vex 3 V, dead-time bench | |
| quench_hold | at least 3 ns | 3.98 ns | ff_hot, Vex 2 V | 32.7 % |
| thin_oxide_drain_max_enable | at most 1.8 V | 1.529 V | ff_hot, Vex 3 V | 15.0 % |
| thin_oxide_drain_max_supply | at most 1.8 V | 1.761 V | fs_cold, Vex 3 V | 2.2 % |
| thin_oxide_drain_max_jitter | at most 1.8 V | 1.531 V | fs_cold, Vex 3 V | 14.9 % |
| thin_oxide_drain_max_current | at most 1.8 V | 1.492 V | fs_cold | 17.1 % |
| thin_oxide_drain_max_deadtime | at most 1.8 V | 1.742 V | fs_cold, Vex 2 V | 3.2 % |
| thin_oxide_drain_max_sleep_entry | at most 1.8 V | 1.710 V | fs_cold | 5.0 % |
| current_drain_convergence, deadtime_drain_convergence | at most 10 mV | 3.16 mV | fs_cold, Vex 3 V, dead-time bench | |
| deadtime_rearm_latency | at most 500 ps | 460.8 ps | ss_cold, Vex 2 V | 7.8 % |
| deadtime_rearm_hold | at least 0.95 | 1.0008 | ss_cold, Vex 3 V | |
| deadtime_recharge_rearm | at most 20 ns | 18.75 ns | ss_cold, Vex 2 V | 6.2 % |
| deadtime_rearm_rearmed, deadtime_recharge_quench_*, deadtime_recharge_rearmed_* | at least 1 | 1 | every condition | |
| enable_latency | at most 500 ps | 451.1 ps | ss_cold, Vex 2 V | 9.8 % |
| enable_out_before_armed | at most 0.1 | 0.0055 | ff_hot, Vex 2 V | |
| jitter_distinct_crossings | at least 64 | 64 | every condition | |
| function_sleep_entry_vq | at most 1 uA | 4.6 nA | sf_hot | |
| function_sleep_entry_parked | at least 3.2 V | 3.300 V | every corner | |
| function_sleep_entry_quench_gate, function_sleep_entry_reset_gate | at most 0.33 V | 3.4 uV | ff_hot and fs_cold | |
| function_sleep_entry_break | at least 0 ns | 1.30 ns | ff_cold | |

The latency shift misses with 28.0 ps at ss_cold, Vex 2 V, for the step from 1.08 V down to 0.98 V, below the specified supply range; the step up to 1.18 V gives 16.3 ps in the same run.

The avalanche at 25 % of the reset pulse gives the longest time to re-armed at every condition, 2.83 ns above the dead time at ss_cold, Vex 2 V, because the second quench waits for the rest of the pulse and the pulse outlasts the recharge there by 3.3 ns (finding F15).

In the sleep-entry bench the reset switch opens first after every fall of `en`, by 3.65 to 4.45 ns at ss_cold and 1.30 ns at ff_cold, the shortest. Every sleep ends with the anode at vq and both switch gates within a few microvolts of vss, whether `en` fell at the start, the middle or the end of the reset pulse or the block started asleep with a latch set wrong. On the design point before the park branches, the same bench drew 863.6 uA from vq at ss_cold and 924.7 uA at fs_cold with `en` falling at the start of the pulse, and a latch set wrong stayed wrong at both corners (commit 7814e94).

The drain rows are met with the shifter cascodes at fifteen fingers. The spike that finding F10 describes, the off pull-down's gate lifting its drain through the gate-drain capacitance as it rises, is still there and leaves 2.0 % at fs_cold in the supply bench, whose 5 ps step resolves it.

The highest sense node rose from 1.345 to 1.684 V with the sense pull-up off in the armed idle state (finding F13). With the pull-up on the armed flag alone, off in the hold-off as well, the dead-time bench at ff_cold gave 1.76 V and a change of 35 mV at gmin 1e-18, which the NOR on `detect` removes.

The faults were all caught in the same run.

| fault | caught by | figure |
|---|---|---|
| holdoff_reference_wide | spec:dead_time | 42.2 to 56.8 ns, outside at all 14 conditions |
| cascode_fifth | spec:sense_lag | 53.6 to 100.6 ps, outside at all 14 conditions |
| powerdown_stuck_on | make check-sleep | exit 2 with "the bias branch conducts in sleep" |

## Prediction

The bench figures at tt and ss_cold from the same run, set beside the sizer's equations on the schematic's wiring for the committed design point, which is the wiring these benches simulate. The simulated figures are read from that run's `spec/values.csv` and the predicted ones computed with `kotsa.equations`. The bench tests hold dead time, quench hold, hold-off, the control's edges, latency and the latency shift within 0.85 to 1.15 at tt and ss_cold, and the other figures within 0.7 to 1.4, or 0.6 to 1.6 for jitter, and keep each ratio outside as a listed miss.

| figure | condition | simulated | predicted | ratio |
|---|---|---|---|---|
| latency, ps | tt, Vex 2 V | 356.4 | 351.7 | 1.01 |
| latency, ps | tt, Vex 3 V | 271.3 | 267.2 | 1.02 |
| sense lag, ps | tt, Vex 2 V | 17.23 | 19.91 | 0.87 |
| sense lag, ps | tt, Vex 3 V | 16.7 | 19.91 | 0.84 |
| jitter, ps | tt, Vex 2 V | 0.233 | 0.2929 | 0.80 |
| jitter, ps | tt, Vex 3 V | 0.1745 | 0.1838 | 0.95 |
| dead time, ns | tt, Vex 2 V | 9.651 | 8.983 | 1.07 |
| dead time, ns | tt, Vex 3 V | 9.571 | 8.897 | 1.08 |
| quench hold, ns | tt, Vex 2 V | 4.711 | 4.098 | 1.15 |
| quench hold, ns | tt, Vex 3 V | 5.065 | 4.477 | 1.13 |
| avalanche in the pulse to re-armed, ns | tt, Vex 2 V | 11.02 | 10.44 | 1.05 |
| avalanche in the pulse to re-armed, ns | tt, Vex 3 V | 10.47 | 10.35 | 1.01 |
| en to armed, ns | tt, Vex 2 V | 36.53 | 39.08 | 0.93 |
| en to armed, ns | tt, Vex 3 V | 36.53 | 39.01 | 0.94 |
| latency shift, ps | tt, Vex 2 V | 5.935 | 4.367 | 1.36 |
| latency shift, ps | tt, Vex 3 V | 6.37 | 4.364 | 1.46 |
| armed current, uA | tt | 3.648 | 3.684 | 0.99 |
| sleep current, nA | tt | 31.45 | 30.81 | 1.02 |
| latency, ps | ss_cold, Vex 2 V | 438.1 | 428.6 | 1.02 |
| latency, ps | ss_cold, Vex 3 V | 341.9 | 331.8 | 1.03 |
| sense lag, ps | ss_cold, Vex 2 V | 15.76 | 18.7 | 0.84 |
| sense lag, ps | ss_cold, Vex 3 V | 15.57 | 18.7 | 0.83 |
| jitter, ps | ss_cold, Vex 2 V | 0.4086 | 0.5285 | 0.77 |
| jitter, ps | ss_cold, Vex 3 V | 0.2225 | 0.3522 | 0.63 |
| dead time, ns | ss_cold, Vex 2 V | 15.92 | 14.48 | 1.10 |
| dead time, ns | ss_cold, Vex 3 V | 15.83 | 14.39 | 1.10 |
| quench hold, ns | ss_cold, Vex 2 V | 7.598 | 6.662 | 1.14 |
| quench hold, ns | ss_cold, Vex 3 V | 7.955 | 7.033 | 1.13 |
| avalanche in the pulse to re-armed, ns | ss_cold, Vex 2 V | 18.75 | 17.26 | 1.09 |
| avalanche in the pulse to re-armed, ns | ss_cold, Vex 3 V | 17.65 | 17.11 | 1.03 |
| en to armed, ns | ss_cold, Vex 2 V | 45.94 | 43.79 | 1.05 |
| en to armed, ns | ss_cold, Vex 3 V | 45.94 | 43.72 | 1.05 |
| latency shift, ps | ss_cold, Vex 2 V | 28.02 | 23.89 | 1.17 |
| latency shift, ps | ss_cold, Vex 3 V | 27.64 | 23.96 | 1.15 |
| armed current, uA | ss_cold | 2.512 | 2.797 | 0.90 |

Three kinds of ratio lie outside 0.85 to 1.15. The quench hold at tt, 1.15, sits at the band's edge, since the hold-off at code 7 runs about 1.17 times its equation in the timer's bench at tt and the quench hold takes the whole of that error.

- Latency shift at tt, 1.36 and 1.46, and at ss_cold, Vex 2 V, 1.17. On an ideal sense ramp the equation's output stage moves less with vdd than the bench's, and its sense lag grows faster with vdd (section Latency shift). The output PMOS of eleven fingers carries more of the latency than the eight of the point that section measured.
- Jitter at tt, Vex 2 V, 0.80, and at ss_cold, 0.63 and 0.77, and sense lag at 0.83 to 0.87. The sizer's jitter takes the first stage's noise over a bandwidth of 1 / (4 t), while the bench's sources hold one value for a step that at ss_cold outlasts the window (`doc/jitter_bench.md`). The sense lag's equation takes the cascode's conductance at the threshold for the whole ramp.

## Latency shift

The latency shift is a difference of terms that each move by 4 to 30 ps per 100 mV, so its equation has to get each term's dependence on vdd. In the supply bench at tt, Vex 2 V, the step down adds 8.1 ps to the latency. The time to threshold gives -5.8 ps of that, the sense lag -0.6 ps, the first stage 5.2 ps and the output stage 9.3 ps.

The earlier equation missed for three reasons.

- The output stage integrated the output NMOS's current while `out` sat at vss, where the NMOS carries none. That charge, 5.7 fC at tt, grew with vdd and cancelled most of the PMOS's gain. At tt the stage moved by 2 and 6 ps per 100 mV up and down where the bench's moves by 7 and 9 ps. Both stages also counted time in 2 ps steps, as large as the effect.
- Past the threshold the sense node falls behind the anode, because the cascode runs out of gate drive as the node rises. The cascode's own gate charge lifts vcas by about 85 mV during the avalanche at tt, which helps it. With an ideal sense ramp the discriminator takes 171 ps at tt and 237 ps at ss_cold, and in the block 209 ps and 305 ps. The slower edge makes both stages depend more on vdd, most of all at ss_cold. With 1 pF on vcas in a scratch copy of the block, the latency grew by 13 ps at tt and 38 ps at ss_cold.
- The step reaches the anode before the avalanche does. The keeper's gate on `en` and the input PMOS's source on vdd move the idle anode by 4 mV at once, and vcas moves by 6 to 11 mV. Both settle over nanoseconds, so neither is at its static level 2 ns later. At ss_cold the step down leaves vcas 12 mV above its static level, which takes about 4 ps off the shift.

The detection equation in `doc/sizing.md` takes in each of these. With an ideal sense ramp at 1.1 to 1.3 V at tt and 0.98 to 1.18 V at ss_cold, it gives the first stage within 4 % of the simulated one and the output stage within 9 %, both short.

The bench took its own figure at a step of up to 50 ps, because the PULSE breakpoints did not hold it near 5 ps. At that step the output edge moved by up to 6 ps and the shift at tt read 8.80 ps. At steps of 5, 2 and 1 ps the shift is 8.08 ps at tt and 36.84 ps at ss_cold to within 0.02 ps, and the run without a step repeats the latency bench's 366.1 and 459.7 ps. The bench now runs at 5 ps, which costs about 9 s of CPU at tt against 3 s before. The finer step also resolves the quench shifter's drain spike of finding F10, which now reads 1.840 V at fs_cold, Vex 2 V, and 1.842 V at Vex 3 V, against 1.764 V before. The row thin_oxide_drain_max_supply therefore misses at fs_cold as well.

The figures below are from `signoff sim` on the working tree of eq-shift based on b83751e. The predictions are those of the committed design point on the schematic, before this change and after it, each set beside the same simulated figure.

| figure | condition | simulated | predicted before | ratio before | predicted | ratio |
|---|---|---|---|---|---|---|
| latency shift, ps | tt, Vex 2 V | 8.08 | 2.93 | 2.76 | 6.30 | 1.28 |
| latency shift, ps | ss_cold, Vex 2 V | 36.84 | 12.36 | 2.98 | 33.73 | 1.09 |
| latency, ps | tt, Vex 2 V | 366.1 | 350.3 | 1.05 | 359.1 | 1.02 |
| latency, ps | tt, Vex 3 V | 283.0 | 260.0 | 1.09 | 276.6 | 1.02 |
| latency, ps | ss_cold, Vex 2 V | 459.7 | 411.1 | 1.12 | 447.4 | 1.03 |
| latency, ps | ss_cold, Vex 3 V | 363.5 | 304.8 | 1.19 | 350.9 | 1.04 |
| discriminator delay, ps | tt, Vex 2 V | 200.6 | 192.0 | 1.04 | 201.2 | 1.00 |
| discriminator delay, ps | tt, Vex 3 V | 157.9 | 148.0 | 1.07 | 163.4 | 0.97 |
| discriminator delay, ps | ss_cold, Vex 2 V | 285.5 | 262.0 | 1.09 | 293.9 | 0.97 |
| discriminator delay, ps | ss_cold, Vex 3 V | 225.7 | 200.0 | 1.13 | 241.3 | 0.94 |

The bench tests hold the latency and the latency shift within 0.85 to 1.15 at tt and ss_cold, Vex 2 V. The shift at tt stays outside as a listed miss. With static supplies the equation gives 8.4 ps there against the simulated 9.6 ps. Its output stage moves 16 % less with vdd than the simulated one, and its sense lag grows by 1.2 ps per 100 mV where the simulated one grows by 0.6 ps.

## Time

The whole `signoff run` of commit 3271453 took 6 min 56 s on eight cores and 47 min of CPU. A jitter run of 64 windows takes 22 to 29 s of CPU now that its source step follows the noise band (`doc/jitter_bench.md`), and the 14 jitter runs of `signoff sim` on commit 7d1f07b took 5 min 9 s of CPU together. A supply run takes about 9 s at its 5 ps step. The whole `signoff run` of the design point of commit 355056c took 5 min 32 s on six cores and 30 min of CPU, of which the sleep-entry bench took about 14 s of CPU a corner. `.ci/run` prints each stage's time and sign-off's own CPU.
