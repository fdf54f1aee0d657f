* evenswitch arc {{ cell }} {{ pin }} {{ sense }} {% if points|length == 1 %}{{ points[0].label }}{% else %}batch of {{ points|length }} points{% endif %}
{% for line in models %}{{ line }}
{% endfor %}.include {{ subckt_file }}
.temp {{ temperature }}
.options method=gear reltol=1e-4 chgtol=1e-16 itl4=200

* supplies and side inputs
vpwr vpwr 0 {{ vdd }}
{% for pin, level in side %}v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}
{% macro rising(p) %}0 0 {{ p.t1 }} 0 {{ p.t1 + p.ramp_rise }} {{ vdd }}{% endmacro -%}
{% macro falling(p) %}0 {{ vdd }} {{ p.t1 }} {{ vdd }} {{ p.t1 + p.ramp_fall }} 0{% endmacro -%}
* two copies of the cell, one for each input edge, so that each output edge starts from the
* DC operating point and no internal node carries the other edge's history
vrise {{ pin|lower }}_rise 0 pwl({{ rising(points[0]) }})
vfall {{ pin|lower }}_fall 0 pwl({{ falling(points[0]) }})

xrise {{ ports_rise|join(" ") }} {{ full_name }}
xfall {{ ports_fall|join(" ") }} {{ full_name }}
crise {{ output|lower }}_rise 0 {{ points[0].load }}
cfall {{ output|lower }}_fall 0 {{ points[0].load }}

* every point sets its own edges and load, since the window follows the load;
* each output must sit on its rail at the end of the window
.control
{% for p in points %}{% set k = loop.index0 %}
echo evenswitch point {{ k }}
alter @vrise[pwl] = [ {{ rising(p) }} ]
alter @vfall[pwl] = [ {{ falling(p) }} ]
alter crise {{ p.load }}
alter cfall {{ p.load }}
tran {{ p.step }} {{ p.stop }} 0 {{ p.max_step }}
* input rising edge
meas tran {{ first_delay }}_{{ k }} trig v({{ pin|lower }}_rise) val={{ vin_rise }} rise=1 td={{ p.t0 }} targ v({{ output|lower }}_rise) val={{ vout_first }} {{ first_dir }}=1 td={{ p.t0 }}
meas tran {{ first_transition }}_{{ k }} trig v({{ output|lower }}_rise) val={{ first_slew_from }} {{ first_dir }}=1 td={{ p.t0 }} targ v({{ output|lower }}_rise) val={{ first_slew_to }} {{ first_dir }}=1 td={{ p.t0 }}
meas tran settled_{{ first_dir }}_{{ k }} find v({{ output|lower }}_rise) at={{ p.measure_end }}
* input falling edge
meas tran {{ second_delay }}_{{ k }} trig v({{ pin|lower }}_fall) val={{ vin_fall }} fall=1 td={{ p.t0 }} targ v({{ output|lower }}_fall) val={{ vout_second }} {{ second_dir }}=1 td={{ p.t0 }}
meas tran {{ second_transition }}_{{ k }} trig v({{ output|lower }}_fall) val={{ second_slew_from }} {{ second_dir }}=1 td={{ p.t0 }} targ v({{ output|lower }}_fall) val={{ second_slew_to }} {{ second_dir }}=1 td={{ p.t0 }}
meas tran settled_{{ second_dir }}_{{ k }} find v({{ output|lower }}_fall) at={{ p.measure_end }}
let time_points_{{ k }} = length(time)
print time_points_{{ k }}
destroy all
{% endfor %}
quit
.endc
.end
