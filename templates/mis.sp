* evenswitch mis {{ cell }} {{ pins|join("+") }} {% if points|length == 1 %}{{ points[0].label }}{% else %}batch of {{ points|length }} points{% endif %}
{% for line in models %}{{ line }}
{% endfor %}.include {{ subckt_file }}
.temp {{ temperature }}
.options method=gear reltol=1e-4 chgtol=1e-16 itl4=200

* supplies, side inputs and held inputs
vpwr vpwr 0 {{ vdd }}
{% for node, level in levels %}v{{ node }} {{ node }} 0 {{ level }}
{% endfor %}
* one source for each input that switches in each copy
{% for node in sources %}v{{ node }} {{ node }} 0 pwl({{ points[0].waves[loop.index0] }})
{% endfor %}
* the copy in which every listed input switches, then one copy for each of them alone;
* each copy starts from the DC operating point
{% for copy in copies %}x{{ copy.name }} {{ copy.ports|join(" ") }} {{ full_name }}
c{{ copy.name }} {{ copy.output }} 0 {{ points[0].load }}
{% endfor %}
.control
{% for p in points %}{% set k = loop.index0 %}
echo evenswitch point {{ k }}
{% for node in sources %}alter @v{{ node }}[pwl] = [ {{ p.waves[loop.index0] }} ]
{% endfor %}{% for copy in copies %}alter c{{ copy.name }} {{ p.load }}
{% endfor %}tran {{ p.step }} {{ p.stop }} 0 {{ p.max_step }}
{% for copy in copies %}{% for d in copy.delays %}meas tran {{ d.name }}_{{ k }} trig v({{ d.node }}) val={{ d.threshold }} {{ d.dir }}=1 td={{ p.t0 }} targ v({{ copy.output }}) val={{ vout }} {{ out_dir }}=1 td={{ p.t0 }}
{% endfor %}meas tran {{ copy.transition }}_{{ k }} trig v({{ copy.output }}) val={{ slew_from }} {{ out_dir }}=1 td={{ p.t0 }} targ v({{ copy.output }}) val={{ slew_to }} {{ out_dir }}=1 td={{ p.t0 }}
meas tran {{ copy.settled }}_{{ k }} find v({{ copy.output }}) at={{ p.measure_end }}
{% endfor %}let time_points_{{ k }} = length(time)
print time_points_{{ k }}
destroy all
{% endfor %}
quit
.endc
.end
