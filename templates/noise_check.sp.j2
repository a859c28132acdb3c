discriminator noise sources against its .noise integral, corner {{ corner }}
.lib {{ library }} {{ process }}
.temp {{ temperature }}
.options gmin={{ gmin }} seed={{ seed }}
.param noise_step={{ step }}
.include {{ cells }}

.subckt unit_inverter input output vdd vss
xn output input vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
xp output input vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 m=2
.ends unit_inverter

* the discriminator armed, its sense node at the threshold with the noise source in series
vvdd vdd 0 {{ vdd }}
varmed armed 0 {{ vdd }}
vstatic sense_bias 0 dc 0 ac 1
vsigma sigma 0 0
vunit unit 0 dc 0 trrandom(2 {noise_step} 0 1 0)
bnoise sense sense_bias v = v(sigma) * v(unit)
xdiscriminator sense armed detect_b out vdd 0 discriminator
xdetect detect_b detect vdd 0 unit_inverter
cout out 0 10f
vnoise_step noise_step 0 {noise_step}

.control
op
let half = v(vdd) / 2
set half = $&half
let step = v(noise_step)
set step = $&step
dc vstatic 0 {{ vdd }} 1m
meas dc threshold when v(detect_b)=$half fall=1
let noise_threshold_v = threshold
echo "noise_threshold_v = $&noise_threshold_v"
alter vstatic dc = $&noise_threshold_v

* the jitter bench's band-equivalent density and source sizing, line for line
noise v(detect_b) vstatic dec 40 100meg 10g
setplot previous
let density = inoise_spectrum * inoise_spectrum
let gain = (onoise_spectrum / inoise_spectrum) ^ 2
let count = length(frequency)
let width = frequency[count - 40, count - 1] - frequency[count - 41, count - 2]
let output_band = mean(width * (density[count - 40, count - 1] * gain[count - 40, count - 1] + density[count - 41, count - 2] * gain[count - 41, count - 2]) / 2)
let gain_band = mean(width * (gain[count - 40, count - 1] + gain[count - 41, count - 2]) / 2)
let band_density = output_band / gain_band
let noise_density_nv = sqrt(band_density) * 1e9
echo "noise_density_nv = $&noise_density_nv"
let noise_sigma_mv = sqrt(band_density / (2 * $step)) * 1e3
echo "noise_sigma_mv = $&noise_sigma_mv"
let band_low_hz = frequency[count - 41]
echo "band_low_hz = $&band_low_hz"
let band_high_hz = frequency[count - 1]
echo "band_high_hz = $&band_high_hz"
let noise_output_uv = sqrt(output_band * length(width)) * 1e6
echo "noise_output_uv = $&noise_output_uv"

* the same sources in a transient at the static bias
let sigma = noise_sigma_mv * 1e-3
alter vsigma dc = $&sigma
save detect_b unit
tran {{ step }} {{ length }} 0 {{ step }}
wrdata {{ table }} v(detect_b) v(unit)
.endc
.end
