# Jitter bench and noise-source check

The jitter row of `quench_frontend` is measured by `benches/jitter.sp` on the whole block with the detector model, the periphery mirror on `ibias` and `dt` at 7. ngspice transients carry no device noise, so the bench sizes `trrandom` sources from a `.noise` run of the discriminator and fires 64 avalanches through them. `make check-noise` holds those sources against the `.noise` integral they stand for.

## Noise density

A second instance of the `discriminator` cell in the same deck is armed from its own source and its sense node is held by a source at the threshold, the sense voltage at which `detect_b` crosses vdd/2. The bench finds the threshold by bisection on that source, because a DC sweep of the whole deck costs about 25 s. The copy's `detect_b` carries the control's detect inverter, as in the block. The `.noise` run reads this copy and not the block, because no source can hold the block's sense node and the kit gives the block's fully-on keeper (nfet_g5v0d10v5) a negative thermal noise.

The input-referred density is flat from about 1 MHz up to the first stage's gain-bandwidth and falls above it, because there the gate-drain capacitance, not the transconductance, carries the input to `detect_b`. The sources take the band-equivalent density S over 1 to 10 GHz, the integral of the output noise over the integral of the squared gain, so that a white source of density S gives the `.noise` output over that band. The bench also prints the density at 100 MHz as the thermal plateau.

| figure | meaning |
|---|---|
| noise_threshold_v | threshold of the static copy |
| noise_spot_nv | input-referred density at 100 MHz, nV/rtHz |
| noise_density_nv | band-equivalent density S over 1 to 10 GHz, nV/rtHz |
| noise_step_ps | update step TS of the sources, 2 ps |
| noise_sigma_mv | sqrt(S / (2 TS)), the deviation at the sense node |
| noise_division | cathode to sense node over the band, weighted as S is |
| noise_cathode_sigma_mv | deviation of the cathode source, noise_sigma_mv over noise_division |

## Injection

The source cannot sit at the discriminator's gate inside the block, because signoff supplies the cells. It is a B source in series with the cathode supply, the product of a unit `trrandom` Gaussian source and a DC source that the control script sets after the `.noise` run. The cathode reaches the anode through the detector's 0.2 pF against the anode's other capacitance, and the anode reaches the sense node through the cascode. An AC run at the armed operating point gives that transfer over the band, and the cathode source is divided by it.

## Windows

Each `tran` starts again from the armed operating point (`en` high at DC, with a nodeset on `start` and `armed`) and draws fresh source values. The trigger rises from 21 to 31 ps, the onset at 26 ps. A first window sets the common stop 20 ps past its `out` crossing, and the 64 windows after it are measured. The crossing is the first sample of `out` past vdd/2, interpolated with the sample before it. The bench prints jitter_rms_ps, the RMS of the 64 crossings about their mean, only when every window gives a crossing that no other window shares.

Three details of ngspice shape the deck.

- `trrandom` keeps its last value of the previous window through the next operating point. The step back at the start of a window stays on the high-impedance anode for the whole window as an offset with the full deviation of one step, which gave 0.87 ps at tt against 0.20 ps without it. A gate holds the source at zero until the avalanche starts.
- Breakpoints a rounding error apart stop ngspice with a time step too small, so the trigger's corners and each window's stop sit on odd picoseconds, between the source's 2 ps steps.
- Every source step is a breakpoint, after which ngspice cuts the step to a tenth, so a window takes about four time points per 2 ps.

| row | figure | limit |
|---|---|---|
| jitter (locked) | jitter_rms_ps | at most 20 ps |
| jitter_distinct_crossings | windows whose crossing no other window shares | at least 64 |
| sense_max_jitter | sense_max_v, highest sense node over the windows | at most 1.8 V |
| thin_oxide_drain_max_jitter | thin_oxide_drain_max_v, highest drain of the four LVT pull-downs under the shifters' cascodes | at most 1.8 V |

The bench also prints jitter_latency_ps, the mean crossing less the onset.

## Noise-source check

`make check-noise` renders `templates/noise_check.sp.j2` at tt and ss_cold, where the sizer predicts the largest jitter. The discriminator alone is armed and held at its threshold, the deck sizes its source with the bench's lines, and a 100 ns transient runs with the source in series with the sense node at seed 1. The check takes the RMS of `detect_b` over 1 to 10 GHz from a Tukey-windowed periodogram and compares it with the `.noise` output integral over the same band. It fails when a ratio lies outside 1 +/- 15 %, and when ngspice, the netlist, a figure or the transient table is missing or unreadable.

## Results

`signoff sim` on the schematic at every corner and both excess biases, seed 1, on the design point of commit 04fec65. The figures of the present design point are in `doc/block_benches.md`.

| corner | Vex | jitter, ps | latency, ps | sense max, V | drain max, V | S, nV/rtHz | plateau, nV/rtHz | sigma, mV | division |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 0.347 | 365.7 | 0.917 | 1.474 | 13.75 | 14.57 | 6.88 | 0.884 |
| tt | 3 | 0.204 | 283.0 | 0.957 | 1.479 | 13.75 | 14.57 | 6.88 | 0.884 |
| ss_hot | 2 | 0.328 | 452.9 | 0.907 | 1.454 | 17.14 | 24.80 | 8.57 | 0.851 |
| ss_hot | 3 | 0.197 | 365.8 | 0.945 | 1.458 | 17.14 | 24.80 | 8.57 | 0.851 |
| ss_cold | 2 | 0.214 | 467.7 | 0.939 | 1.444 | 10.06 | 38.79 | 5.03 | 0.872 |
| ss_cold | 3 | 0.145 | 371.3 | 0.976 | 1.448 | 10.06 | 38.79 | 5.03 | 0.872 |
| ff_hot | 2 | 0.222 | 298.3 | 0.869 | 1.444 | 10.62 | 10.57 | 5.31 | 0.883 |
| ff_hot | 3 | 0.140 | 231.3 | 0.921 | 1.450 | 10.62 | 10.57 | 5.31 | 0.883 |
| ff_cold | 2 | 0.195 | 310.3 | 0.909 | 1.469 | 8.81 | 8.72 | 4.41 | 0.895 |
| ff_cold | 3 | 0.124 | 233.3 | 0.958 | 1.475 | 8.81 | 8.72 | 4.41 | 0.895 |
| sf_hot | 2 | 0.392 | 360.0 | 0.916 | 1.410 | 16.30 | 20.27 | 8.15 | 0.871 |
| sf_hot | 3 | 0.242 | 289.7 | 0.961 | 1.414 | 16.30 | 20.27 | 8.15 | 0.871 |
| fs_cold | 2 | 0.244 | 393.7 | 0.924 | 1.497 | 10.46 | 10.44 | 5.23 | 0.892 |
| fs_cold | 3 | 0.139 | 299.0 | 0.959 | 1.501 | 10.46 | 10.44 | 5.23 | 0.892 |

Every window gave its own crossing at every point. The bench's jitter lies within 0.70 to 1.15 times the sizer's everywhere but ss_cold, where it is 0.34 times the sizer's at Vex 2 V and 0.33 times at Vex 3 V. There the input pair carries under 10 uS, the gain-bandwidth falls below 1 GHz, and the band-equivalent density is a quarter of the plateau in nV/rtHz, so the band value undersizes the gate noise that sets the crossing. A run at ss_cold, Vex 3 V, sized from the plateau gave 0.563 ps, 1.27 times the sizer's, but with that sizing the check's transient at ss_cold came to 3.67 times the `.noise` integral over 1 to 10 GHz, and a band below the gain-bandwidth needs transients of several microseconds.

Each run took 99 to 168 s of CPU on a machine shared with other runs, and 87 s at ss_cold when the machine was quieter, against the plan's minute. `make check-noise` took 43 s of CPU for both corners and gave ratios of 1.003 at tt and 0.992 at ss_cold.
