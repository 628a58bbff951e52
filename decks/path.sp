* clover-sigma path testbench {{ name }}: {{ path }}, launch {{ edge }}, section {{ section }}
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
* SUPPLIES AND STIMULUS: the reset holds the launch flop at 0 through the operating point, and the clock's last
* rising edge launches the path
vsupply supply 0 {vdd}
vreset rst 0 pwl({{ reset }})
vclock clk 0 pwl({{ clock }})
vdata dlaunch 0 pwl({{ data }})

* PATH: the launch flop, then each cell of the path with its side inputs tied to rails
{% for instance, ports, cell in path_cells -%}
{{ instance }} {{ ports|join(' ') }} {{ cell }}
{% endfor %}
* FANOUT: every other pin on a path net, in a copy of its cell with its other inputs tied and its outputs open
{% for instance, ports, cell in loads -%}
{{ instance }} {{ ports|join(' ') }} {{ cell }}
{% endfor %}
.save{% for node in saved %} v({{ node }}){% endfor %}
.end
