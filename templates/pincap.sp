* evenswitch pincap {{ cell }} {{ pin }}
{% for line in models %}{{ line }}
{% endfor %}.include {{ subckt_file }}
.temp {{ temperature }}
.options method=gear reltol=1e-4 itl4=200

* supplies and side inputs
vpwr vpwr 0 {{ vdd }}
{% for pin, level in side %}v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}
* related pin through its own source, so the charge is the source's
vin {{ pin|lower }} 0 pwl(0 0 {{ t1 }} 0 {{ t1 + ramp_rise }} {{ vdd }} {{ t2 }} {{ vdd }} {{ t2 + ramp_fall }} 0)

xdut {{ ports|join(" ") }} {{ full_name }}
cload {{ output|lower }} 0 {{ load }}

.tran {{ step }} {{ stop }} 0 {{ max_step }}

* charge drawn from vin on each edge
.measure tran charge_rise integ i(vin) from={{ t0 }} to={{ t2_window }}
.measure tran charge_fall integ i(vin) from={{ t2_window }} to={{ stop }}
.end
