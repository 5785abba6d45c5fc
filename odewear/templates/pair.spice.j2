* common-centroid input pair, {{ nfet.units }} units of w = {{ nfet.width }} l = {{ nfet.length }} in each half
.subckt pair da db ga gb s vss
{% for half in ["a", "b"] %}
{% for unit in range(nfet.units) %}
x{{ half }}{{ unit + 1 }} d{{ half }} g{{ half }} s vss {{ nfet.model }} w={{ nfet.width }} l={{ nfet.length }}
{% endfor %}
{% endfor %}
.ends
