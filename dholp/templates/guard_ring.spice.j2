* {{ ring.name }}: written by dholp.primitives.guard_ring; do not edit
* {{ ring.kind }} guard ring, {{ ring.rows }} contact rows, tied to {{ ring.net }}
.subckt {{ ring.name }} {{ ring.net }}
.ends {{ ring.name }}
