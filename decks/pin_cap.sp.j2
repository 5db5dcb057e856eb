* chops pin capacitance  {{ title }}  corner {{ corner }}
{% if models -%}
.include "{{ models }}"
.include "{{ netlist }}"
{% endif -%}
.temp {{ temp }}
.options {{ options }}

* Supplies and pin sources
Vsupply vdd 0 {{ vdd }}
{% for pin in inputs -%}
V{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
* Device under test
{{ dut }}

.control
set wr_singlescale
set wr_vecnames
{% for point in points %}
* point {{ point.index }}: {{ point.label }}
{% for pin, wave in point.sources -%}
alter @v{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
wrdata {{ point.file }} v({{ point.pin }}) i(v{{ point.pin | lower }})
destroy all
{% endfor %}
echo chops-done
.endc
.end
