"""The library's cells at their three sizes"""

from .layout.current_mirror import CurrentMirror
from .layout.current_source import CurrentSource
from .layout.diff_pair import DiffPair
from .layout.mim_array import MimArray
from .layout.resistor_array import ResistorArray
from .layout.rings import Ring


def library():
    """Every primitive cell that make builds, by name."""
    cells = [
        Ring("ptap_ring_s", "p", 10, 10),
        Ring("ptap_ring_m", "p", 30, 20),
        Ring("ptap_ring_l", "p", 80, 40),
        Ring("ntap_ring_s", "n", 10, 10),
        Ring("ntap_ring_m", "n", 30, 20),
        Ring("ntap_ring_l", "n", 80, 40),
        DiffPair("diff_pair_s", fingers=4, w=2, l=0.5),
        DiffPair("diff_pair_m", fingers=8, w=5, l=0.5),
        DiffPair("diff_pair_l", fingers=16, w=5, l=1, rows=2),
        DiffPair("diff_pair_split", fingers=4, w=7.5, l=0.5, sources="split"),
        # the detector's followers and replicas, 40 um2 a side
        DiffPair("diff_pair_follow", fingers=4, w=10, l=1, sources="split"),
        ResistorArray("resistor_array_s", segments=4, w=0.69, l=5),
        ResistorArray("resistor_array_m", segments=8, w=1.41, l=10),
        ResistorArray("resistor_array_l", segments=12, w=1.41, l=20),
        ResistorArray("resistor_array_pm", segments=8, w=1.41, l=10, join="parallel"),
        ResistorArray("resistor_array_w", segments=4, w=2.85, l=5),
        ResistorArray("resistor_array_n", segments=4, w=0.35, l=40),
        # output stage tail, degeneration and load, short for the output pole with the detector on
        # the outputs; the short degeneration keeps the gain at the tail's current
        ResistorArray("resistor_array_o", segments=4, w=5.73, l=16.5),
        ResistorArray("resistor_array_q", segments=4, w=5.73, l=9.5),
        ResistorArray("resistor_array_d", segments=16, w=1.41, l=1, join="parallel"),
        # the detector's V_R, both sections in series
        ResistorArray("resistor_array_r", segments=8, w=1.41, l=31.5, join="parallel"),
        MimArray("mim_array_s", rows=2, columns=2, unit=5),
        MimArray("mim_array_m", rows=4, columns=4, unit=5),
        MimArray("mim_array_l", rows=6, columns=6, unit=8),
        # the integrator's C_I, both sections in parallel
        MimArray("mim_array_i", rows=6, columns=6, unit=7),
    ]

    # the large mirrors' cascodes are 3 um long; see the primitives guide for the reason
    for size, w, l, cascode_l in (("s", 2, 1, 1), ("m", 5, 1, 1), ("l", 10, 2, 3)):
        for flavour in ("n", "p"):
            for ratio in (1, 2):
                cells.append(CurrentMirror(f"current_mirror_{flavour}{ratio}_{size}", flavour, ratio, w, l, cascode_l))

    # sizes and ratios that the VGA adds: w is the medium mirror twice as wide, c a little narrower
    cells += [
        CurrentMirror("current_mirror_n4_m", "n", 4, 5, 1),
        CurrentMirror("current_mirror_p4_m", "p", 4, 5, 1),
        CurrentMirror("current_mirror_n4_w", "n", 4, 10, 1),
        CurrentMirror("current_mirror_n2_c", "n", 2, 4.6, 1),
    ]

    # the integrator's and detector's current sources, 200 um2 a side at a low gm/Id
    cells += [
        CurrentMirror("current_mirror_n1_x", "n", 1, 10, 5, 1),
        CurrentMirror("current_mirror_p1_x", "p", 1, 10, 5, 1),
        CurrentMirror("current_mirror_n2_x", "n", 2, 10, 5, 1),
    ]

    # output-only sources on the loop's shared gate lines, named by flavour, units a side, d for two
    # outputs in common centroid, and size: w is W=10 L=1, c W=9.2 L=1, r W=9.6 L=1, t W=4 L=1,
    # s W=2 L=1, x W=10 L=5 with cascodes of L=1, v W=10 L=1 with cascodes of W=5 (a stage's fixed
    # loads, whose cascodes' drains sit on the stage's outputs, and the reference of their line vpf)
    sizes = {"w": (10, 1, 1, 10), "c": (9.2, 1, 1, 9.2), "r": (9.6, 1, 1, 9.6), "t": (4, 1, 1, 4), "s": (2, 1, 1, 2),
             "x": (10, 5, 1, 10), "v": (10, 1, 1, 5)}
    for code in ("n4_w", "n4d_w", "n8d_w", "n9_w", "n16_w", "n18_w", "n2_c", "n4_c", "n2d_c", "n4_r",
                 "p1_w", "p2_w", "p3_w", "p4_w", "p2_v", "p4d_v", "p2_t", "p2d_s",
                 "n2_x", "n6_x", "n8_x", "n12_x", "n2d_x", "n4d_x"):
        flavour, size = code[0], code[-1]
        count = code[1:-2]
        outputs = 2 if count.endswith("d") else 1
        w, l, cascode_l, cascode_w = sizes[size]
        cells.append(CurrentSource(f"current_source_{code}", flavour, int(count.rstrip("d")), w, l, cascode_l,
                                   outputs=outputs, cascode_w=cascode_w))
    return {cell.name: cell for cell in cells}
