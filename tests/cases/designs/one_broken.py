from dholp.primitives import DiffPair


class NoGds(DiffPair):
    """A pair whose Tcl quits before Magic writes the GDS."""

    def magic_tcl(self, gds_path):
        return "quit -noprompt\n"


class MagicError(DiffPair):
    """A pair whose Tcl makes Magic exit with an error after printing a few lines."""

    def magic_tcl(self, gds_path):
        return "puts stderr {first line}\nputs stderr {second line}\nexit 3\n"


CELLS = [
    DiffPair("good_pair", "nmos", 2, 1),
    NoGds("no_gds_pair", "nmos", 2, 1),
    MagicError("magic_error_pair", "pmos", 2, 1),
]
