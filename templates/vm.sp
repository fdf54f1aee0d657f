* evenswitch vm {{ cell }} {{ pin }}
{% for line in models %}{{ line }}
{% endfor %}.include {{ subckt_file }}
.temp {{ temperature }}

* supplies and side inputs
vpwr vpwr 0 {{ vdd }}
{% for pin, level in side %}v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}vin {{ pin|lower }} 0 0

xdut {{ ports|join(" ") }} {{ full_name }}

.dc vin 0 {{ vdd }} {{ dc_step }}

* input level where the output crosses its delay threshold
.measure dc vm find v({{ pin|lower }}) when v({{ output|lower }})={{ vout_threshold }}
.end
