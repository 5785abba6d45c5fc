{% macro resistor_unit(name, near, far, sub) %}
x{{ name }} {{ near }} {{ far }} {{ sub }} {{ resistor.model }} w={{ resistor.width }} l={{ resistor.length }}
{% endmacro %}
{% macro fet_unit(name, kind, drain, gate, source, body, length) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ kind.model }} w={{ kind.width }} l={{ length }}
{% endmacro %}
{# a swept count keeps every unit up to its largest, each in an .if, and the unit that is last for a count
   takes the chain's far node #}
{% macro series(prefix, count, unit) -%}
{% if count is parameter %}
{% for number in range(1, count.most + 1) %}
{% if number < count.most %}
.if ({{ count.expression }} > {{ number }})
{{ unit(number, prefix ~ number) -}}
.elseif ({{ count.expression }} == {{ number }})
{% else %}
.if ({{ count.expression }} == {{ number }})
{% endif %}
{{ unit(number, none) -}}
.endif
{% endfor %}
{% else %}
{% for number in range(1, count + 1) %}
{{ unit(number, prefix ~ number if number < count else none) -}}
{% endfor %}
{% endif %}
{%- endmacro %}
{% macro chain(prefix, first, last, count, sub) -%}
{% macro link(number, far) %}{{ resistor_unit(prefix ~ number, first if number == 1 else prefix ~ (number - 1), far or last, sub) }}{% endmacro %}
{{ series(prefix, count, link) }}
{%- endmacro %}
{% macro fets(prefix, kind, drain, gate, source, body, length, count) -%}
{% if count is parameter %}
{% for number in range(1, count.most + 1) %}
.if ({{ count.expression }} >= {{ number }})
{{ fet_unit(prefix ~ number, kind, drain, gate, source, body, length) -}}
.endif
{% endfor %}
{% else %}
{% for number in range(1, count + 1) %}
{{ fet_unit(prefix ~ number, kind, drain, gate, source, body, length) -}}
{% endfor %}
{% endif %}
{%- endmacro %}
{% macro stack(prefix, kind, drain, gate, source, body, length, count) -%}
{% macro link(number, far) %}{{ fet_unit(prefix ~ number, kind, drain if number == 1 else prefix ~ (number - 1), gate, far or source, body, length) }}{% endmacro %}
{{ series(prefix, count, link) }}
{%- endmacro %}
* power-on reset with brown-out detection: complementary threshold cells on one ladder
.subckt por vdd vss rst_n

* ladder, with the offset and the hysteresis group between the two taps
{{ chain("rl", "vss", "tap_n", ladder.bottom, "vss") }}
{{ chain("ro", "tap_n", "group", ladder.offset, "vss") }}
{{ chain("rg", "group", "tap_p", ladder.group, "vss") }}
{{ chain("rt", "tap_p", "vdd", ladder.top, "vss") }}
{{ fets("mh", nfet, "group", "rst_n", "tap_p", "vss", switch.length, switch.units) }}

* nmos threshold cell
{{ fets("mna", nfet, "dn", "tap_n", "en", "vss", ncell.length, ncell.units) }}
{{ fets("mnb", nfet, "cmp", "tap_n", "xn", "vss", ncell.length, ncell.units * ncell.ratio) }}
{{ chain("rnd", "xn", "en", ncell.degeneration, "vss") }}
{{ chain("rnc", "en", "vss", ncell.common, "vss") }}
{{ fets("mpl", pfet, "dn", "dn", "vdd", "vdd", mirror.length, mirror.units) }}
{{ fets("mpm", pfet, "cmp", "dn", "vdd", "vdd", mirror.length, mirror.units) }}

* pmos threshold cell
{{ fets("mpa", pfet, "cmp", "tap_p", "ep", "vdd", pcell.length, pcell.units) }}
{{ fets("mpb", pfet, "dp", "tap_p", "xp", "vdd", pcell.length, pcell.units * pcell.ratio) }}
{{ chain("rpd", "xp", "ep", pcell.degeneration, "vss") }}
{{ chain("rpc", "ep", "vdd", pcell.common, "vss") }}
{{ fets("mnl", nfet, "dp", "dp", "vss", "vss", mirror.length, mirror.units) }}
{{ fets("mnm", nfet, "cmp", "dp", "vss", "vss", mirror.length, mirror.units) }}

* second gain stage
* The gate capacitors keep cmp low while vdd ramps faster than the cells can drive it.
{{ fets("mcc", nfet, "vss", "cmp", "vss", "vss", gain.cap_length, gain.caps) }}
{{ fets("mgn", nfet, "gain", "cmp", "vss", "vss", gain.length, 1) }}
{{ fets("mgp", pfet, "gain", "cmp", "vdd", "vdd", gain.length, 1) }}

* slow node, driven by a weak inverter
{{ stack("msn", nfet, "slow", "gain", "vss", "vss", filter.length, filter.nfets) }}
{{ stack("msp", pfet, "slow", "gain", "vdd", "vdd", filter.length, filter.pfets) }}
{{ fets("mcs", nfet, "vss", "slow", "vss", "vss", filter.cap_length, filter.caps) }}

* output stage
* The hold device is the last stage's nmos. Below 1 V it needs its gate within about 50 mV of vdd at ss_m40,
* so the gate follows vdd through pmos capacitors of 20 times its own gate area and a wide pmos before it.
{{ fets("mo1n", nfet, "hold", "slow", "vss", "vss", logic.length, 1) }}
{{ fets("mo1p", pfet, "hold", "slow", "vdd", "vdd", output.length, output.hold_pfets) }}
{{ fets("mch", pfet, "vdd", "hold", "vdd", "vdd", output.cap_length, output.hold_caps) }}
{{ fets("mo2n", nfet, "rst_n", "hold", "vss", "vss", output.length, output.nfets) }}
{{ fets("mo2p", pfet, "rst_n", "hold", "vdd", "vdd", output.length, output.pfets) }}
{% if supply.resistors %}

* low-supply reset
* Once vdd falls below 1.2 V to 1.8 V, as the corner sets it, the sense device lets go of the flag, which its resistors
* bring to vdd, and the kill device empties the slow node. The block then resets whatever charge its nodes held.
{{ chain("rf", "vdd", "flag", supply.resistors, "vss") }}
{{ fets("mfs", nfet, "flag", "rt" ~ supply.tap, "vss", "vss", supply.length, 1) }}
{{ fets("mfk", nfet, "slow", "flag", "vss", "vss", supply.kill_length, 1) }}
{% endif %}
.ends
