from dholp.primitives import CapArray, DiffPair, Mirror, ResistorArray

CELLS = [
    # MIRRORS
    Mirror("nmirror_1to4_w2l1", "nmos", w=2, l=1, ratios=[1, 4]),
    Mirror("nmirror_1to4_w4l2", "nmos", w=4, l=2, ratios=[1, 4], arrangement="interdigitated"),
    Mirror("pmirror_1to1to2_w2l1", "pmos", w=2, l=1, ratios=[1, 1, 2], units=2),
    Mirror("pmirror_1to1to2_w5l2", "pmos", w=5, l=2, ratios=[1, 1, 2], arrangement="interdigitated"),

    # PAIRS
    DiffPair("npair_w2l1", "nmos", w=2, l=1, fingers=2),
    DiffPair("npair_w4l1", "nmos", w=4, l=1, fingers=4),
    DiffPair("ppair_w2l1", "pmos", w=2, l=1, fingers=2),
    DiffPair("ppair_w5l1", "pmos", w=5, l=1, fingers=4),

    # RESISTOR ARRAYS
    # 16 kOhm rppd segments for the oscillator: R1, R3, R6 = 80k, R4 = 112k, R5 = 160k
    ResistorArray("osc_rarray", "rppd", w=2, l=123.55,
                  resistors=[("R1", 5), ("R3", 5), ("R4", 7), ("R5", 10), ("R6", 5)]),
    ResistorArray("rhigh_ratio", "rhigh", w=1, l=13.42, resistors=[("R1", 4), ("R2", 8)]),

    # CAPACITOR ARRAYS
    # 18.2 um units of 0.5 pF, four to each 2 pF capacitor
    CapArray("cap_array_3x2p", side=18.2, capacitors=[("C1", 4), ("C2", 4), ("C3", 4)], rows=3),
    CapArray("cap_ratio_1to4", side=12, capacitors=[("C1", 2), ("C2", 8)], rows=2),
]
