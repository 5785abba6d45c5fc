{% macro unit(name, near, far) %}
x{{ name }} {{ near }} {{ far }} vss {{ resistor.model }} w={{ resistor.width }} l={{ resistor.length }}
{% endmacro %}
.subckt por_resistors {{ ports | join(" ") }}
{% for chain, nodes in chains.items() %}
{% for number in range(1, nodes | length) %}
{{ unit(chain ~ number, nodes[number - 1], nodes[number]) -}}
{% endfor %}
{% endfor %}
* a dummy body at each end of the array, tied to vss
{{ unit("dummy1", "vss", "vss") -}}
{{ unit("dummy2", "vss", "vss") -}}
.ends
