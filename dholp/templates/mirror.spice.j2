* {{ cell.name }}: written by dholp.primitives.mirror; do not edit
* {{ cell.kind }} mirror {{ cell.ratios|join(':') }}, {{ cell.arrangement }}, unit w={{ cell.w|um }} l={{ cell.l|um }}
* centroid offsets in pitches: {% for output, offset in cell.centroids %}{{ output }} {{ offset }}{{ " " if not loop.last }}{% endfor %}

.subckt {{ cell.name }} {{ cell.ports|join(' ') }}
{% for unit in units %}
X{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} {{ unit.body }} {{ cell.model }} w={{ cell.w|um }} l={{ cell.l|um }} ng=1
{% endfor %}
.ends {{ cell.name }}
