* evenswitch arc {{ cell }} {{ pin }} {{ sense }} {% if points|length == 1 %}{{ points[0].label }}{% else %}batch of {{ points|length }} points{% endif %}
{% for line in models %}{{ line }}
{% endfor %}.include {{ subckt_file }}
.temp {{ temperature }}
.options method=gear reltol=1e-4 chgtol=1e-16 itl4=200

* supplies and side inputs
vpwr vpwr 0 {{ vdd }}
{% for pin, level in side %}v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}
{% macro pwl(p) %}0 0 {{ p.t1 }} 0 {{ p.t1 + p.ramp_rise }} {{ vdd }} {{ p.t2 }} {{ vdd }} {{ p.t2 + p.ramp_fall }} 0{% endmacro -%}
* related pin: low, up at t1, down at t2
vin {{ pin|lower }} 0 pwl({{ pwl(points[0]) }})

xdut {{ ports|join(" ") }} {{ full_name }}
cload {{ output|lower }} 0 {{ points[0].load }}

* every point sets its own edges and load, since the window follows the load;
* the output must sit on its rail at the end of each window
.control
{% for p in points %}{% set k = loop.index0 %}
echo evenswitch point {{ k }}
alter @vin[pwl] = [ {{ pwl(p) }} ]
alter cload {{ p.load }}
tran {{ p.step }} {{ p.stop }} 0 {{ p.max_step }}
* input rising edge
meas tran {{ first_delay }}_{{ k }} trig v({{ pin|lower }}) val={{ vin_rise }} rise=1 td={{ p.t0 }} targ v({{ output|lower }}) val={{ vout_first }} {{ first_dir }}=1 td={{ p.t0 }}
meas tran {{ first_transition }}_{{ k }} trig v({{ output|lower }}) val={{ first_slew_from }} {{ first_dir }}=1 td={{ p.t0 }} targ v({{ output|lower }}) val={{ first_slew_to }} {{ first_dir }}=1 td={{ p.t0 }}
meas tran settled_{{ first_dir }}_{{ k }} find v({{ output|lower }}) at={{ p.t2 }}
* input falling edge
meas tran {{ second_delay }}_{{ k }} trig v({{ pin|lower }}) val={{ vin_fall }} fall=1 td={{ p.t2_window }} targ v({{ output|lower }}) val={{ vout_second }} {{ second_dir }}=1 td={{ p.t2_window }}
meas tran {{ second_transition }}_{{ k }} trig v({{ output|lower }}) val={{ second_slew_from }} {{ second_dir }}=1 td={{ p.t2_window }} targ v({{ output|lower }}) val={{ second_slew_to }} {{ second_dir }}=1 td={{ p.t2_window }}
meas tran settled_{{ second_dir }}_{{ k }} find v({{ output|lower }}) at={{ p.stop }}
let time_points_{{ k }} = length(time)
print time_points_{{ k }}
destroy all
{% endfor %}
quit
.endc
.end
