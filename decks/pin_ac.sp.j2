* chops small-signal pin capacitance  {{ title }}  corner {{ corner }}
{% if models -%}
.include "{{ models }}"
.include "{{ netlist }}"
{% endif -%}
.temp {{ temp }}
.options {{ options }}

* Supplies and pin sources
Vsupply vdd 0 {{ vdd }}
{% for pin in pins -%}
V{{ pin }} {{ pin }} 0 DC 0 AC {{ 1 if pin == probe else 0 }}
{% endfor %}
* Device under test
{{ dut }}

.control
{% for point in points %}
* point {{ point.index }}: {{ point.label }}
{% for pin, level in point.levels -%}
alter @v{{ pin | lower }}[dc] = {{ level }}
{% endfor -%}
ac lin 1 {{ frequency }} {{ frequency }}
let capacitance = -imag(i(v{{ probe | lower }})) / (2 * pi * {{ frequency }})
echo "chops-ac {{ point.index }} $&capacitance"
{% endfor %}
echo chops-done
.endc
.end
