# Block benches

Every binding row of the locked specification has a bench on `quench_frontend`, a plain ngspice deck under `benches/` that `signoff` runs at every locked corner and, where the row asks, at both excess biases. The block has no layout yet, so each row is judged on its schematic as the item ROW/schematic and stands open in `signoff/pending`. The decks run unchanged on the extracted netlist once the layout lands. The jitter bench has its own note, `doc/jitter_bench.md`, and the cell benches and the functional bench are in `doc/cell_benches.md`.

## Set-up

Every bench instances the whole block with the detector model of `benches/spad.sp` on the anode and the array periphery's PMOS mirror on `ibias` (review R10), with `dt` at 7 unless it says otherwise.

With `en` held at vdd, the operating point is the armed idle state at every corner. The benches that need no wake-up start there, and a nodeset on `start` and `armed` keeps the hold-off latch released and the armed latch set where the netlist alone would leave them open. The detector needs a step near 10 ps while the avalanche runs, so a PULSE source on a spare node puts breakpoints every 5 to 25 ps around each avalanche, and the rest of a run takes a coarser step. Each bench states its step where it sets one.

Each bench prints the highest sense-node voltage it sees, and each bench that moves the shifters prints the highest drain of the four thin-oxide pull-downs under their cascodes, both over the whole run with the edges included. These figures are judged at the configuration's gmin of 1e-15. The current and dead-time benches repeat their longest parked state at 1e-18 and print the change.

## Benches

| bench | what it runs | figures with rows |
|---|---|---|
| `latency.sp` | from the armed idle state, one avalanche at 100 ps, over 3 ns at a 5 ps step; a second, armed discriminator swept on its own gives the threshold | latency, sense lag at the threshold, highest sense node; the latency row's 40-sample Monte Carlo |
| `deadtime.sp` | at dt = 7 from the armed idle state, one avalanche over a 40 ns window, or 100 ns when the block has not re-armed by then; a second avalanche at the re-armed instant; an avalanche at 25, 50 and 75 % of the reset pulse in three more runs | dead time, quench hold, the second avalanche's latency and hold-off, re-arming after each case, sense and drain maxima with their change at gmin 1e-18 |
| `enable.sp` | the block goes to sleep from the armed state and wakes 60 ns later, at dt = 7 and at dt = 0; each code runs again with an avalanche at the armed instant | en to armed, the avalanche's latency, `out` from `en` rising until armed, sense and drain maxima |
| `current.sp` | wakes the block with no avalanche, holds it armed for 1 ms and lets `en` fall | currents into vdd, vq and `ibias` 1 us after arming and 1 us after `en` falls, sense and drain maxima and their change at gmin 1e-18 |
| `supply.sp` | from the armed idle state, vdd, `en` and `dt` step by 100 mV up or down 2 ns before the avalanche, against a run with no step | latency shift, sense and drain maxima |
| `jitter.sp` | 64 avalanches in windows of under 1 ns with `trrandom` sources sized from the discriminator's `.noise` density | jitter and its window count, sense and drain maxima |

The enable bench takes the armed instant as the later of the anode below 10 % of Vex and both nbias and vcas within 2 % of their armed levels, which is the plan's definition with vcas added. Its first run of each code stops 100 ns after `en` rises, twice the limit, so that a slow wake-up shows as a number. The dead-time bench's instants are the anode below 10 % of Vex and the reset gate falling through vq / 2, and its later runs take their avalanches' instants from the first. The current bench runs at a free step while the block sits still, with breakpoints every 200 ps for 60 ns after `en` rises and every 25 ps for 3 ns after it falls, because the wake pulse is lost at a coarser step at ff_cold. It integrates with Gear's method, since the trapezoidal rule made the pin currents ring at a 1 ns step.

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
| enable_latency | at most 500 ps | an avalanche at the armed instant meets the latency row (review R3) |
| enable_out_before_armed | at most 0.1 | `out` over vdd from `en` rising until armed (review R3) |
| jitter_distinct_crossings | at least 64 | no two windows of the jitter bench give the same crossing (review R6) |

## Checks

`make check-sleep` renders `templates/sleep.sp.j2` at tt with the committed netlists. It starts from the armed idle state, lets `en` fall and reads the current into `ibias` from the periphery mirror and the sum into the vdd, vq and `ibias` pins 1 us later. Each must stay below 100 nA, a tenth of the bias (review R10). The check fails with "the bias branch conducts in sleep" when either is over the limit, and it fails when the block was not armed before or not parked when read, or when ngspice, a netlist or a figure is missing or unreadable. `make check-noise` is described in `doc/jitter_bench.md`. CI runs both before the sizer.

## Faults

Each fault is a patch under `tests/faults/` that `signoff` applies to a copy of the project. The patches change the design point and the netlists rendered from it together, and `tests/test_faults.py` holds that the patched copy renders the netlists it holds.

| fault | patch | caught by |
|---|---|---|
| holdoff_reference_wide | the hold-off reference Xreference of the bias cell with ten fingers in place of one | spec:dead_time |
| cascode_fifth | the anode stage's native cascode with one finger in place of five, with the design-point reader's multiple-of-five rule lifted | spec:sense_lag |
| powerdown_stuck_on | the power-down transmission gate's NMOS gate on vdd and PMOS gate on vss, in the bias cell's template and netlist | make check-sleep |
