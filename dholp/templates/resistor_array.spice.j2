* {{ cell.name }}: written by dholp.primitives.resistor_array; do not edit
* {{ cell.kind }} ratio array, segment w={{ cell.w|um }} l={{ cell.l|um }}, {% for label, count in cell.resistors %}{{ label }} of {{ count }}{{ ", " if not loop.last }}{% endfor %}

* centroid offsets in pitches: {% for label, offset in cell.centroids %}{{ label }} {{ offset }}{{ " " if not loop.last }}{% endfor %}

.subckt {{ cell.name }} {{ cell.ports|join(' ') }}
{% for segment in segments %}
X{{ segment.name }} {{ segment.low }} {{ segment.high }} VSS {{ cell.kind }} w={{ cell.w|um }} l={{ cell.l|um }} b=0
{% endfor %}
.ends {{ cell.name }}
