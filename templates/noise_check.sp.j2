discriminator noise sources against its .noise integral, corner {{ corner }}
.lib {{ library }} {{ process }}
.temp {{ temperature }}
.options gmin={{ gmin }} seed={{ seed }}
.param noise_step=2p
.include {{ cells }}

* the control's detect inverter, whose PMOS has one finger
.subckt detect_inverter input output vdd vss
xn output input vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xp output input vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=1
.ends detect_inverter

* the discriminator armed, its sense node at the threshold with the noise source in series
vvdd vdd 0 {{ vdd }}
varmed armed 0 {{ vdd }}
vstatic sense_bias 0 dc 0 ac 1
vsigma sigma 0 0
vunit unit 0 dc 0 trrandom(2 {noise_step} 0 1 0)
bnoise sense sense_bias v = v(sigma) * v(unit)
xdiscriminator sense armed detect_b out vdd 0 discriminator
xdetect detect_b detect vdd 0 detect_inverter
cout out 0 10f

.control
op
let half = v(vdd) / 2
set half = $&half
dc vstatic 0 {{ vdd }} 1m
meas dc threshold when v(detect_b)=$half fall=1
let noise_threshold_v = threshold
echo "noise_threshold_v = $&noise_threshold_v"
alter vstatic dc = $&noise_threshold_v

* the jitter bench's band, density and source sizing, line for line
noise v(detect_b) vstatic dec 40 1meg 100g
setplot previous
let density = inoise_spectrum * inoise_spectrum
let gain = (onoise_spectrum / inoise_spectrum) ^ 2
let count = length(frequency)
let order = vector(count)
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
let step = floor(1 / (8 * noise_band_high_hz) / 2p) * 2p
let step = step + (step lt 2p) * (2p - step)
set step = $&step
let noise_step_ps = step * 1e12
echo "noise_step_ps = $&noise_step_ps"
let noise_sigma_mv = sqrt(band_density / (2 * step)) * 1e3
echo "noise_sigma_mv = $&noise_sigma_mv"
alter @vunit[trrandom] = [ 2 $step 0 1 0 ]

* the same source in a transient at the static bias
let sigma = noise_sigma_mv * 1e-3
alter vsigma dc = $&sigma
let length = {{ periods }} / noise_band_low_hz
set length = $&length
let transient_length_us = length * 1e6
echo "transient_length_us = $&transient_length_us"
save detect_b unit
tran $step $length 0 $step
wrdata {{ table }} v(detect_b) v(unit)
.endc
.end
