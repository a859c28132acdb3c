# Jitter bench and noise-source check

The jitter row of `quench_frontend` is measured by `benches/jitter.sp` on the whole block with the detector model, the periphery mirror on `ibias` and `dt` at 7. ngspice transients carry no device noise, so the bench sizes `trrandom` sources from a `.noise` run of the discriminator and fires 64 avalanches through them. `make check-noise` holds those sources against the `.noise` integral they stand for.

## Noise band

A second instance of the `discriminator` cell in the same deck is armed from its own source and its sense node is held by a source at the threshold, the sense voltage at which `detect_b` crosses vdd/2. The bench finds the threshold by bisection on that source, because a DC sweep of the whole deck costs about 25 s. The copy's `detect_b` carries the control's detect inverter, as in the block. The `.noise` run reads this copy and not the block, because no source can hold the block's sense node and the kit gives the block's fully-on keeper (nfet_g5v0d10v5) a negative thermal noise.

The `.noise` run sweeps the copy's `detect_b` from 1 MHz to 100 GHz at 40 points per decade. The output density is level from the start of the sweep up to the first stage's output pole and falls above it, so the output noise lies in a band whose upper edge moves with the corner from tens of megahertz to about 1 GHz. The band runs from the last sweep point below which the cumulative output integral holds at most 1 % of the sweep's total, to the first point at which it holds 95 %. Below 1 MHz the output density stays level and then rises with flicker noise, so the low edge follows the start of the sweep and noise slower than 1 MHz is left out. The start keeps the check's transient near 20 us.

The sources take the band-equivalent density S, the output integral over the band divided by the integral of the squared gain over the band, so that a white source of density S gives the `.noise` output over the band. The source step TS is the longest even number of picoseconds for which 1/(2 TS) is at least 4 times the band's upper edge, and it is never shorter than 2 ps. A source held for TS has the density S sinc²(f TS), which has dropped by 5 % at the upper edge. TS stays on even picoseconds because breakpoints a rounding error apart stop ngspice, and the trigger's corners and the windows' stops sit on odd picoseconds. The source's deviation at the sense node is sigma = sqrt(S / (2 TS)).

| figure | meaning |
|---|---|
| noise_threshold_v | threshold of the static copy |
| noise_spot_nv | input-referred density at 100 MHz, nV/rtHz |
| noise_band_low_hz | lower edge of the band |
| noise_band_high_hz | upper edge of the band |
| noise_density_nv | band-equivalent density S, nV/rtHz |
| noise_output_mv | RMS output noise of the static copy's `detect_b` over the band |
| noise_step_ps | update step TS of the sources |
| noise_sigma_mv | sqrt(S / (2 TS)), the deviation at the sense node |
| noise_division | cathode to sense node at the transfer's plateau |
| noise_cathode_sigma_mv | deviation of the cathode source, noise_sigma_mv over noise_division |
| detect_slope_v_per_ns | slope of the block's `detect_b` at its vdd/2 crossing, mean over the windows |
| noise_jitter_ps | noise_output_mv over detect_slope_v_per_ns |

## Injection

The source cannot sit at the discriminator's gate inside the block, because signoff supplies the cells. It is a B source in series with the cathode supply, the product of a unit `trrandom` Gaussian source and a DC source that the control script sets after the `.noise` run. The cathode reaches the anode through the detector's 0.2 pF against the anode's other capacitance, and the anode reaches the sense node through the cascode. An AC run at the armed operating point gives that transfer. It falls at low frequencies, where the anode's bias pulls the anode back, and is flat near 0.89 from about 100 MHz to 1 GHz. A window lasts under 1 ns, far less than the anode takes to recover, so each step of the source reaches the sense node through that plateau. The cathode source is therefore divided by the largest value of the transfer over the sweep.

## Windows

Each `tran` starts again from the armed operating point (`en` high at DC, with a nodeset on `start` and `armed`) and draws fresh source values. The trigger rises from 21 to 31 ps, the onset at 26 ps. A first window sets the common stop 20 ps past its `out` crossing, and the 64 windows after it are measured. The crossing is the first sample of `out` past vdd/2, interpolated with the sample before it. The bench prints jitter_rms_ps, the RMS of the 64 crossings about their mean, only when every window gives a crossing that no other window shares. The time step is capped at 5 ps, a quarter of the detector's 20 ps rise.

Three details of ngspice shape the deck.

- `trrandom` keeps its last value of the previous window through the next operating point. The step back at the start of a window would stay on the high-impedance anode for the whole window as an offset. A gate holds the source at zero until the avalanche starts.
- Breakpoints a rounding error apart stop ngspice with a time step too small. The source steps at 20 ps and then every TS, on even picoseconds, while the trigger's corners and each window's stop sit on odd picoseconds.
- Steps at the cap can arrive a rounding error short of a window's stop, which also stops ngspice with a time step too small. The `vfinish` source has its corner moved to half a picosecond before each stop, so that ngspice reaches the stop from a breakpoint. Without it, with a 2 ps cap, the runs at ff_hot and fs_cold failed in their first window (`signoff sim` on the working tree of `noise-band` based on 0ec2723).

| row | figure | limit |
|---|---|---|
| jitter (locked) | jitter_rms_ps | at most 20 ps |
| jitter_distinct_crossings | windows whose crossing no other window shares | at least 64 |
| sense_max_jitter | sense_max_v, highest sense node over the windows | at most 1.8 V |
| thin_oxide_drain_max_jitter | thin_oxide_drain_max_v, highest drain of the four LVT pull-downs under the shifters' cascodes | at most 1.8 V |

The bench also prints jitter_latency_ps, the mean crossing less the onset.

## Jitter from the .noise run

The bench gives a second figure for the same jitter. noise_jitter_ps is the static copy's RMS output noise over the band divided by the slope of the block's `detect_b` where it first falls past vdd/2, read from the two samples about the crossing and averaged over the 64 windows. It is printed only when every window crossed. `tests/test_jitter_bench.py` holds jitter_rms_ps within 0.7 to 1.4 times noise_jitter_ps at tt and at ss_cold, both at Vex 2 V.

## Noise-source check

`make check-noise` renders `templates/noise_check.sp.j2` at tt and ss_cold, where the sizer predicts the largest jitter. The discriminator alone is armed and held at its threshold, and the deck finds the band, S, TS and sigma with the bench's lines. A transient then runs with the source in series with the sense node at seed 1 for 20 periods of the band's low edge, so that the band starts 20 periodogram bins above zero and the bins that the taper smears across the edge carry little of its power. The check takes the RMS of `detect_b` over the band from a Tukey-windowed periodogram on a grid of TS/2 and compares it with the `.noise` output integral over the same band. It fails when a ratio lies outside 1 +/- 15 %, when the band is empty or the step is not positive, and when ngspice, the netlist, a figure or the transient table is missing or unreadable.

## Results

`signoff sim signoff/quench_frontend.toml jitter --schematic --corner CORNER --at vex=2.0` on commit 8c53583 of `noise-band`, seed 1. CPU is the user and system time of the whole `signoff sim` process tree from `/usr/bin/time`, taken while other simulations shared the machine. The ratio is jitter_rms_ps over noise_jitter_ps.

| corner | band, MHz | TS, ps | S, nV/rtHz | sigma, mV | jitter, ps | from .noise, ps | ratio | CPU, s |
|---|---|---|---|---|---|---|---|---|
| tt | 1.12 to 223.9 | 558 | 26.67 | 0.798 | 0.263 | 0.190 | 1.39 | 28.6 |
| ss_hot | 1.06 to 84.1 | 1484 | 46.53 | 0.854 | 0.286 | 0.347 | 0.82 | 27.3 |
| ss_cold | 1.00 to 29.9 | 4186 | 111.93 | 1.223 | 0.432 | 0.178 | 2.43 | 29.0 |
| ff_hot | 1.58 to 1258.9 | 98 | 16.14 | 1.153 | 0.285 | 0.144 | 1.98 | 23.6 |
| ff_cold | 1.33 to 708.0 | 176 | 15.07 | 0.803 | 0.251 | 0.119 | 2.10 | 23.6 |
| sf_hot | 1.12 to 167.9 | 744 | 36.58 | 0.948 | 0.291 | 0.236 | 1.23 | 24.3 |
| fs_cold | 1.26 to 375.8 | 332 | 18.57 | 0.721 | 0.263 | 0.195 | 1.35 | 26.8 |

Every window gave its own crossing at every corner. The division lay between 0.892 and 0.895, sense_max_v between 0.854 and 0.942 V and thin_oxide_drain_max_v between 1.432 and 1.515 V. At ss_cold, Vex 2 V, the bench's jitter is 0.29 times the sizer's 1.492 ps, against 0.06 with the earlier band of 1 to 10 GHz (`doc/block_benches.md`). At tt it is 0.64 times the sizer's.

The bench's jitter lies within 0.7 to 1.4 times the figure from the `.noise` run at tt, ss_hot, sf_hot and fs_cold, and outside at ss_cold, ff_hot and ff_cold. The two figures weigh the noise differently. Where TS is longer than a window, each window sees one value of the source, with the held source's whole variance S/(2 TS), at least 4 times S times the upper edge, and the window is too short for the discriminator to filter it. The `.noise` figure takes the output noise over the band at the static gain and the block's `detect_b` slope during the crossing. On that point the ratio at ss_cold was the listed miss.

The earlier bench, with its 2 ps step, took 111.3 s of CPU at ss_cold, Vex 2 V (`signoff sim` on commit 0ec2723). Source steps of 98 ps to 4.2 ns leave few breakpoints, so the cap rather than the breakpoints sets the number of time points. The deck that `signoff sim` wrote at fs_cold from the working tree of `noise-band` based on 0ec2723, run in ngspice alone, took 33.2 s of user CPU with a 2 ps cap and 21.1 s with 5 ps. The crossings of the two runs differed by 0.36 ps in the mean and by 0.0025 ps RMS about it.

The design point of commit 3271453 moved the first stage's bandwidth, so the band and the step moved with it. `signoff sim signoff/quench_frontend.toml jitter --schematic` on commit 7d1f07b gave the figures below at Vex 2 V. Its 14 runs took 5 min 9 s of CPU together. On that point the ratio lay outside 0.7 to 1.4 at tt, ff_hot, ff_cold and sf_hot and inside at ss_cold.

| corner | band, MHz | TS, ps | S, nV/rtHz | sigma, mV | jitter, ps | from .noise, ps | ratio |
|---|---|---|---|---|---|---|---|
| tt | 1.58 to 1496.2 | 82 | 14.65 | 1.144 | 0.277 | 0.188 | 1.48 |
| ss_hot | 1.26 to 473.2 | 264 | 24.94 | 1.085 | 0.286 | 0.333 | 0.86 |
| ss_cold | 1.06 to 149.6 | 834 | 39.11 | 0.958 | 0.321 | 0.260 | 1.24 |
| ff_hot | 2.99 to 5308.8 | 22 | 10.60 | 1.598 | 0.237 | 0.151 | 1.57 |
| ff_cold | 2.51 to 4217.0 | 28 | 8.76 | 1.170 | 0.199 | 0.124 | 1.61 |
| sf_hot | 1.58 to 891.3 | 140 | 20.35 | 1.216 | 0.372 | 0.221 | 1.68 |
| fs_cold | 2.11 to 1995.3 | 62 | 10.48 | 0.941 | 0.240 | 0.200 | 1.20 |

On the design point of commit 355056c, `tests/test_jitter_bench.py` gives 1.35 at tt, Vex 2 V, inside the band, and 1.91 at ss_cold, Vex 2 V (0.409 ps against 0.214 ps), which stands as its listed miss.

The windows of commit 3271453 stopped with a time step too small at tt, ff_cold and fs_cold, at a breakpoint half a picosecond before each window's stop. The stop now sits a quarter picosecond off the whole and half picoseconds, where no run of steps at the 5 ps cap from a breakpoint ends, and that breakpoint is gone.

`make check-noise` on commit 8c53583 gave ratios of 0.985 at tt and 1.013 at ss_cold, with transients of 17.8 us and 20.0 us, and took 36.3 s of CPU for both corners.
