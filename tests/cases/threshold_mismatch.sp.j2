threshold mismatch of a device at its fingers and at one finger
* the FET models of the library's {{ process }}_mm section, without the legacy models that take seconds to parse
.param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {{ models }}/parameters_fet_{{ process }}.spice
.include {{ models }}/parameters_res_nom.spice
.include {{ models }}/parameters_cap_nom.spice
.include {{ models }}/models_global.spice
.include {{ models }}/models_fet.spice
.option seed={{ seed }}
.temp {{ temperature }}
vgate gate 0 {{ vgs }}
vdrain drain 0 {{ vds }}
{% for index in range(count) %}
vfingers{{ index }} drain fingers{{ index }} 0
xfingers{{ index }} fingers{{ index }} gate 0 0 sky130_fd_pr__{{ model }} W={{ width }} L={{ length }} nf=1 mult={{ fingers }} m={{ fingers }}
vfinger{{ index }} drain finger{{ index }} 0
xfinger{{ index }} finger{{ index }} gate 0 0 sky130_fd_pr__{{ model }} W={{ width }} L={{ length }} nf=1 m=1
{% endfor %}
.control
{% for step in (0, 1) %}
{% if step %}alter vgate dc={{ vgs + lift }}
{% endif %}op
{% for index in range(count) %}
let id = i(vfingers{{ index }})
echo "fingers{{ step }}_{{ index }} = $&id"
let id = i(vfinger{{ index }})
echo "finger{{ step }}_{{ index }} = $&id"
{% endfor %}
{% endfor %}
.endc
.end
