quench_frontend: electronic jitter over 64 avalanches, with trrandom sources sized from the discriminator's .noise density
.include $ROOT/benches/spad.sp
.param noise_step=2p

* the control's detect inverter, whose PMOS has one finger
.subckt detect_inverter input output vdd vss
xn output input vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xp output input vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=1
.ends detect_inverter

* supplies and hold-off code 7; en high from the operating point, which is the armed idle state
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
ven en 0 {vdd}
vdt0 dt0 0 {vdd}
vdt1 dt1 0 {vdd}
vdt2 dt2 0 {vdd}

* detector with the noise source in series with its cathode supply
* The discriminator's input noise cannot be placed at its gate inside the block, so it enters at the
* cathode, which couples to the anode through the detector's 0.2 pF against the anode's other
* capacitance, and the anode reaches the sense node through the cascode. The source is divided by that
* transfer, taken from a small-signal run. The control script sets the source's step and deviation after
* the .noise run.
* trrandom holds its last value of the previous window through the next operating point, and the step
* back at the start of a window would stay on the high-impedance anode for the whole window, so a gate
* keeps the source at zero until the avalanche starts.
vcathode cathode_supply 0 {20 + vex}
vsigma sigma 0 0
vunit unit 0 dc 0 trrandom(2 {noise_step} 20p 1 0)
vgate gate 0 pwl(0 0 21p 0 21.5p 1)
bnoise cathode cathode_supply v = v(sigma) * v(unit) * v(gate)
* The trigger's corners sit between the source's steps, because breakpoints a rounding error apart stop
* ngspice with a time step too small.
vtrigger trigger 0 pwl(0 0 21p 0 31p 1)
xspad cathode anode trigger spad

* array periphery: a PMOS mirror from vdd feeds ibias (review R10)
iperiphery periphery_gate 0 1u
xperiphery_diode periphery_gate periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
xperiphery_out ibias periphery_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 m=4
cout out 0 10f

xdut anode out en dt0 dt1 dt2 ibias vdd vq 0 quench_frontend
* The latches take their armed idle values at the operating point. Without a value the recharge
* latch settled at half of vdd at ss_cold, and the first avalanche waited 6 ns for it to resolve.
.nodeset v(xdut.start)=0 v(xdut.armed)={vdd} v(xdut.xcontrol.recharge)=0

* discriminator copy at a static bias, armed, its sense node held by a source
* The .noise run reads this copy and not the block, because the kit gives the block's fully-on keeper
* (nfet_g5v0d10v5) a negative thermal noise and no source can hold the block's sense node.
varmed_static armed_static 0 {vdd}
vstatic static_sense 0 dc 0 ac 1
xstatic static_sense armed_static static_detect_b static_out vdd 0 discriminator
xstatic_detect static_detect_b static_detect vdd 0 detect_inverter
cstatic_out static_out 0 10f

vonset onset 0 26p

.control
op
let half = v(vdd) / 2
set half = $&half
let onset = v(onset)
set onset = $&onset

* threshold: the static copy's detect_b at vdd / 2, by bisection
set low = 0
let high = v(vdd)
set high = $&high
repeat 24
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vstatic dc = $middle
  op
  if v(static_detect_b) gt $half
    set low = $middle
  else
    set high = $middle
  end
  destroy $curplot
end
let noise_threshold_v = ($low + $high) / 2
echo "noise_threshold_v = $&noise_threshold_v"
alter vstatic dc = $&noise_threshold_v

* input-referred density and gain to detect_b
* The sweep starts at 1 MHz so that check-noise can resolve the band in a transient of tens of
* microseconds. Below it the output noise stays level and then rises with flicker noise, and is left out.
noise v(static_detect_b) vstatic dec 40 1meg 100g
setplot previous
set noise_plot = $curplot
let density = inoise_spectrum * inoise_spectrum
let gain = (onoise_spectrum / inoise_spectrum) ^ 2
let count = length(frequency)
let order = vector(count)
let spot = vecmin(order + count * (frequency lt 99.9meg))
set spot = $&spot
let noise_spot_nv = sqrt(density[$spot]) * 1e9
echo "noise_spot_nv = $&noise_spot_nv"

* band edges from the cumulative output integral
* The band runs from the last point whose integral below holds at most 1 % of the sweep's output
* to the first point whose integral holds 95 %.
let cumulative = integ(density * gain)
let share = cumulative / cumulative[count - 1]
let lower = vecmin(order + count * (share le 0.01)) - 1
set lower = $&lower
let upper = vecmin(order + count * (share lt 0.95))
set upper = $&upper
let swept = integ(gain)
let output_band = cumulative[$upper] - cumulative[$lower]
let gain_band = swept[$upper] - swept[$lower]
let band_density = output_band / gain_band
set band_density = $&band_density
let noise_band_low_hz = frequency[$lower]
echo "noise_band_low_hz = $&noise_band_low_hz"
let noise_band_high_hz = frequency[$upper]
echo "noise_band_high_hz = $&noise_band_high_hz"
let noise_density_nv = sqrt(band_density) * 1e9
echo "noise_density_nv = $&noise_density_nv"
let noise_output_mv = sqrt(output_band) * 1e3
echo "noise_output_mv = $&noise_output_mv"

* source step from the upper edge
* Half the update rate lies 4 times above the upper edge, where the held source's density has dropped
* by 5 %. The step is rounded down to an even picosecond and kept at 2 ps or more.
let step = floor(1 / (8 * noise_band_high_hz) / 2p) * 2p
let step = step + (step lt 2p) * (2p - step)
set step = $&step
let noise_step_ps = step * 1e12
echo "noise_step_ps = $&noise_step_ps"
let noise_sigma_mv = sqrt(band_density / (2 * step)) * 1e3
echo "noise_sigma_mv = $&noise_sigma_mv"
alter @vunit[trrandom] = [ 2 $step 20p 1 0 ]

* cathode to sense node at the armed operating point
* The source moves in steps within windows far shorter than the anode's recovery through its bias,
* so it reaches the sense node through the capacitive plateau of this transfer, its largest value.
alter vcathode acmag = 1
alter vstatic acmag = 0
ac dec 40 1meg 100g
let noise_division = vecmax(mag(v(xdut.sense)))
echo "noise_division = $&noise_division"
let cathode_sigma = sqrt($band_density / (2 * $step)) / noise_division
set cathode_sigma = $&cathode_sigma
let noise_cathode_sigma_mv = cathode_sigma * 1e3
echo "noise_cathode_sigma_mv = $&noise_cathode_sigma_mv"
alter vcathode acmag = 0
alter vsigma dc = $cathode_sigma

* windows
* Each tran starts again from the armed operating point and draws fresh source values. A first window
* sets the common stop 20 ps past its crossing, and the 64 windows after it are measured. The crossing
* is the first sample of out past vdd / 2, interpolated with the sample before it. The slope of the
* block's detect_b is read where it first falls past vdd / 2, from the two samples about it. Steps are
* capped at 5 ps, a quarter of the detector's rise. A 2 ps cap costs half as much again and moves each
* crossing alike.
* The stop sits a quarter picosecond off the whole and half picoseconds. Steps at the cap from a
* breakpoint on those grids can otherwise end a rounding error short of the stop, and ngspice then
* stops the window with a time step too small.
save out xdut.detect_b xdut.sense xdut.xquench_shifter.pull_left xdut.xquench_shifter.pull_right xdut.xquench_shifter.park_pull xdut.xreset_shifter.pull_left xdut.xreset_shifter.pull_right xdut.xreset_shifter.park_pull
setplot new
set keep = $curplot
let crossings = vector(64) * 0
let found = vector(64) * 0
let sense_peaks = vector(64) * 0
let drain_peaks = vector(64) * 0
let slopes = vector(64) * 0
set stop = 901.25p
set index = -1
repeat 65
  tran 1p $stop 0 5p
  let samples = length(time)
  let order = vector(samples)
  let first = vecmin(order + samples * (v(out) lt $half))
  let crossing = 0
  if first lt samples
    if first gt 0
      set first = $&first
      let previous = first - 1
      set previous = $&previous
      let crossing = time[$previous] + ($half - v(out)[$previous]) * (time[$first] - time[$previous]) / (v(out)[$first] - v(out)[$previous])
    end
  end
  if $index lt 0
    let stop = ceil((crossing + 20p) / 2p) * 2p + 1.25p
    set stop = $&stop
  else
    let {$keep}.crossings[$index] = crossing
    let {$keep}.found[$index] = crossing gt 0
    let {$keep}.sense_peaks[$index] = vecmax(v(xdut.sense))
    let drain = vecmax(v(xdut.xquench_shifter.pull_left))
    let other = vecmax(v(xdut.xquench_shifter.pull_right))
    let drain = drain + (other gt drain) * (other - drain)
    let other = vecmax(v(xdut.xquench_shifter.park_pull))
    let drain = drain + (other gt drain) * (other - drain)
    let other = vecmax(v(xdut.xreset_shifter.pull_left))
    let drain = drain + (other gt drain) * (other - drain)
    let other = vecmax(v(xdut.xreset_shifter.pull_right))
    let drain = drain + (other gt drain) * (other - drain)
    let other = vecmax(v(xdut.xreset_shifter.park_pull))
    let drain = drain + (other gt drain) * (other - drain)
    let {$keep}.drain_peaks[$index] = drain
    let fall = vecmin(order + samples * (v(xdut.detect_b) gt $half))
    if fall lt samples
      if fall gt 0
        set fall = $&fall
        let before = fall - 1
        set before = $&before
        let {$keep}.slopes[$index] = (v(xdut.detect_b)[$before] - v(xdut.detect_b)[$fall]) / (time[$fall] - time[$before])
      end
    end
  end
  let next = $index + 1
  set index = $&next
  destroy $curplot
end
setplot $keep

* two windows with the same crossing mean the sources repeated
* Crossings count as the same within 1e-20 s, far below what the noise moves them and far above the
* rounding of a time near 300 ps.
let distinct = 0
set index = 0
repeat 64
  let same = abs(crossings - crossings[$index]) lt 1e-20
  let distinct = distinct + found[$index] * (mean(same) * length(same) lt 1.5)
  let next = $index + 1
  set index = $&next
end
let jitter_distinct_crossings = distinct
echo "jitter_distinct_crossings = $&jitter_distinct_crossings"
if distinct gt 63.5
  let spread = crossings - mean(crossings)
  let jitter_rms_ps = sqrt(mean(spread * spread)) * 1e12
  echo "jitter_rms_ps = $&jitter_rms_ps"
  let jitter_latency_ps = (mean(crossings) - $onset) * 1e12
  echo "jitter_latency_ps = $&jitter_latency_ps"
end
let sense_max_v = vecmax(sense_peaks)
echo "sense_max_v = $&sense_max_v"
let thin_oxide_drain_max_v = vecmax(drain_peaks)
echo "thin_oxide_drain_max_v = $&thin_oxide_drain_max_v"

* the jitter from the .noise run
* The static copy's output noise over the band, over the mean slope of the block's detect_b at its
* crossing. It is printed only when every window crossed.
if vecmin(slopes) gt 0
  let detect_slope_v_per_ns = mean(slopes) * 1e-9
  echo "detect_slope_v_per_ns = $&detect_slope_v_per_ns"
  let noise_jitter_ps = {$noise_plot}.noise_output_mv * 1e-3 / mean(slopes) * 1e12
  echo "noise_jitter_ps = $&noise_jitter_ps"
end
.endc
.end
