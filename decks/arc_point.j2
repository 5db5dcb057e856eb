* group {{ group.index }}: {{ group.label }}
{% for pin, wave in group.sources -%}
alter @v{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
{% for load in group.loads -%}
{% set copy = loop.index0 -%}
{% for name in outputs -%}
alter cload_{{ name | lower }}_{{ copy }} {{ load }}
{% endfor -%}
{% if group.pull -%}
alter rpull_{{ copy }} = {{ group.pull[0] }}
{% endif -%}
{% endfor -%}
{% if group.pull -%}
alter @vpull[dc] = {{ group.pull[1] }}
{% endif -%}
{% if group.halt -%}
stop when v({{ group.halt }}) > 0.5
{% endif -%}
tran {{ group.step }} {{ group.stop }} 0 {{ group.step }}
wrdata {{ group.file }} v({{ group.pin }}){% for name in group.nodes %} v({{ name }}){% endfor %}{% if group.halt %} v({{ group.halt }}){% endif %}
destroy all
delete all
