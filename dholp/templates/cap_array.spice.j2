* {{ cell.name }}: written by dholp.primitives.cap_array; do not edit
* cap_cmim array of {{ cell.side|um }} square units, {% for label, count in cell.capacitors %}{{ label }} of {{ count }}{{ ", " if not loop.last }}{% endfor %}

.subckt {{ cell.name }} {{ cell.ports|join(' ') }}
{% for name, top, bottom, row, column, dummy in units %}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ cell.side|um }} l={{ cell.side|um }}
{% endfor %}
.ends {{ cell.name }}
