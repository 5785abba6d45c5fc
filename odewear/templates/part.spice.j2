{% macro unit(name, drain, gate, source, body) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ device.model }} w={{ device.width }} l={{ part.length }}
{% endmacro %}
.subckt {{ part.name }} {{ part.ports }}
{% if part.style == "parallel" %}
{% for number in range(1, part.units + 1) %}
{{ unit("m" ~ number, "d", "g", "s", "b") -}}
{% endfor %}
{% elif part.style == "capacitor" %}
{% for number in range(1, part.units + 1) %}
{{ unit("m" ~ number, "t", "g", "t", "b") -}}
{% endfor %}
{% elif part.style == "series" %}
{% for number in range(1, part.units + 1) %}
{{ unit("m" ~ number, "d" if number == 1 else "n" ~ (number - 1), "g", "s" if number == part.units else "n" ~ number, "b") -}}
{% endfor %}
{% elif part.style == "threshold" %}
* the single side against ratio times as many units
{% for number in range(1, part.units + 1) %}
{{ unit("ma" ~ number, "da", "g", "sa", "b") -}}
{% endfor %}
{% for number in range(1, part.units * part.ratio + 1) %}
{{ unit("mb" ~ number, "db", "g", "sb", "b") -}}
{% endfor %}
{% endif %}
.ends
