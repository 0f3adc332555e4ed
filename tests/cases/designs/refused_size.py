from dholp.primitives import DiffPair, Mirror

CELLS = [
    DiffPair("good_pair", "nmos", 2, 1),
    Mirror("narrow_mirror", "nmos", w=0.25, l=1, ratios=[1, 2]),
]
