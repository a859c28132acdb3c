# Cell benches

Each cell of `quench_frontend` other than the control logic has a bench of its own on its schematic, and the whole block has a functional bench. The benches are plain ngspice decks under `benches/`, run by `signoff` at every locked corner, and their rows are the project's own rows in `signoff/quench_frontend.toml`. No cell but `anode_stage` has a layout yet, so each row is judged on the schematic as the item ROW/schematic and stands open in `signoff/pending` until the layout exists. The benches run unchanged on the extracted netlists once the layouts land.

Every bench that needs `ibias` takes it from a pfet_01v8_lvt mirror from vdd fed by a 1 uA reference, as the array periphery would give it (review R10). The gates that drive a cell in the block are drawn in its bench from kit devices at the same sizes, so that the input edges are those of the block.

## Benches

| bench | cell | what drives and loads the cell | figures with rows |
|---|---|---|---|
| `discriminator.sp` | discriminator | the detector model on an anode stage, vcas from the bias cell, the control's detect inverter on `detect_b` and 10 fF on `out`; a DC sweep of the sense node | threshold, delay at Vex 2 V and 3 V, `out` with the armed flag low |
| `level_shifter.sp` | level_shifter | both shifters on the switch gates of one anode stage with 0.2 pF on the anode, vcas from the bias cell, inputs from gates of three unit gates' drive, `park` from a unit inverter on `en` | the delay of each switch-gate edge, the flip of both latches in every state, the highest drain of the six thin-oxide pull-downs under a cascode and its change at gmin 1e-18 |
| `holdoff.sp` | holdoff_timer | nbias from the bias cell, `start` from a NAND2 of four unit gates' drive in a latch with the timer's `expired`, the control's loads on `expired` | hold-off at every code from 7 to 0, the least step between codes, the precharge, `expired` held high in sleep |
| `holdoff_mismatch.sp` | holdoff_timer | as in `holdoff.sp`, with `en` high throughout, `dt` at 0 and one set pulse, over a 1 us window on each of 20 mismatch samples at ff_hot, ss_hot and sf_hot | the hold-off at code 0 on every sample |
| `bias.sp` | bias | the timer's mirror legs on nbias, the anode stage's cascode and four shifter cascodes on vcas, `en_b` from a unit inverter | wake-up, nbias and vcas in sleep, the pin current armed and asleep |
| `function.sp` | quench_frontend | the whole block with the detector model at Vex 3 V and `dt` at 7, in four runs | see below |

## Functional bench

The first run wakes the block at 10 ns and fires one avalanche at 100 ns. The second repeats it, fires a second avalanche halfway through the first one's reset pulse (review R4), fires a third one with `en` falling halfway through its hold-off, and wakes the block again. The third run fires an avalanche during the wake recharge, before the armed flag rises, and lets `en` fall in the armed idle state. The fourth run wakes the block, lets `en` fall at 100 ns from the armed idle state for 6 ns, the shortest low time that the documents allow, and fires one avalanche 80 ns after `en` returns. The later three runs take their instants from the first, so that each case lands where it is meant to at every corner, and they run at a 50 ps step cap because they judge states rather than instants. The fourth run finds `out`'s rising edge between samples, so its latency carries no error of the step.

| row | holds |
|---|---|
| function_parked_before_wake | the anode within 0.1 V of vq before `en` rises, from the operating point |
| function_out_before_armed_ratio | `out` below half of vdd from `en` rising until the armed flag (review R3) |
| function_out_edges | one rising edge of `out` for one avalanche |
| function_break, function_wake_break | the quench gate within 0.5 V of vq before the reset gate reaches 0.5 V, after an avalanche and at the wake-up |
| function_rearmed | `out` low and the anode below 10 % of Vex at the end of the first run |
| function_recharge_avalanche_quench, function_recharge_avalanche_rearmed | the avalanche during the reset pulse starts a new quench, and the block re-arms after it |
| function_sleep_from_holdoff, function_rewake_rearmed | `en` falling in a hold-off parks the anode with `out` and the armed flag low, and the block wakes again |
| function_wake_avalanche_out_ratio, function_wake_avalanche_out_edges, function_wake_avalanche_rearmed | an avalanche during the wake recharge raises `out` once, after the armed flag, and the block re-arms |
| function_sleep_from_armed | `en` falling in the armed idle state parks the anode with `out` and the armed flag low |
| function_short_sleep_out_edges | no rising edge of `out` from `en` falling for 6 ns until the avalanche that follows |
| function_short_sleep_latency | that avalanche raises `out` within 500 ps, the latency row's limit |

The figures without rows are compared with the sizer's prediction at tt in `tests/test_function.py`: the latency, the onset to the anode re-armed, the reset pulse, `en` to the armed flag, and the width of `out` against the bench's own instants.

## Results

The worst value of each row from `signoff run` on the schematic of the design point that `make size` gave on commit dff14a2, at every corner and, for the discriminator's delay, at both excess biases.

| row | limit | worst | where | status |
|---|---|---|---|---|
| discriminator_threshold | 0.2 to 0.5 V | 0.694 V | fs_cold | missed at six corners |
| discriminator_delay | at most 200 ps | 242.6 ps | ss_cold, Vex 2 V | missed at two conditions |
| discriminator_out_unarmed | at most 0.1 | 0.0024 | ff_hot | met |
| level_shifter_quench_fall | at most 1.5 ns | 0.419 ns | ss_cold | met |
| level_shifter_quench_rise | at most 1.5 ns | 0.480 ns | ss_hot | met |
| level_shifter_reset_rise | at most 2 ns | 0.424 ns | ss_hot | met |
| level_shifter_reset_fall | at most 2 ns | 0.400 ns | ss_cold | met |
| level_shifter_flipped | at least 1 | 1 | every corner | met |
| thin_oxide_drain_max | at most 1.8 V | 1.519 V | sf_hot | met |
| level_shifter_drain_convergence | at most 10 mV | 3.05 mV | fs_cold | met |
| holdoff_code7 | at most 8 ns | 6.01 ns | ss_cold | met |
| holdoff_step | at least 5 % | 15.8 % | ss_cold | met |
| holdoff_precharge | at most 3.5 ns | 2.80 ns | ss_cold | met |
| holdoff_sleep_expired | at least 1 | 1 | every corner | met |
| holdoff_code0_mismatch | at most 100 ns | 79.0 ns | ff_hot, sample 16 | met |
| bias_wakeup | at most 20 ns | 41.2 ns | ss_cold | missed at every corner |
| bias_vcas_sleep | at most 0.05 V | 3.8 uV | ff_hot | met |
| bias_nbias_sleep | at most 0.05 V | 6.6 uV | ff_hot | met |
| function_break | at least 0 ns | 0.35 ns | ff_cold | met |
| function_wake_break | at least 0 ns | 9.25 ns | fs_cold | met |
| every other function_* row | | | every corner | met |

The threshold and the delay of the discriminator miss because a lower threshold or a faster output stage costs armed current at ff_hot through the output PMOS, which the binding armed_current row holds first. The bias misses its wake-up because 1 uA charges the mirror gates on nbias before vcas follows, and the mirror into the vcas diode now carries two reference currents rather than three (finding F8). `doc/bias_wakeup_study.md` records the attempts on it. With vcas at vss in sleep, the native cascodes under the shifters' input pull-downs carry 3 to 6 uA per finger at ss and fs and -20 C against about 200 uA in a latch PMOS, so they cannot set a latch. Each shifter's park branch sets its output low instead, the reset shifter's as soon as `en` falls and the quench shifter's once `en_stretched` has fallen, so that the reset switch opens before the quench switch closes (finding F7 in `doc/design_review.rst`). The sleep-entry bench holds both from the reset pulse and from every wrong latch state (`doc/block_benches.md`).

The block's rows and their benches are in `doc/block_benches.md`.

The functional bench's figures without rows, from the run at commit 5808f48 on the earlier design point:

| corner | `en` to armed flag | latency | onset to anode re-armed | reset pulse | `out` high | break after the avalanche | break at the wake-up |
|---|---|---|---|---|---|---|---|
| tt | 24.3 ns | 284 ps | 8.6 ns | 2.20 ns | 9.0 ns | 0.63 ns | 6.79 ns |
| ss_hot | 28.0 ns | 367 ps | 11.2 ns | 3.60 ns | 12.1 ns | 1.19 ns | 7.68 ns |
| ss_cold | 31.6 ns | 373 ps | 13.2 ns | 4.05 ns | 14.2 ns | 1.30 ns | 27.32 ns |
| ff_hot | 19.4 ns | 233 ps | 7.6 ns | 1.44 ns | 7.9 ns | 0.35 ns | 14.19 ns |
| ff_cold | 21.4 ns | 235 ps | 7.3 ns | 1.37 ns | 7.5 ns | 0.35 ns | 6.15 ns |
| sf_hot | 24.1 ns | 291 ps | 10.0 ns | 3.15 ns | 10.8 ns | 0.95 ns | 14.85 ns |
| fs_cold | 24.6 ns | 300 ps | 7.9 ns | 1.65 ns | 8.2 ns | 0.46 ns | 6.06 ns |

At ss_cold the reset pulse ends 16.5 ns after the onset, later than the anode's re-arming, and the wake-up's break figure there starts from the released latch of the operating point.

## Prediction

Each cell bench's figures are set beside the sizer's equations for the same design point. Over the seven corners of the run at commit 5808f48, on the earlier design point, every ratio of bench to prediction lies within 0.78 and 1.41. The one outside the band of 0.7 to 1.4 is the hold-off at code 7 at ff_cold, 4.92 ns against 3.48 ns (1.41). The hold-off's ramp starts from the level the leg switches leave on their lower nodes, which the tables, taken at zero body bias for the LVT NMOS, put 0.06 to 0.13 V too high.

| figure | tt | ss_cold |
|---|---|---|
| discriminator threshold | 1.001 | 1.000 |
| discriminator delay, Vex 2 V | 1.006 | 1.107 |
| discriminator delay, Vex 3 V | 1.061 | 1.165 |
| quench gate falling | 0.994 | 0.903 |
| quench gate rising | 1.052 | 0.910 |
| reset gate rising | 1.234 | 1.113 |
| reset gate falling | 0.947 | 0.875 |
| thin-oxide drain maximum | 0.992 | 0.986 |
| hold-off, code 7 | 1.301 | 1.308 |
| hold-off, code 0 | 1.121 | 1.161 |
| hold-off step | 0.845 | 0.928 |
| precharge | 1.086 | 1.103 |
| bias wake-up | 1.015 | 1.164 |
| vcas armed | 0.985 | 0.953 |
| nbias armed | 0.999 | 0.993 |
