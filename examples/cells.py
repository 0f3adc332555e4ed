from dholp.primitives import Mirror, ResistorArray

CELLS = [
    # 1:3 divider of 2 by 20 um rppd segments
    ResistorArray("ex_divider", "rppd", w=2, l=20, resistors=[("RTOP", 2), ("RBOT", 6)]),

    # 1:2 nmos mirror of 4 / 2 unit fingers
    Mirror("ex_mirror", "nmos", w=4, l=2, ratios=[1, 2]),
]
