reset switch operating points for the recharge estimate
{{ model_section }}
.temp 27
vgate gate 0 {{ vgs }}
vsaturation drain_saturation 0 {{ vds_saturation }}
vtriode drain_triode 0 {{ vds_triode }}
xsaturation drain_saturation gate 0 0 sky130_fd_pr__{{ model }} W={{ width }} L={{ length }} nf=1 m={{ fingers }}
xtriode drain_triode gate 0 0 sky130_fd_pr__{{ model }} W={{ width }} L={{ length }} nf=1 m={{ fingers }}
.control
op
let i_saturation = -i(vsaturation)
let i_triode = -i(vtriode)
echo "i_saturation = $&i_saturation"
echo "i_triode = $&i_triode"
.endc
.end
