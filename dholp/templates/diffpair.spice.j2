* {{ cell.name }}: written by dholp.primitives.diffpair; do not edit
* {{ cell.kind }} ABBA pair, {{ cell.fingers }} fingers a side, unit w={{ cell.w|um }} l={{ cell.l|um }}
.subckt {{ cell.name }} {{ cell.ports|join(' ') }}
{% for unit in units %}
X{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} {{ unit.body }} {{ cell.model }} w={{ cell.w|um }} l={{ cell.l|um }} ng=1
{% endfor %}
.ends {{ cell.name }}
