* clover-sigma arc deck {{ name }}: {{ cell }} in {{ copies }} copies, section {{ section }}
{% for line in models -%}
{{ line }}
{% endfor -%}
.option seed={{ seed }}{% if options %} {{ options }}{% endif %}
.temp {{ temp }}
.param vdd={{ vdd }} thalf={{ thalf }} rrise={{ rrise }} rfall={{ rfall }} tstart={{ tstart }} cload={{ cload }} falling=0
.param{% for name, value in selectors.items() %} {{ name }}={{ value }}{% endfor %}

* CELL
{{ netlist }}

* SUPPLIES
vsupply supply 0 {vdd}
{% for copy in range(copies) %}
* COPY {{ copy }}
{% for pin, points in sources -%}
v{{ pin|lower }}_{{ copy }} {{ pin|lower }}_{{ copy }} 0 pwl({{ points }})
{% endfor -%}
x{{ copy }} {% for port in ports %}{{ nodes[port] if port in nodes else port|lower ~ '_' ~ copy }} {% endfor %}{{ cell }}
{% for pin in outputs -%}
cload{{ pin|lower }}_{{ copy }} {{ pin|lower }}_{{ copy }} 0 {cload}
{% endfor -%}
{% endfor %}
.save{% for copy in range(copies) %}{% for pin in saved %} v({{ pin|lower }}_{{ copy }}){% endfor %}{% if currents %}{% for pin in currents %} i(v{{ pin|lower }}_{{ copy }}){% endfor %}{% endif %}{% endfor %}
.end
