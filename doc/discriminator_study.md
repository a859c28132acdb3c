# Discriminator study

The discriminator turns the rise of the sense node into the rising edge of `out`. On the design of commit 438ed5e it is a skewed NAND of the sense node and the armed flag (input_n over armed_n, a weak input_p on the sense node, and armed_p) followed by an output inverter (buffer_n and buffer_p). The recharge phase disarms it, so armed_p releases detect_b while the reset switch recharges the anode. Both of its own rows miss on that design point: the threshold reaches 0.694 V at fs_cold against 0.2 to 0.5 V, and the delay 264.9 ps at ss_cold, Vex 2 V, against 200 ps, in the signoff run of commit 3271453's point that `signoff/pending` cited at that commit. A lower threshold needs a weaker pull-up on detect_b, and a shorter delay a stronger output PMOS. The output PMOS leaks with vdd across it while the block is armed, which costs armed current at ff_hot.

This study asks which of three discriminators meets both rows while armed_current holds, and what each costs in latency and its spread under mismatch, release, armed and sleep current, input noise and area. It is item 1 of issue 16. The script that ran it and wrote its tables is `kotsa/discriminator_study.py`, and its tests are in `tests/test_discriminator_study.py`.

## Candidates

| candidate | first stage | output stage | sized by |
|---|---|---|---|
| disarmed_nand | the skewed NAND of the committed topology | inverter, buffer_p at 0.35 or 0.5 um, 1 to 12 fingers | the sizer on `design/topology.yaml` |
| output_half_micron | as disarmed_nand | inverter, buffer_p at 0.5 um, 1 to 24 fingers | the sizer on a copy of the topology that differs only in those two size ranges |
| current_load | input_n over armed_n with input_p's gate on the bias cell's pbias, so that input_p is a current load; armed_p as before | as disarmed_nand | a sweep of the load's length and input_n_fingers, with every other size taken from disarmed_nand |

disarmed_nand is the committed topology sized by the sizer's search as `kotsa size` runs it (`kotsa.size.search`, 60 trials and 60 refinement steps, the seed of `kotsa/size.py`) on commit 438ed5e. `kotsa size` on that commit gives the same point, which differs from the committed `design/quench_frontend.yaml` in input_n_fingers (6 against 5), armed_p_fingers (3 against 2), shifter_pull_fingers (5 against 4), timing_capacitor_fingers (6 against 7) and break_stages (3 against 1). Its figures are therefore not those of `signoff/pending`.

output_half_micron lengthens the output PMOS, which the device tables give 48.5 nA per um of off current at ff_hot and 0.5 um against 636 nA at 0.35 um. The search starts buffer_p_fingers at 8, as the project's topology does.

current_load puts input_p's gate on pbias, the gate of the bias cell's PMOS mirror, so that it carries a fraction of the 1 uA reference that its length sets, rather than pulling up harder the lower the sense node sits. For this pbias becomes a port of the bias cell and of the discriminator in the candidate's copy, and the copies of `benches/discriminator.sp` and `benches/latency.sp` connect it. The latency bench's threshold probe takes a bias cell of its own on a second output of the periphery mirror. The sizer's equations model input_p as a PMOS on the sense node and cannot predict this load, so **current_load was not sized by the sizer**, unlike the other two. Its sizes are disarmed_nand's except for the load's length (1, 2, 4, 8 and 16 um, one 0.42 um finger) and input_n_fingers (8, 12, 16 and 24, with armed_n at twice that). Each of the 20 pairs ran in the discriminator bench at every corner and in the latency bench at ss_cold, both at Vex 2 V. The pair kept holds the latency row, then misses the fewest discriminator rows, then falls least short of them as a share of their limits. The sizer also played no part in buffer_p, armed_p or the reset pulse of this candidate.

## Method

The script writes each candidate's design point and renders its netlists into a scratch copy of the project under `build/study/CANDIDATE/`, with copies of `signoff/` and `benches/`. The committed `cells/` and `design/` are not touched. In that copy it runs `signoff sim signoff/quench_frontend.toml BENCH --schematic`, one call at a time with two corners at once (`-j 2`), and reads every figure from each run's log. A figure that a run did not print, or printed as anything but a finite number, stops the script. The one exception is a latency run in which the latency measure found no `out` edge and the quench gate never fell. The block did not fire inside the bench's 3 ns, and the script counts that run as a miss with no edge, which makes the mean and sigma of its samples unbounded.

| bench | conditions | figures |
|---|---|---|
| `discriminator.sp` | every corner, Vex 2 and 3 V | threshold, delay |
| `latency.sp` | ss_cold, Vex 2 and 3 V, the nominal run and 40 mismatch samples (`--samples 40`) | latency; the samples' mean, sigma over n - 1 as signoff gives it, mean plus three sigma, and the probe's threshold sigma |
| `current.sp` | ff_hot and tt | armed current, sleep current |
| `function.sp` | ss_cold, Vex 2 and 3 V | release, the functional rows |
| `kotsa.noise`, the deck of `make check-noise` | ss_cold | input-referred noise density over the deck's band |
| `kotsa.equations.area` | | area of every device row with the layout allowance |

The release is measured after the functional bench's first avalanche, from the reset gate rising through vq / 2 (reset_start) to `out` falling through vdd / 2 (the target instant of out_high_s). The tables also give how long before the reset pulse ends (reset_end) `out` falls. The noise figure is the `.noise` input-referred density averaged over the band the deck picks, which holds the output noise from 1 % to 95 % of its integral, and its RMS over that band. The deck drives the sense node from an ideal source, so the sense node's own kT/C is not in it. For current_load the deck's discriminator is a wrapper around the cell, a bias cell and the benches' periphery mirror, so the bias's noise reaches the load's gate.

For a figure with a row, the worst corner is the one of least margin under the row's limits, and for the threshold that is the nearer bound as a share of it. For a figure without a row, the worst is the greatest value. The candidates are ranked on these keys in turn, and the first key on which the chosen candidate differs from another is the figure that decided:

1. armed_current held at its worst corner.
2. The fewest other binding rows missed that the study measures, which are latency at ss_cold at both excess biases and latency_sigma over the 40 samples.
3. The fewest discriminator rows missed.
4. The least total shortfall of the two discriminator rows, each as a share of its limit, to 0.001.
5. The least latency mean plus three sigma at ss_cold, to 0.1 ps.

## Results

<!-- begin generated by kotsa.discriminator_study -->

The tables below were generated by `.venv/bin/python -m kotsa.discriminator_study` (stages size, sweep, simulate and write) on commit bf05197 of branch study, with `signoff sim signoff/quench_frontend.toml BENCH --schematic` in each candidate's scratch copy under build/study.

| candidate | input_n_fingers | input_p_fingers | input_p_length_um | armed_p_fingers | buffer_n_fingers | buffer_p_fingers | buffer_p_length_um | pulse_stages |
|---|---|---|---|---|---|---|---|---|
| disarmed_nand | 6 | 1 | 0.35 | 3 | 1 | 8 | 0.35 | 6 |
| output_half_micron | 3 | 3 | 0.5 | 4 | 2 | 11 | 0.5 | 6 |
| current_load | 8 | 1 | 1 | 3 | 1 | 8 | 0.35 | 6 |

| candidate | threshold worst (V) | delay worst, Vex 2 V (ps) | delay worst, Vex 3 V (ps) | latency at ss_cold (ps) | mean (ps) | sigma (ps) | mean + 3 sigma (ps) | release (ns) | armed current (uA) | sleep current at tt (nA) | input noise (nV/√Hz) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| disarmed_nand | 0.688 at fs_cold | 259.2 at ss_cold | 209.2 at ss_cold | 461.1 at Vex 2 V | 468.2 | 18.51 | 523.8 at Vex 2 V | 0.94 at Vex 3 V | 9.29 at ff_hot | 23.1 | 38.1 | 1565 |
| output_half_micron | 0.726 at fs_cold | 356.0 at ss_cold | 294.2 at ss_cold | 551.4 at Vex 2 V | no edge | no edge | no edge at Vex 2 V | 0.56 at Vex 3 V | 8.37 at ff_hot | 4.2 | 52.6 | 1525 |
| current_load | 0.612 at fs_cold | 260.7 at ss_hot | 211.7 at ss_hot | 463.3 at Vex 2 V | 470.5 | 18.91 | 527.2 at Vex 2 V | 1.06 at Vex 3 V | 9.31 at ff_hot | 23.2 | 51.3 | 1580 |

| candidate | Vex (V) | latency (ps) | least sample (ps) | greatest sample (ps) | samples with no out edge | mean (ps) | sigma (ps) | mean + 3 sigma (ps) | threshold sigma (mV) | release (ns) | out falling before the pulse ends (ns) | noise band (MHz) | input RMS over the band (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| disarmed_nand | 2 | 461.1 | 432.3 | 504.5 | 0 | 468.2 | 18.51 | 523.8 | 12.6 | 0.93 | 3.12 | 1.06 to 150 | 0.465 |
| disarmed_nand | 3 | 365.8 | 339.6 | 402.3 | 0 | 371.8 | 16.32 | 420.7 | 12.6 | 0.94 | 3.12 |  |  |
| output_half_micron | 2 | 551.4 | 517.0 | no edge | 1 | no edge | no edge | no edge | 12.3 | 0.56 | 3.44 | 1.00 to 56 | 0.391 |
| output_half_micron | 3 | 447.0 | 415.9 | no edge | 1 | no edge | no edge | no edge | 12.3 | 0.56 | 3.44 |  |  |
| current_load | 2 | 463.3 | 433.9 | 507.3 | 0 | 470.5 | 18.91 | 527.2 | 19.2 | 1.06 | 3.00 | 1.19 to 133 | 0.590 |
| current_load | 3 | 368.1 | 341.6 | 405.0 | 0 | 374.1 | 16.58 | 423.8 | 19.2 | 1.06 | 2.99 |  |  |

| candidate | armed_current missed | binding rows missed | discriminator rows missed | discriminator shortfall | latency mean plus three sigma | function rows missed at ss_cold | CPU (s) |
|---|---|---|---|---|---|---|---|
| disarmed_nand | 0 | 0 | 2 | 0.672 | 523.8 | none | 1679 |
| output_half_micron | 0 | 2 | 2 | 1.233 | no edge | none | 1460 |
| current_load | 0 | 0 | 2 | 0.526 | 527.2 | none | 2383 |

The rule chose **current_load**.
No candidate meets both discriminator rows with armed_current held. The best threshold of the three is 0.612 V (current_load, at fs_cold), and the best delay 259.2 ps (disarmed_nand, at ss_cold, Vex 2 V).
Against disarmed_nand the figure that decided was discriminator shortfall, 0.526 against 0.672.
Against output_half_micron the figure that decided was binding rows missed, 0 against 2.

The study took 92.0 CPU-minutes in all, the sizer's searches and the load sweep included.

The load sweep of current_load, in the discriminator bench at every corner and in the latency bench at ss_cold, both at Vex 2 V:

| load length (um) | input_n_fingers | threshold worst (V) | delay worst (ps) | latency (ps) | discriminator rows missed | shortfall |
|---|---|---|---|---|---|---|
| 1 | 8 | 0.612 at fs_cold | 260.7 at ss_hot | 463.3 | 2 | 0.526 |
| 1 | 12 | 0.597 at fs_cold | 271.6 at ss_hot | 481.2 | 2 | 0.551 |
| 1 | 16 | 0.586 at fs_cold | 285.2 at ss_hot | 502.6 | 2 | 0.598 |
| 1 | 24 | 0.572 at fs_cold | 314.7 at ss_hot | 548.1 | 2 | 0.717 |
| 2 | 8 | 0.577 at fs_cold | 275.2 at ss_hot | 463.7 | 2 | 0.530 |
| 2 | 12 | 0.563 at fs_cold | 286.4 at ss_hot | 481.5 | 2 | 0.557 |
| 2 | 16 | 0.553 at fs_cold | 300.1 at ss_hot | 502.9 | 2 | 0.606 |
| 2 | 24 | 0.538 at fs_cold | 330.4 at ss_hot | 548.4 | 2 | 0.729 |
| 4 | 8 | 0.553 at fs_cold | 286.6 at ss_hot | 464.1 | 2 | 0.540 |
| 4 | 12 | 0.539 at fs_cold | 297.5 at ss_hot | 481.7 | 2 | 0.566 |
| 4 | 16 | 0.529 at fs_cold | 311.3 at ss_hot | 502.9 | 2 | 0.615 |
| 4 | 24 | 0.515 at fs_cold | 341.7 at ss_hot | 548.2 | 2 | 0.739 |
| 8 | 8 | 0.536 at fs_cold | 298.4 at ss_hot | 465.0 | 2 | 0.564 |
| 8 | 12 | 0.522 at fs_cold | 308.8 at ss_hot | 482.2 | 2 | 0.587 |
| 8 | 16 | 0.512 at fs_cold | 322.3 at ss_hot | 503.0 | 2 | 0.635 |
| 8 | 24 | 0.184 at sf_hot | 352.6 at ss_hot | 547.9 | 2 | 0.842 |
| 16 | 8 | 0.522 at fs_cold | 311.3 at ss_hot | 466.2 | 2 | 0.601 |
| 16 | 12 | 0.181 at sf_hot | 320.9 at ss_hot | 482.6 | 2 | 0.697 |
| 16 | 16 | 0.168 at sf_hot | 334.0 at ss_hot | 503.0 | 2 | 0.832 |
| 16 | 24 | 0.148 at sf_hot | 363.9 at ss_hot | 547.1 | 2 | 1.079 |

<!-- end generated by kotsa.discriminator_study -->

## Choice

The rule chose current_load, and the figure that decided was the discriminator rows' total shortfall, 0.526 against 0.672 for disarmed_nand. Both hold armed_current at ff_hot and the latency rows at ss_cold, and both miss both discriminator rows. current_load's threshold is 76 mV lower at fs_cold, 0.612 against 0.688 V, and its delay is 1.5 ps longer, 260.7 ps at ss_hot against 259.2 ps at ss_cold, both at Vex 2 V. output_half_micron lost on the binding rows, with a latency of 551.4 ps at ss_cold, Vex 2 V, and a mismatch sample that never fired.

No candidate meets both discriminator rows with armed_current held, so both rows stay pending with an `out_of_reach` record. The best threshold of the three candidates is 0.612 V at fs_cold (current_load), and the best delay 259.2 ps at ss_cold, Vex 2 V (disarmed_nand). Among the sweep's points that held the latency, the lowest threshold was 0.522 V at fs_cold, with a load of 8 um and 12 input fingers or of 16 um and 8, at a delay of 308.8 and 311.3 ps.

current_load costs the following against disarmed_nand, and each needs weighing before it goes into the topology.

- Its input-referred noise is 51.3 against 38.1 nV/√Hz, 0.590 against 0.465 mV over the band. The deck does not split the sources. input_n's is now the only transconductance on the sense node, and the bias's noise reaches the load's gate.
- The probe's threshold sigma under mismatch at ss_cold is 19.2 against 12.6 mV, and the latency's mean plus three sigma 527.2 against 523.8 ps at Vex 2 V. Neither holds the 500 ps that item 3's latency_3sigma_slow will ask.
- It releases 1.06 ns after the reset gate rises, against 0.94 ns, and `out` still falls 3.0 ns before the reset pulse ends.
- It needs a new net, pbias, from the bias cell to the discriminator. The load's gate couples detect_b's swing into pbias, which also sets vcas through the mirror. That coupling was not measured.
- Its sizes are not a search result, and the sizer's equations do not model a bias-driven load. The threshold, delay, release and jitter equations would need that model before the sizer could hold this candidate.

### Decision

The committed design keeps disarmed_nand's topology and not the rule's pick. The two candidates hold the same rows and miss the same rows, and current_load's lead lies in a threshold row that it misses too. Adopting it would add the pbias net and its unmeasured kickback onto vcas, raise the input noise by a third and the threshold sigma by half, and leave its sizes outside the search, while sign-off's rebuilt check holds the committed point equal to the search's output. The bias-driven load needs its own equations before the sizer can hold it, and the threshold window it cannot fit makes that work unlikely to close the row.

After the study, on disarmed_nand's topology, the control turns the sense pull-up off in the armed idle state (finding F13), the armed NMOS became a size of its own, the control's detect inverter lost a PMOS finger, and the netlists give each device's fingers as the model's mult (finding F14). The search then chose eleven output PMOS fingers at 0.35 um and an armed NMOS of 32 fingers. The signoff run of the design point from `make size` on commit d284eb9 gave, on the schematic:

| figure | worst | where |
|---|---|---|
| discriminator_threshold | 0.694 V | fs_cold |
| discriminator_delay | 242.6 ps | ss_cold, Vex 2 V |
| latency | 438.3 ps, 12.3 % inside the limit | ss_cold, Vex 2 V |
| latency_3sigma_slow | 468.6 ps | ss_cold, Vex 2 V |
| latency_sigma | 4.71 ps | tt, Vex 2 V |
| armed_current | 8.66 uA | ff_hot |
| sleep_current | 31.3 nA | tt |

The study's own figures come from commit bf05197, before those changes. Its mismatch figures take one draw for all of a device's fingers, and its armed current includes the pull-up's 1.36 uA at ff_hot, so they are not comparable with the table above.

### What the sweep shows

The delay row is read from the sense node's crossing of the threshold. A lower threshold starts the measurement earlier on the same edge, so the delay grows while the block's latency does not. With eight input fingers, the load's length took the threshold at fs_cold from 0.612 to 0.522 V and the delay from 260.7 to 311.3 ps, while the latency at ss_cold, Vex 2 V, moved only from 463.3 to 466.2 ps. In this bench the two discriminator rows pull against each other.

The latency follows input_n_fingers instead, about 5 ps for each finger from 8 to 24 at any load length. Each finger adds its gate capacitance to the sense node.

The current load's threshold spans 0.26 V over the corners at 1 um and 8 fingers, from 0.351 V at sf_hot to 0.612 V at fs_cold. The span grows as the threshold falls, and it is 0.31 V or more at every point that brings fs_cold under 0.5 V, where sf_hot falls under 0.2 V. No point of the sweep fits the 0.3 V window. disarmed_nand spans 0.27 V, from 0.419 V at sf_hot to 0.688 V at fs_cold, in its discriminator bench.

### output_half_micron

The search on that topology reported the discriminator rows and the latency on the schematic out of reach of every trial, and ranked them after the other rows. Its point has three input_p fingers at 0.5 um against three input_n fingers, and eleven buffer_p fingers at 0.5 um. Its threshold reaches 0.726 V at fs_cold and its delay 356.0 ps at ss_cold, Vex 2 V. It has the least armed current at ff_hot of the three, 8.37 uA, and 4.2 nA asleep at tt, the only sleep current under the 10 nA of the stretch row sleep_current.

In its mismatch sample 22 the latency bench's operating point left the armed flag at 0.53 V, where the armed latch balances, and the block never fired in the run at either excess bias. A rerun of that sample's deck at Vex 2 V, as signoff wrote it and with three measures added, gave the armed flag at 0.531 V 50 ps into the transient and detect_b no lower than 1.03 V. The bench's nodeset does not hold the latch's state under mismatch. The script counts the sample as a miss with no out edge rather than leaving it out. Over the other 39 samples the latency's mean, sigma and mean plus three sigma are 559.6, 21.2 and 623.3 ps at Vex 2 V, and 453.8, 18.6 and 509.5 ps at Vex 3 V.

## What was not run

- The jitter, dead-time, enable, supply and hold-off benches, and the benches of the level shifters and the bias cell. The binding rows jitter, dead_time and enable_to_armed are not known for any candidate.
- The current bench at the five other corners, the functional bench and the noise deck at the six other corners, and mismatch at any corner but ss_cold.
- The discriminator bench under mismatch. The threshold sigma above is that of the latency bench's probe discriminator.
- Any extracted netlist, since only the anode stage is drawn.
- A search of current_load by the sizer, and a sweep of its output stage, armed_p or reset pulse, which are disarmed_nand's.
- Other output stages the issue names, a stacked pull-up or a gated rail, and a NAND whose release path is stronger than the sizer's ranges allow.
- More than one seed of the sizer for each candidate.
