from dholp.primitives import CapArray, DiffPair, Mirror, ResistorArray

CELLS = [
    # MIRRORS
    Mirror("size_nmirror_w03_l045", "nmos", w=0.3, l=0.45, ratios=[1, 2]),
    Mirror("size_pmirror_w03_l04", "pmos", w=0.3, l=0.4, ratios=[1, 3], arrangement="interdigitated"),
    Mirror("size_nmirror_w20_l10", "nmos", w=20, l=10, ratios=[1, 1], arrangement="interdigitated"),
    Mirror("size_pmirror_w10_l5", "pmos", w=10, l=5, ratios=[1, 2, 4]),
    Mirror("size_nmirror_1to8_u3", "nmos", w=3, l=1, ratios=[1, 8], units=3, arrangement="interdigitated",
           dummies=2),
    # ABCDDCBA
    Mirror("size_pmirror_quad", "pmos", w=2, l=1, ratios=[1, 1, 1, 1], units=2),

    # PAIRS
    DiffPair("size_npair_w03_l045", "nmos", w=0.3, l=0.45, fingers=2),
    DiffPair("size_ppair_w03_l04", "pmos", w=0.3, l=0.4, fingers=2),
    DiffPair("size_npair_w20_l10", "nmos", w=20, l=10, fingers=2),
    DiffPair("size_ppair_w10_l2_f8", "pmos", w=10, l=2, fingers=8),
    DiffPair("size_npair_w35_l075_f6", "nmos", w=3.5, l=0.75, fingers=6, dummies=2),

    # RESISTOR ARRAYS
    ResistorArray("size_rppd_least", "rppd", w=0.5, l=0.5, resistors=[("RA", 1), ("RB", 2)]),
    ResistorArray("size_rppd_large", "rppd", w=10, l=200, resistors=[("RA", 2), ("RB", 3)]),
    ResistorArray("size_rhigh_least", "rhigh", w=0.5, l=0.5, resistors=[("RA", 2), ("RB", 1)]),
    # 3:5 leaves the centroids 0.27 pitch apart
    ResistorArray("size_rhigh_3to5", "rhigh", w=5, l=100, resistors=[("RA", 3), ("RB", 5)]),
    ResistorArray("size_rppd_three", "rppd", w=1.5, l=30, resistors=[("RA", 1), ("RB", 4), ("RC", 6)],
                  dummies=2),
    ResistorArray("size_rhigh_even", "rhigh", w=2, l=20, resistors=[("RA", 4), ("RB", 8), ("RC", 2)]),

    # CAPACITOR ARRAYS
    CapArray("size_cap_side6", side=6, capacitors=[("C1", 1), ("C2", 2)], rows=1),
    CapArray("size_cap_side30", side=30, capacitors=[("C1", 2), ("C2", 2)], rows=2),
    # quarter side off the 5 nm grid
    CapArray("size_cap_side1145", side=11.45, capacitors=[("C1", 6), ("C2", 8)], rows=2),
    CapArray("size_cap_rows3", side=7.29, capacitors=[("C1", 3), ("C2", 6)], rows=3),
    CapArray("size_cap_rows4", side=15.07, capacitors=[("C1", 4), ("C2", 4), ("C3", 8)], rows=4),
]
