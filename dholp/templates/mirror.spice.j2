* {{ cell.name }}: written by dholp.primitives.mirror; do not edit
* {{ cell.kind }} mirror {{ cell.ratios|join(':') }}, {{ cell.arrangement }}, unit w={{ cell.w|um }} l={{ cell.l|um }}
.subckt {{ cell.name }} {{ cell.ports|join(' ') }}
{% for unit in units %}
X{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} {{ unit.body }} {{ cell.model }} w={{ cell.w|um }} l={{ cell.l|um }} ng=1
{% endfor %}
.ends {{ cell.name }}
