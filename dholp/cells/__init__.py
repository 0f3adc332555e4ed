"""Cell generators of the oscillator: hand sizing, primitive subcells and netlists."""
