* chops arc sweep  {{ cell }}  corner {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* Supplies and pin sources
Vsupply vdd 0 {{ vdd }}
{% for pin in inputs -%}
V{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
* Device under test, every output at the point's load
Xdut {{ ports }} {{ cell }}
{% for name in outputs -%}
Cload_{{ name | lower }} {{ name }} 0 1f
{% endfor -%}
{% if pulled -%}
* Hold and pull resistor of the three-state output, set per point
Rpull {{ output }} pull 1e12
Vpull pull 0 0
{% endif -%}
.end
