"""Device data of the kit's 3.3 V MOSFETs, swept in ngspice, for hand sizing."""
