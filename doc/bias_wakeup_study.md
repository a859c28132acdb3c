# Gated bias wake-up study

This study was run on the design point of commit f3abbe0, before the sizer chose the present one, to find a bias that meets the own row bias_wakeup (at most 20 ns). Its recommendation is not in the design point yet. The present bias cell misses the row, and `signoff/pending` says so.

## The committed bias

The committed bias cell wakes in 37.7 to 47.8 ns over the seven corners on benches/bias.sp, with ss_cold the worst, against the 20 ns of the bias_wakeup row. The wake-up runs in three phases. nbias charges its mirror gates from the 1 uA pin current, then the vcas leg pulls pbias down from above vdd (1.31 V at ss_cold), and only then does the 3 uA from the PMOS mirror charge vcas. At ss_cold nbias reaches 0.52 V at 30 ns, pbias falls between 30 and 40 ns, and vcas rises between 40 and 58 ns.

## What was run

Every attempt was run with `signoff sim` on the schematic, with benches/bias.sp and with a copy of benches/function.sp with added probes. The probes print the highest sense voltage from en to the armed flag (wake_sense_max), the highest vcas over the same interval (wake_vcas_max), and block_idle_ua, the average of the vdd and vq source currents from 80 to 95 ns less the 1 uA periphery reference. block_idle_ua is taken 35 to 65 ns after arming, so it is not the armed_current figure, which is taken 1 us after arming. The mirror-unit attempts were also run on benches/holdoff.sp.

The kick sizes were chosen in sweeps that ran ngspice directly on the decks that `signoff sim` had written, with the bias subcircuit replaced and a wrdata line added. These runs also gave the vdd current of the bias bench. The attempts' netlists and the probed copy of the functional bench were kept on the study's branch, not in this repository.

The extracted netlists, Monte Carlo samples, the sense figures at gmin 1e-18, the anode, discriminator and level-shifter benches, and the enable and current benches (which do not exist yet) were not run.

## Attempts

In the tables, en to armed is the function bench's armed_s less the 10.05 ns at which en crosses vdd/2. function_rearmed was 1 in every run listed.

| attempt | branch folder | wakeup_ns tt | wakeup_ns ss_cold | wakeup_ns weakest corner |
|---|---|---|---|---|
| committed | cells/ | 41.4 | 47.8 | 47.8 (ss_cold) |
| one-shot kick | one_shot_kick | 11.8 | 9.4 | 14.6 (ff_hot) |
| vcas boost leg | vcas_boost_leg | 29.2 | 29.4 | 30.4 (ff_hot) |
| self-timed kick | self_timed_kick | 11.9 | 10.3 | 14.4 (ff_hot) |
| halved mirror units | halved_mirror_units | 32.6 | 37.0 | 37.0 (ss_cold) |
| shorter mirror units | shorter_mirror_units | 28.9 | 34.4 | 34.4 (ss_cold) |

| attempt | en to armed tt, ss_cold, ff_hot (ns) | wake_sense_max tt, ss_cold, ff_hot (V) | nbias armed tt, ss_cold (V) | vcas armed tt, ss_cold (V) |
|---|---|---|---|---|
| committed | 42.0, 54.5, 35.1 | 1.218, 1.125, 1.333 | 0.519, 0.580 | 1.028, 1.016 |
| one-shot kick | 8.8, 18.5, 5.8 | 1.284, 1.133, 1.469 | 0.519, 0.580 | 1.028, 1.016 |
| vcas boost leg | 9.5, 17.9, 6.4 | 1.243, 1.128, 1.379 | 0.519, 0.580 | 1.028, 1.016 |
| self-timed kick | 9.8, 18.5, 6.6 | 1.270, 1.139, 1.425 | 0.519, 0.580 | 1.028, 1.016 |
| halved mirror units | 33.3, 43.8, not run | 1.218, 1.125, not run | 0.553, 0.611 | 1.027, 1.016 |
| shorter mirror units | 29.5, 40.7, not run | 1.218, 1.122, not run | 0.574, 0.639 | 1.025, 1.012 |

The ibias pin current while armed is unchanged by every attempt (0.998 uA at tt, 0.909 uA at ss_cold, 1.026 uA at ff_hot). In the direct runs, the vdd current of the bias bench at ff_hot was 6.319 uA armed and 1022 nA in sleep for the committed cell, 6.366 uA and 1041 nA for the one-shot kick, 6.731 uA and 1023 nA for the boost leg, and 6.366 uA and 1032 nA for the self-timed kick. These sums include the 1 uA periphery reference.

### One-shot kick

A slow inverter from en (1/4 um NMOS discharging two 1/1 um gate loads) and a unit inverter give kick_end, which rises 2.1 ns (fs_cold) to 4.0 ns (sf_hot) after en. Until then a stack of eight 0.42/1 um PMOS gated by en_b and kick_end drives nbias from vdd, and a 1/0.15 um NMOS stack gated by en and kick_end_b pulls pbias to vss. Over the five corners swept (tt, ss_cold, ff_hot, sf_hot, fs_cold), this setting reached 9.4 to 14.6 ns. The floor sits at ff_hot, where nbias overshoots to 0.76 V and the mirror then drives vcas to 1.22 V, which the thick diode brings back within 2 % only about 11 ns later. Without the pbias kick, the same nbias kick with a window load of four gates reached 10.9 to 15.3 ns. A first setting with a 1/2 um window NMOS and a single-finger nbias kick left nbias short of its armed value, and the wake-up stayed at 23.7 to 35.2 ns (tt, ss_cold, ff_hot).

### vcas boost leg

An inverter on vcas gives vcas_low, and a 1/1 um NMOS gated by vcas_low, in series with one gated by en, pulls pbias down until vcas passes the inverter's threshold. vcas then reaches its armed value within a few nanoseconds of en, but the wake-up still waits for nbias, so it only falls to 28.4 to 30.4 ns over the five corners swept. The detector inverter, with two 0.42/1 um PMOS fingers, draws 0.41 uA at ff_hot with vcas near 1 V. The armed flag rose 6.4 ns after en at ff_hot with nbias at 0.24 V, because the control's bias gate looks at vcas alone.

### Self-timed kick

This is the boost leg with a buffered detector output, vcas_ready, which also gates an nbias kick from vdd. Both kicks end when vcas passes the detector threshold, so the vcas rise times the nbias kick and no delay chain is needed. A kick of two 0.42/1 um PMOS left nbias below its armed value at ss_cold and sf_hot, where the last part then came from the 1 uA alone. Three overshoot at every corner and four were slower by 0.2 to 0.9 ns, so three were kept. A single 0.42/4 um detector PMOS in place of two 0.42/1 um fingers cut the added vdd current at ff_hot from 0.43 uA to 0.05 uA and lengthened the wake-up by 0.5 to 1.2 ns.

### Smaller nbias loads

Halving every nbias mirror unit (reference and vcas leg m=1, timer legs m=1, 1, 2, 4, L 0.5 um) halves the nbias gate area. Also shortening them to L = 0.25 um quarters it. Neither keeps the hold-off or the armed levels. At code 7 the hold-off grows from 5.00 to 6.14 and 6.96 ns at tt and from 7.46 to 8.66 and 10.19 ns at ss_cold, which misses the 8 ns of holdoff_code7. nbias rises by 34 and 55 mV at tt. The wake-up stays at 28.9 to 37.0 ns, because vcas still follows nbias at 3 uA.

## Recommendation

The self-timed kick is recommended. It meets bias_wakeup at every corner with at least 5.6 ns of margin, leaves the armed values, the ibias current and the hold-off unchanged, and needs no new port or control signal. The eight devices below are added to the bias cell, and the committed devices stay as they are.

| device | model | fingers | finger width (um) | L (um) | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|
| detect_n | sky130_fd_pr__nfet_01v8_lvt | 1 | 1 | 0.15 | vcas_low | vcas | vss | vss |
| detect_p | sky130_fd_pr__pfet_01v8_lvt | 1 | 0.42 | 4 | vcas_low | vcas | vdd | vdd |
| detect_buffer_n | sky130_fd_pr__nfet_01v8_lvt | 1 | 1 | 0.15 | vcas_ready | vcas_low | vss | vss |
| detect_buffer_p | sky130_fd_pr__pfet_01v8_lvt | 2 | 0.42 | 1 | vcas_ready | vcas_low | vdd | vdd |
| boost_enable | sky130_fd_pr__nfet_01v8_lvt | 1 | 1 | 0.15 | boost_stack | en | vss | vss |
| boost | sky130_fd_pr__nfet_01v8_lvt | 1 | 1 | 1 | pbias | vcas_low | boost_stack | vss |
| kick_nbias_enable | sky130_fd_pr__pfet_01v8_lvt | 3 | 0.42 | 1 | kick_nbias_stack | en_b | vdd | vdd |
| kick_nbias | sky130_fd_pr__pfet_01v8_lvt | 3 | 0.42 | 1 | nbias | vcas_ready | kick_nbias_stack | vdd |

### Operation

In sleep vcas is at vss, so vcas_low is high and vcas_ready is low, and the kicks are held off by en low and en_b high. When en rises, boost pulls pbias toward vss, so the three mirror_out fingers charge vcas with their full current, and kick_nbias charges nbias from vdd. When vcas passes the detector threshold, vcas_low falls and vcas_ready rises, which ends both kicks. nbias has then overshot its armed value at every corner and settles back through the reference diode. vcas also overshoots (to 1.24 V at fs_cold and 1.18 V at ff_hot on the function bench), and the thick diode brings it back. While armed, vcas stays far above the detector threshold, so the kicks stay off.

### Figures at seven corners

| corner | wakeup_ns | nbias armed (V) | vcas armed (V) | ibias armed (uA) | en to armed (ns) | wake_sense_max (V) | wake_vcas_max (V) | block_idle_ua | hold-off code 7 (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11.87 | 0.519 | 1.028 | 0.998 | 9.8 | 1.270 | 1.104 | 4.54 | 5.00 |
| ss_hot | 13.17 | 0.510 | 0.970 | 0.964 | 15.9 | 1.196 | 1.011 | 3.52 | 5.87 |
| ss_cold | 10.32 | 0.580 | 1.016 | 0.909 | 18.5 | 1.139 | 1.035 | 2.70 | 7.46 |
| ff_hot | 14.42 | 0.452 | 1.007 | 1.026 | 6.6 | 1.425 | 1.177 | 9.47 | 4.24 |
| ff_cold | 10.92 | 0.523 | 1.053 | 1.011 | 6.2 | 1.356 | 1.191 | 5.69 | 4.27 |
| sf_hot | 13.38 | 0.440 | 0.913 | 0.994 | 14.4 | 1.275 | 0.956 | 4.10 | 5.41 |
| fs_cold | 10.46 | 0.594 | 1.134 | 1.004 | 7.2 | 1.352 | 1.241 | 5.64 | 4.58 |

The armed levels equal those of the committed cell within 1 mV at every corner, and the hold-off within 0.02 ns at the five corners where the committed cell's hold-off was run (tt, ss_cold, ff_hot, sf_hot, fs_cold). Every function, bias and holdoff row was met at all seven corners. The highest sense voltage over the whole first function run was the wake value at every corner but ss_cold and sf_hot. Over the second run it was 1.53 V at ff_hot, equal to the committed cell's, and over the third run at most 1.43 V (ff_hot).

### Cost

The cell gains eight devices with 13 fingers. block_idle_ua rises from 9.42 to 9.47 uA at ff_hot and stays at 5.64 uA at fs_cold. In the bias bench, the vdd current rises by 47 nA armed and 10 nA in sleep at ff_hot, and by 0.2 nA in sleep at tt. The ibias sleep current is unchanged at every corner.

### Open points

The control's armed flag now rises before the bias has settled at the fast corners (6.6 ns after en at ff_hot, against a wake-up of 14.4 ns), because its bias gate only compares vcas with an inverter threshold. An avalanche at that instant would see nbias and vcas above their armed values. The enable_to_armed figure takes the later of the anode and the bias node, so the enable bench would report the bias wake-up there. The control already makes its own vcas_low and vcas_ready from the same kind of inverter on vcas. Sharing them through two new bias ports would save four devices, but that variant was not run, and its detector PMOS (0.42/1 um, two fingers) would shift the kick's end.
