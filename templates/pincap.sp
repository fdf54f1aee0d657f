* evenswitch pincap {{ cell }} {{ pin }}
{% for line in models %}{{ line }}
{% endfor %}.include {{ subckt_file }}
.temp {{ temperature }}
.options method=gear reltol=1e-4 itl4=200

* supplies and side inputs
vpwr vpwr 0 {{ vdd }}
{% for pin, level in side %}v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}
* each edge of the related pin drives its own copy from its DC state, through its own source,
* so each charge is that source's alone
vrise {{ pin|lower }}_rise 0 pwl(0 0 {{ t1 }} 0 {{ t1 + ramp_rise }} {{ vdd }})
vfall {{ pin|lower }}_fall 0 pwl(0 {{ vdd }} {{ t1 }} {{ vdd }} {{ t1 + ramp_fall }} 0)

xrise {{ ports_rise|join(" ") }} {{ full_name }}
xfall {{ ports_fall|join(" ") }} {{ full_name }}
crise {{ output|lower }}_rise 0 {{ load }}
cfall {{ output|lower }}_fall 0 {{ load }}

.tran {{ step }} {{ stop }} 0 {{ max_step }}

* charge drawn from each source over its edge
.measure tran charge_rise integ i(vrise) from={{ t0 }} to={{ measure_end }}
.measure tran charge_fall integ i(vfall) from={{ t0 }} to={{ measure_end }}
.end
