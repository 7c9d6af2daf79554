# extracted wiring per um of block width, from signoff extract of the block with supply straps, split
# tracks and twisted buses (68.62 um wide): p-n coupling of each node, each net to the supplies, ground
# and inputs, and between the nodes with the same and with the opposite sign
WIRING = {"pn1": 34.81e-15, "pn2": 41.82e-15, "rest1": 24.26e-15, "rest2": 21.23e-15,
          "same": 8.02e-15, "opposite": 9.14e-15}
WIRING_WIDTH = 68.62


def block_size(design, kit=None):
    from .layout import draw_biquad

    drawing = draw_biquad(design, kit=kit)
    box = drawing.cell.bbox()
    return box.width() / 1000, box.height() / 1000


def wiring_estimate(width_um):
    w = {kind: farad * width_um / WIRING_WIDTH for kind, farad in WIRING.items()}
    return [("out1p", "out1n", w["pn1"]), ("out2p", "out2n", w["pn2"]),
            ("out1p", "vss", w["rest1"]), ("out1n", "vss", w["rest1"]),
            ("out2p", "vss", w["rest2"]), ("out2n", "vss", w["rest2"]),
            ("out1p", "out2p", w["same"]), ("out1n", "out2n", w["same"]),
            ("out1p", "out2n", w["opposite"]), ("out1n", "out2p", w["opposite"])]
