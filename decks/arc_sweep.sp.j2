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
* Halt flags: every input at a rail and the output past the halt share of its swing
Bsettled settled 0 V = ({{ settled }}) ? 1 : 0
Bhalt_rise halt_rise 0 V = ((v(settled) > 0.5) && (v({{ output }}) > {{ halt_high }})) ? 1 : 0
Bhalt_fall halt_fall 0 V = ((v(settled) > 0.5) && (v({{ output }}) < {{ halt_low }})) ? 1 : 0
{% if pulled -%}
* Hold and pull resistor of the three-state output, set per point
Rpull {{ output }} pull 1e12
Vpull pull 0 0
{% endif -%}
.end
