import argparse
import pathlib
import tempfile

import klayout.db as db

from drawing import TRACK, TRUNK, Box, Drawing
from hawfold_bias import LEFT_WELL_BOTTOM, LINE, LINE_TOP, VBN_X
from hawfold_enable import BIAS_RISER, RISER as ENABLE_RISER

CELL = "hawfold"
BLOCKS = ["hawfold_core", "hawfold_bias", "hawfold_enable"]

# SUPPLY RING, um: vss inside, vdd outside, each on met3 and met4
RING_GAP = 0.6
CC_GAP = 1.4                            # below and right of the core, where Cc's met3 plate reaches its edge
RING_WIDTH = 1.2

# THE BLOCKS' PORTS, in the shared coordinates
CORE_VBN_BOTTOM = -21.985               # lower end of the core's vbn trunk
VBN_Y = -28.16                          # the bias block's vbn line, on the reference row's gate bar
REFERENCE_VSS_Y = -28.9                 # the reference row's vss track, the line's lower shield
CORE_RING_BOTTOM = -27.51               # the core's p-tap ring, the line's upper shield
CORE = {"vbnc": (5.0, -6.035), "vcn": (17.83, 17.19), "lpb": (15.8, -15.01), "vcp": (-8.735, 41.75),
        "vcpo": (13.66, 45.75), "inp": (9.85, 5.835), "inn": (9.85, 6.535), "out": (18.3, 34.015)}
BIAS_VBNC_X, BIAS_VCN_X = 8.675, 23.755
ENABLE_Y = {"drain": -26.95, "en": -23.07, "lp": -22.43, "vcp": -20.19, "vcpo": -19.55, "vdd": -18.745}
LPB_X = 14.2                            # clear of the bias block's vcp trunk
OUT_Y = 8.15
OUT_WIDTH = 0.8
PIN_LENGTH = 0.6                        # of each signal pin's shape, in from the macro's edge


def ring(d, box, width):
    """A closed ring on met3 and met4, joined by via3 along each side."""
    for layer in ("met3", "met4"):
        d.rect(layer, box.x0, box.y0, box.x1, box.y0 + width)
        d.rect(layer, box.x0, box.y1 - width, box.x1, box.y1)
        d.rect(layer, box.x0, box.y0, box.x0 + width, box.y1)
        d.rect(layer, box.x1 - width, box.y0, box.x1, box.y1)
    middle = width / 2
    for x in range(int(box.x0) + 2, int(box.x1) - 1, 4):
        d.square("via3", x, box.y0 + middle, 0.1)
        d.square("via3", x, box.y1 - middle, 0.1)
    for y in range(int(box.y0) + 2, int(box.y1) - 1, 4):
        d.square("via3", box.x0 + middle, y, 0.1)
        d.square("via3", box.x1 - middle, y, 0.1)


def draw(folder, blocks):
    d = Drawing(CELL, {}, folder)
    for path in blocks:
        d.layout.read(str(path))
    for name in BLOCKS:
        d.top.insert(db.DCellInstArray(d.layout.cell(name).cell_index(), db.DTrans()))
    inside = Box(-26.41, -83.01, 26.41, 47.06)
    vss_ring = Box(inside.x0 - RING_GAP - RING_WIDTH, inside.y0 - CC_GAP - RING_WIDTH,
                   inside.x1 + CC_GAP + RING_WIDTH, inside.y1 + RING_GAP + RING_WIDTH)
    vdd_ring = Box(vss_ring.x0 - RING_GAP - RING_WIDTH, vss_ring.y0 - RING_GAP - RING_WIDTH,
                   vss_ring.x1 + RING_GAP + RING_WIDTH, vss_ring.y1 + RING_GAP + RING_WIDTH)
    left, right = vdd_ring.x0, vdd_ring.x1
    vss_left, vss_right = vss_ring.x0 + RING_WIDTH / 2, vss_ring.x1 - RING_WIDTH / 2
    vdd_left, vdd_right = vdd_ring.x0 + RING_WIDTH / 2, vdd_ring.x1 - RING_WIDTH / 2

    # VBN
    # From the reference row's gate bar up the core's trunk, and left to the ibias pin, between
    # vss shields all the way: met3 shields beside the riser, the reference row's vss track and
    # a track over the core's p-tap ring beside the line.
    d.rect("met3", VBN_X - TRUNK / 2, VBN_Y, VBN_X + TRUNK / 2, CORE_VBN_BOTTOM + 0.2)
    for shield_x in (VBN_X - 0.75, VBN_X + 0.75):
        d.rect("met3", shield_x - 0.15, VBN_Y, shield_x + 0.15, CORE_VBN_BOTTOM - 0.05)
    d.track(left, VBN_X, VBN_Y)
    d.track(vss_left, -16.9, REFERENCE_VSS_Y)
    d.track(vss_left, VBN_X - 0.9, CORE_RING_BOTTOM)
    for x in (-14.105, -22.0):
        d.via1(x, CORE_RING_BOTTOM)
    d.via1(-19.53, VBN_Y)
    for y in (REFERENCE_VSS_Y, CORE_RING_BOTTOM):
        d.via2(vss_left, y)
    d.pin("met2", "ibias", left, VBN_Y - TRACK / 2, left + PIN_LENGTH, VBN_Y + TRACK / 2)

    # VBNC AND LPB
    # met4 lines across the band from the power-down block's clamp and lp inverter to risers into
    # the core. Both stop short of the core's Cc via stack.
    lines = {"vbnc": [ENABLE_RISER["vbnc"], 5.0, BIAS_VBNC_X], "lpb": [ENABLE_RISER["lpb"], LPB_X]}
    for net, xs in lines.items():
        y = LINE_TOP[net]
        d.rect("met4", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        for x in xs:
            d.via3(x, y)
    d.rect("met3", ENABLE_RISER["vbnc"] - TRUNK / 2, LINE_TOP["vbnc"] - 0.2, ENABLE_RISER["vbnc"] + TRUNK / 2,
           ENABLE_Y["drain"] + 0.2)
    d.via2(ENABLE_RISER["vbnc"], ENABLE_Y["drain"])
    d.rect("met3", ENABLE_RISER["lpb"] - TRUNK / 2, LINE_TOP["lpb"] - 0.2, ENABLE_RISER["lpb"] + TRUNK / 2,
           ENABLE_Y["drain"])
    d.trunk(5.0, [CORE["vbnc"][1]])
    d.rect("met3", 5.0 - TRUNK / 2, LINE_TOP["vbnc"] - 0.2, 5.0 + TRUNK / 2, CORE["vbnc"][1])
    d.rect("met3", LPB_X - TRUNK / 2, LINE_TOP["lpb"] - 0.2, LPB_X + TRUNK / 2, CORE["lpb"][1] + 0.2)
    d.via2(LPB_X, CORE["lpb"][1])
    d.track(LPB_X, CORE["lpb"][0], CORE["lpb"][1])

    # VCN
    # The bias block's vcn trunk rises in the column right of the core's p-tap ring to the M7 and
    # M8 gate track. The clamp's riser climbs the left column to a met2 line in the gap between
    # the core's two rings, which crosses the core on to that trunk.
    vcn_y = 19.35
    d.rect("met3", BIAS_VCN_X - TRUNK / 2, -31.7, BIAS_VCN_X + TRUNK / 2, vcn_y + 0.2)
    d.via2(BIAS_VCN_X, CORE["vcn"][1])
    d.track(19.7, BIAS_VCN_X, CORE["vcn"][1])
    d.trunk(ENABLE_RISER["vcn"], [ENABLE_Y["drain"], vcn_y])
    d.via2(BIAS_VCN_X, vcn_y)
    d.track(ENABLE_RISER["vcn"], BIAS_VCN_X, vcn_y)

    # VCP AND VCPO
    # The bias block's risers go on up the left column into the core's PMOS region.
    for net, x, start in (("vcp", BIAS_RISER["vcp"], LINE["vcp"]), ("vcpo", BIAS_RISER["vcpo"], ENABLE_Y["vcpo"])):
        y = CORE[net][1]
        d.rect("met3", x - TRUNK / 2, start - 0.2, x + TRUNK / 2, y + 0.2)
        d.via2(x, ENABLE_Y[net])
        d.via2(x, y)
        d.track(x, CORE[net][0] + 0.2, y)

    # EN AND LP
    d.track(left, -26.0, ENABLE_Y["en"])
    d.track(left, -26.0, ENABLE_Y["lp"])
    d.via2(BIAS_RISER["lp"], ENABLE_Y["lp"])
    for net in ("en", "lp"):
        d.pin("met2", net, left, ENABLE_Y[net] - TRACK / 2, left + PIN_LENGTH, ENABLE_Y[net] + TRACK / 2)

    # INP, INN AND OUT
    # inp and inn run on out of the quad's channel. inn steps over the core's out stub on met3,
    # and out leaves on wide met2 right beside it.
    d.track(CORE["inp"][0] - 0.2, right, CORE["inp"][1])
    inn_y = CORE["inn"][1]
    d.track(CORE["inn"][0] - 0.2, 17.4, inn_y)
    d.via2(17.4, inn_y)
    d.rect("met3", 17.4, inn_y - 0.15, 19.2, inn_y + 0.15)
    d.via2(19.2, inn_y)
    d.track(19.2, right, inn_y)
    d.via2(CORE["out"][0], OUT_Y)
    d.rect("met2", CORE["out"][0] - 0.2, OUT_Y - OUT_WIDTH / 2, right, OUT_Y + OUT_WIDTH / 2)
    for net, y, width in (("inp", CORE["inp"][1], TRACK), ("inn", inn_y, TRACK), ("out", OUT_Y, OUT_WIDTH)):
        d.pin("met2", net, right - PIN_LENGTH, y - width / 2, right, y + width / 2)

    # SUPPLY RING AND STRAPS
    ring(d, vss_ring, RING_WIDTH)
    ring(d, vdd_ring, RING_WIDTH)
    for net, box in (("vss", vss_ring), ("vdd", vdd_ring)):
        d.pin("met3", net, box.x0, box.y0 + RING_WIDTH, box.x0 + RING_WIDTH, box.y1 - RING_WIDTH)
    # vss: the core's p-tap ring on the right, the band's substrate strip on both sides
    for y in (-18.6, 9.14):
        d.track(23.2, vss_right, y)
        d.via2(vss_right, y)
    d.track(25.5, vss_right, -43.115)
    d.via1(25.5, -43.115)
    d.via2(vss_right, -43.115)
    d.track(vss_left, -16.795, -41.8)
    d.via1(-16.795, -41.8)
    d.via2(vss_left, -41.8)
    # vdd: the core's n-tap ring, the bias block's two wells and the power-down block's
    for x in (-20.0, 0.0, 20.0):
        d.rect("met2", x - TRACK / 2, 46.555, x + TRACK / 2, vdd_ring.y1 - RING_WIDTH / 2)
        d.via1(x, 46.555)
        d.via2(x, vdd_ring.y1 - RING_WIDTH / 2)
    for y in (38.0, 43.0):
        d.track(25.9, vdd_right, y)
        d.via1(25.905, y)
        d.via2(vdd_right, y)
    d.track(26.0, vdd_right, -35.0)
    d.via1(26.025, -35.0)
    d.via2(vdd_right, -35.0)
    for y, x in ((ENABLE_Y["vdd"], -23.5), (LEFT_WELL_BOTTOM + 0.205, -25.9)):
        d.track(vdd_left, x, y)
        d.via1(x, y)
        d.via2(vdd_left, y)
    return d


def main():
    parser = argparse.ArgumentParser(description="Write the hawfold macro from the three block layouts.")
    parser.add_argument("gds", help="output GDS file")
    parser.add_argument("blocks", nargs=3, help="the GDS files of hawfold_core, hawfold_bias and hawfold_enable")
    arguments = parser.parse_args()
    output = pathlib.Path(arguments.gds)
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="hawfold_") as folder:
        drawing = draw(folder, arguments.blocks)
    drawing.layout.write(str(output))


if __name__ == "__main__":
    main()
