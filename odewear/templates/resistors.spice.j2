{% macro unit(name, near, far) %}
x{{ name }} {{ near }} {{ far }} vss {{ resistor.model }} w={{ resistor.width }} l={{ resistor.length }}
{% endmacro %}
.subckt por_resistors {{ ports | join(" ") }}
{% for chain, (first, last) in ends.items() %}
{% for number in range(1, counts[chain] + 1) %}
{{ unit(chain ~ number, first if number == 1 else chain ~ "_" ~ (number - 1), last if number == counts[chain] else chain ~ "_" ~ number) -}}
{% endfor %}
{% endfor %}
* a dummy body at each end of the array, tied to vss
{{ unit("dummy1", "vss", "vss") -}}
{{ unit("dummy2", "vss", "vss") -}}
.ends
