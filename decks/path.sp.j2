* chops path deck  {{ case }}  corner {{ corner }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* Supply
Vsupply vdd 0 {{ vdd }}
{% for copy in copies %}
* Path {{ copy.path }}, copy {{ copy.index }}
{% for line in copy.lines -%}
{{ line }}
{% endfor -%}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ step }}
{% for file, vectors in outputs -%}
wrdata {{ file }} {{ vectors | join(" ") }}
{% endfor -%}
echo chops-done
.endc
.end
