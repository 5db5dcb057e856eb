* chops arc sweep  {{ cell }}  corner {{ corner }}  {{ copies | length }} copies
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* Supplies and pin sources
Vsupply vdd 0 {{ vdd }}
{% for pin in inputs -%}
V{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
* Devices under test, every output of a copy at that copy's load
{% for copy in copies -%}
Xdut{{ loop.index0 }} {{ copy.ports }} {{ cell }}
{% for name in copy.outputs -%}
Cload_{{ name | lower }} {{ name }} 0 1f
{% endfor -%}
{% endfor -%}
* Halt flags: every input at a rail and every copy's output past the halt share of its swing
Bsettled settled 0 V = ({{ settled }}) ? 1 : 0
Bhalt_rise halt_rise 0 V = ((v(settled) > 0.5) && {{ passed }}) ? 1 : 0
Bhalt_fall halt_fall 0 V = ((v(settled) > 0.5) && {{ dropped }}) ? 1 : 0
{% if pulled -%}
* Hold and pull resistors of the three-state outputs, set per group
{% for copy in copies -%}
Rpull_{{ loop.index0 }} {{ output }}_{{ loop.index0 }} pull 1e12
{% endfor -%}
Vpull pull 0 0
{% endif -%}
.end
