* clover-sigma pair deck {{ name }}: {{ pairs }} pairs of {{ model }} w={{ width }} l={{ length }}, section {{ section }}
{% for line in models -%}
{{ line }}
{% endfor -%}
.option seed={{ seed }}
.temp {{ temp }}

* BIAS
vgate gate 0 {{ vgs }}
vdrain drain 0 {{ vds }}

* PAIRS
{% for pair in range(pairs) -%}
xa{{ pair }} drain gate 0 0 {{ model }} w={{ width }} l={{ length }}
xb{{ pair }} drain gate 0 0 {{ model }} w={{ width }} l={{ length }}
{% endfor %}
{% for pair in range(pairs) -%}
.save{% for side in ("a", "b") %}{% for quantity in ("vth", "id", "gm") %} @m.x{{ side }}{{ pair }}.{{ device }}[{{ quantity }}]{% endfor %}{% endfor %}
{% endfor -%}
.end
