{% for part, device in groups %}
{% include "part.spice.j2" %}

{% endfor %}
* {{ description }}
.subckt {{ cell }} {{ ports | join(" ") }}
{% for name, nets, part in instances %}
{{ name }} {{ nets | join(" ") }} {{ part.name }}
{% endfor %}
.ends
