"""Measurements on ngspice output, usable as bench post scripts."""
