* clover-sigma ring deck {{ name }}: {{ ring }}, {{ stages|length }} stages{% if chain %} opened as a chain{% endif %}, section {{ section }}
{% for line in models -%}
{{ line }}
{% endfor -%}
.option seed={{ seed }}{% if options %} {{ options }}{% endif %}
.temp {{ temp }}
.param vdd={{ vdd }}

* CELLS
{% for text in netlists -%}
{{ text }}
{% endfor %}
* SUPPLIES
vsupply supply 0 {vdd}

* STAGES: stage k drives node r<k> alone; its ring pin takes the node of the stage before it, and every other
* input is tied to a rail
{% for instance, ports, cell in instances -%}
{{ instance }} {{ ports|join(' ') }} {{ cell }}
{% endfor -%}
{% if chain %}
* CHAIN: one edge of each sense at the first stage's input, and a copy of the first stage as the last load
vsource rin 0 pwl({{ chain }})
{% else %}
* START: every node at the level of the stage before it, except the last, which is held against it
.ic{% for node, level in initial %} v({{ node }})={{ level }}{% endfor %}
{% endif %}
.save{% for node in saved %} v({{ node }}){% endfor %}
.end
