* evenswitch arc {{ cell }} {{ pin }} {{ sense }} slew={{ slew_ps }}ps load={{ load_ff }}fF
{% for line in models %}{{ line }}
{% endfor %}.include {{ subckt_file }}
.temp {{ temperature }}
.options method=gear reltol=1e-4 itl4=200

* supplies and side inputs
vpwr vpwr 0 {{ vdd }}
{% for pin, level in side %}v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}
* related pin: low, up at t1, down at t2
vin {{ pin|lower }} 0 pwl(0 0 {{ t1 }} 0 {{ t1 + ramp_rise }} {{ vdd }} {{ t2 }} {{ vdd }} {{ t2 + ramp_fall }} 0)

xdut {{ ports|join(" ") }} {{ full_name }}
cload {{ output|lower }} 0 {{ load }}

.tran {{ step }} {{ stop }} 0 {{ max_step }}

* input rising edge
.measure tran {{ first_delay }} trig v({{ pin|lower }}) val={{ vin_rise }} rise=1 td={{ t0 }} targ v({{ output|lower }}) val={{ vout_first }} {{ first_dir }}=1 td={{ t0 }}
.measure tran {{ first_transition }} trig v({{ output|lower }}) val={{ first_slew_from }} {{ first_dir }}=1 td={{ t0 }} targ v({{ output|lower }}) val={{ first_slew_to }} {{ first_dir }}=1 td={{ t0 }}

* input falling edge
.measure tran {{ second_delay }} trig v({{ pin|lower }}) val={{ vin_fall }} fall=1 td={{ t2_window }} targ v({{ output|lower }}) val={{ vout_second }} {{ second_dir }}=1 td={{ t2_window }}
.measure tran {{ second_transition }} trig v({{ output|lower }}) val={{ second_slew_from }} {{ second_dir }}=1 td={{ t2_window }} targ v({{ output|lower }}) val={{ second_slew_to }} {{ second_dir }}=1 td={{ t2_window }}
.end
