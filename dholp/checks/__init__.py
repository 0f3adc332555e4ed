"""Layout checks of our own, run on the built GDS beside the kit's deck."""
