* clover-sigma flop deck {{ name }}: {{ cell }} in {{ copies }} copies, section {{ section }}
{% for line in models -%}
{{ line }}
{% endfor -%}
.option seed={{ seed }}{% if options %} {{ options }}{% endif %}
.temp {{ temp }}
.param vdd={{ vdd }} cload={{ cload }}
{% for pin in inputs -%}
.param l0_{{ pin|lower }}=0{% for event in range(1, events + 1) %} t{{ event }}_{{ pin|lower }}={{ 100 + event }}n r{{ event }}_{{ pin|lower }}=10p l{{ event }}_{{ pin|lower }}=0{% endfor %}
{% endfor %}

* CELL
{{ netlist }}

* SUPPLIES
vsupply supply 0 {vdd}

* INPUTS: every copy sees the same waveforms; each pin holds its level and makes up to {{ events }} ramps
{% for pin in inputs -%}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 {vdd*l0_{{ pin|lower }}}{% for event in range(1, events + 1) %} {t{{ event }}_{{ pin|lower }}} {vdd*l{{ event - 1 }}_{{ pin|lower }}} {t{{ event }}_{{ pin|lower }}+r{{ event }}_{{ pin|lower }}} {vdd*l{{ event }}_{{ pin|lower }}}{% endfor %})
{% endfor %}
{% for copy in range(copies) %}
* COPY {{ copy }}
x{{ copy }} {% for port in ports %}{{ nodes[port] if port in nodes else (port|lower ~ '_' ~ copy if port in outputs else port|lower) }} {% endfor %}{{ cell }}
{% for pin in outputs -%}
cload{{ pin|lower }}_{{ copy }} {{ pin|lower }}_{{ copy }} 0 {cload}
{% endfor -%}
{% endfor %}
.save{% for pin in inputs %} v({{ pin|lower }}){% endfor %}{% for copy in range(copies) %}{% for pin in outputs %} v({{ pin|lower }}_{{ copy }}){% endfor %}{% endfor %}{% for pin in currents %} i(v{{ pin|lower }}){% endfor %}
.end
