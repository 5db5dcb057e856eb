* point {{ point.index }}: {{ point.label }}
{% for pin, wave in point.sources -%}
alter @v{{ pin | lower }}[pwl] = [ {{ wave }} ]
{% endfor -%}
alter cload {{ point.load }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
wrdata {{ point.file }} v({{ point.pin }}) v({{ output }})
destroy all
