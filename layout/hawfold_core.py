import argparse
import pathlib
import tempfile

from drawing import STUB, TAP, TRACK, TRACK_PITCH, TRUNK, Box, Drawing, generate_devices

CELL = "hawfold_core"

# DEVICES
# Each is drawn by the kit's Magic generator. MOS gate contacts sit on one end only, so that
# the source and drain straps can run out of the other end to a routing channel.
DEVICES = {
    "quad": ("sky130_fd_pr__nfet_01v8_lvt", "w 10 l 0.75 nf 2 topc 1 botc 0"),  # one 20/0.75 quad segment, folded to half height
    "tail": ("sky130_fd_pr__nfet_01v8", "w 4 l 1 nf 11 topc 1 botc 0"),  # a row of eleven M0 units, the outer two rows
    "tail_inner": ("sky130_fd_pr__nfet_01v8", "w 4 l 1 nf 12 topc 1 botc 0"),  # a row of twelve, the inner two; 46 in all
    "tail_cascode": ("sky130_fd_pr__nfet_01v8", "w 5 l 0.5 nf 4 topc 1 botc 0"),  # M0c, 20/0.5 in four fingers of 5 um
    "mirror": ("sky130_fd_pr__pfet_01v8_lvt", "w 2 l 1 topc 0 botc 1"),  # mirror unit; gate contact below, drains run up
    "split": ("sky130_fd_pr__pfet_01v8_lvt", "w 4 l 2 topc 1 botc 0"),  # half of M11a or M12a, for the ABBA pair
    "diode_cascode": ("sky130_fd_pr__pfet_01v8_lvt", "w 6 l 1 nf 2 topc 1 botc 0"),  # M11b or M12b, 12/1 in two fingers
    "output_cascode": ("sky130_fd_pr__pfet_01v8", "w 10 l 1 nf 4 topc 1 botc 0"),  # M5 or M6, 40/1 in four fingers
    "n_cascode": ("sky130_fd_pr__nfet_01v8", "w 4 l 0.5 topc 1 botc 0"),  # M7 or M8 as in the schematic
    "load": ("sky130_fd_pr__nfet_01v8", "w 2 l 1 topc 1 botc 0"),  # M9 or M10 as in the schematic
    "rz": ("sky130_fd_pr__res_high_po_0p35", "l 3.24"),  # Rz, 4.2 kOhm at tt; also each of the two lp units
    "switch": ("sky130_fd_pr__nfet_01v8", "w 10 l 0.15 nf 8 topc 1 botc 1"),  # the Rz switch, 80/0.15 in eight fingers
    "cc": ("sky130_fd_pr__cap_mim_m3_1", "w 18 l 18"),  # one of the four Cc plates
}
QUAD_TRACK_PITCH = 1.3  # wide spaces keep the folding and mirror-gate tracks apart
BIAS_ROOM = 16.0        # between the p-tap ring and Cc, for the bias block's reference row under the tail


# CORE

def draw(folder):
    d = Drawing(CELL, DEVICES, folder)

    # INPUT QUAD
    # Two rows of ten columns: a dummy, eight nf=2 segments and a dummy. Each device has two
    # segments a row, mirrored between the rows, so that all four share one centroid.
    # The gates face a channel between the rows that holds inp and inn.
    quad_order = {
        "upper": ["dummy", "m1a", "m2a", "m1b", "m2b", "m2b", "m1b", "m2a", "m1a", "dummy"],
        "lower": ["dummy", "m1b", "m2b", "m1a", "m2a", "m2a", "m1a", "m2b", "m1b", "dummy"],
    }
    quad_drain = {"m1a": "x1", "m2a": "x2", "m1b": "g4", "m2b": "g3"}
    quad_gate = {"m1a": "inp", "m1b": "inp", "m2a": "inn", "m2b": "inn"}
    columns = [(index - 4.5) * 2.7 for index in range(10)]
    trunk_x = {"t": 0.0, "g3": -2.7, "g4": 2.7, "x1": -5.4, "x2": 5.4}

    gate_reach = 5.235                    # origin to the far edge of the gate pads
    inp_y = gate_reach + 0.6
    inn_y = inp_y + 0.7
    rows = {"lower": [d.place("quad", x, 0.0) for x in columns],
            "upper": [d.place("quad", x, inn_y + 0.6 + gate_reach, flip=True) for x in columns]}
    d.covering("nsdm", rows["lower"] + rows["upper"])

    quad_tracks = {}
    for row, placed_row in rows.items():
        middle = placed_row[0].diff.cy
        levels = {net: middle + (index - 2) * QUAD_TRACK_PITCH for index, net in enumerate(["g3", "x1", "t", "x2", "g4"])}
        quad_tracks[row] = levels
        reach = {net: [trunk_x[net]] for net in levels}
        for placed, name in zip(placed_row, quad_order[row]):
            if name == "dummy":
                continue
            d.connect(placed, ["t", quad_drain[name], "t"], levels)
            d.gate_to(placed, inp_y if quad_gate[name] == "inp" else inn_y)
            reach["t"] += [placed.straps[0].cx, placed.straps[2].cx]
            reach[quad_drain[name]].append(placed.straps[1].cx)
        for net, y in levels.items():
            d.span(y, reach[net])
    d.span(inp_y, [columns[1], columns[8]])
    d.span(inn_y, [columns[1], columns[8]])
    d.label("met2", "inp", columns[1], inp_y)
    d.label("met2", "inn", columns[1], inn_y)

    # TAIL
    # Four rows of M0 units under the quad (11, 12, 12 and 11), gates up, with M0c beside the top row.
    # Each row's source and drain tracks run over its own diffusion.
    tail_top = rows["lower"][0].diff.y0 - 1.77    # diffusion top of the first row
    tail_pitch = 5.25
    tail_rows = [d.place("tail_inner" if index in (1, 2) else "tail", -5.0, tail_top - 1.845 - index * tail_pitch)
                 for index in range(4)]
    cascode = d.place("tail_cascode", 5.0, tail_top - 2.345)
    d.covering("nsdm", tail_rows + [cascode])
    tail_levels = []
    for placed in tail_rows:
        top = placed.diff.y1
        levels = {"gate": top + 0.89, "t": top - 0.8, "tc": top - 0.8 - TRACK_PITCH, "vss": top - 0.8 - 2 * TRACK_PITCH}
        tail_levels.append(levels)
        d.connect(placed, (["vss", "tc"] * 7)[:len(placed.straps)], levels)
        d.gate_to(placed, levels["gate"])
    d.connect(cascode, ["tc", "t", "tc", "t", "tc"], tail_levels[0])
    d.gate_to(cascode, tail_levels[0]["gate"])
    vbn_x, tc_x = tail_rows[0].gate_bar.cx - 2.0, tail_rows[0].gate_bar.cx + 2.0
    for placed, levels in zip(tail_rows, tail_levels):
        d.span(levels["gate"], [vbn_x, placed.gate_bar.cx])
        d.span(levels["tc"], [strap.cx for strap in placed.straps[1::2]])
    d.span(tail_levels[0]["tc"], [tail_rows[0].straps[-1].cx, cascode.straps[-1].cx])
    d.span(tail_levels[0]["gate"], [cascode.gate_bar.cx])
    d.span(tail_levels[0]["t"], [cascode.straps[1].cx, cascode.straps[3].cx, trunk_x["t"]])
    d.trunk(vbn_x, [levels["gate"] for levels in tail_levels])
    d.trunk(tc_x, [levels["tc"] for levels in tail_levels])
    d.label("met2", "vbn", vbn_x, tail_levels[0]["gate"])
    d.label("met2", "vbnc", cascode.gate_bar.cx, tail_levels[0]["gate"])

    # OUTPUT NMOS
    # M9 M7 M8 M10 right of the quad and under M5 and M6, so that y1 stays short.
    ring_left, ring_middle, ring_right = -14.31, 13.9, 23.0
    output_top = 16.3
    m9 = d.place("load", 15.85, output_top - 0.845)
    m7 = d.place("n_cascode", 17.83, output_top - 1.845)
    m8 = d.place("n_cascode", 19.56, output_top - 1.845)
    m10 = d.place("load", 21.54, output_top - 0.845)
    d.covering("nsdm", [m9, m7, m8, m10])
    output_levels = {net: output_top - 4.6 - index * TRACK_PITCH for index, net in enumerate(["z1", "z2", "y1", "out", "vss"])}
    d.connect(m9, ["vss", "z1"], output_levels)
    d.connect(m7, ["z1", "y1"], output_levels)
    d.connect(m8, ["out", "z2"], output_levels)
    d.connect(m10, ["z2", "vss"], output_levels)
    vcn_y = output_top + 0.39 + 0.5
    y1_gate_y = vcn_y + TRACK_PITCH
    for placed in (m7, m8):
        d.gate_to(placed, vcn_y)
    for placed in (m9, m10):
        d.gate_to(placed, y1_gate_y)
    y1_x, out_x = 14.64, 18.3           # y1 clear of the middle tap and of M5's x1 strap
    d.span(vcn_y, [m7.gate_bar.cx, m8.gate_bar.cx])
    d.span(y1_gate_y, [y1_x, m10.gate_bar.cx])
    d.span(output_levels["z1"], [m9.straps[1].cx, m7.straps[0].cx])
    d.span(output_levels["z2"], [m8.straps[1].cx, m10.straps[0].cx])
    d.span(output_levels["y1"], [y1_x, m7.straps[1].cx])
    d.span(output_levels["out"], [m8.straps[0].cx, out_x])
    d.span(output_levels["vss"], [ring_middle + 0.2, ring_right + 0.2])
    d.via1(ring_middle + 0.205, output_levels["vss"])
    d.via1(ring_right + 0.205, output_levels["vss"])
    d.label("met2", "vcn", m7.gate_bar.cx, vcn_y)

    # ZERO RESISTOR
    rz = d.place("rz", out_x, output_levels["vss"] - 0.15 - 0.5 - 4.605)
    rz_out, rz_cz = sorted(rz.straps, key=lambda b: -b.cy)

    # NMOS RING
    ring_bottom = tail_rows[-1].diff.y0 - 0.125 - 0.5 - TAP
    ring_top = rows["upper"][0].diff.y1 + 0.875 + TAP
    d.ring("p", Box(ring_left, ring_bottom, ring_right + TAP, ring_top))
    d.tap("p", ring_middle, ring_bottom, ring_middle + TAP, ring_top, inset=TAP + 0.1)
    d.label("met1", "vss", ring_left + 0.2, ring_bottom + 0.2)
    floor = ring_bottom + TAP
    for placed_row in rows.values():
        d.tie_dummy(placed_row[0], placed_row[0].straps[0], ring_left + TAP)
        d.tie_dummy(placed_row[-1], placed_row[-1].straps[-1], ring_middle)
    for levels in tail_levels:
        d.span(levels["vss"], [ring_left + 0.205, ring_middle + 0.205], extra=0.2)
        d.via1(ring_left + 0.205, levels["vss"])
        d.via1(ring_middle + 0.205, levels["vss"])

    # LOW-POWER ZERO
    # Two more Rz units in series, lp1 under lp2, and the switch that shorts them in the main
    # mode, in the right column under Rz. At l = 0.15 the generator puts the switch's gate
    # contacts alternately above and below the fingers, so both rows of pads get a met1 bar,
    # joined on the left, and the drains and sources leave on met2 tracks across the fingers.
    cb_y = floor + 0.8
    switch = d.place("switch", 17.0, floor + 6.2)
    pads_below = [pad for pad in switch.gates if pad.cy < switch.diff.cy]
    pads_above = [pad for pad in switch.gates if pad.cy > switch.diff.cy]
    connector_x = switch.straps[0].x0 - 0.24
    below_y, above_y = min(pad.y0 for pad in pads_below) - 0.3, max(pad.y1 for pad in pads_above) + 0.3
    d.rect("met1", connector_x - 0.17, below_y, max(pad.x1 for pad in pads_below), max(pad.y1 for pad in pads_below))
    d.rect("met1", connector_x - 0.17, min(pad.y0 for pad in pads_above), max(pad.x1 for pad in pads_above), above_y)
    d.rect("met1", connector_x - 0.17, below_y, connector_x, above_y)
    lpb_x = pads_above[0].cx
    lpb_y = above_y + 0.4
    d.rect("met1", lpb_x - STUB / 2, above_y - 0.1, lpb_x + STUB / 2, lpb_y + 0.16)
    d.via1(lpb_x, lpb_y)
    d.span(lpb_y, [lpb_x])
    d.label("met2", "lpb", lpb_x, lpb_y)
    drain_y, source_y = switch.diff.cy - 2.5, switch.diff.cy + 2.5
    drains, sources = switch.straps[1::2], switch.straps[0::2]
    for strap in drains:
        d.via1(strap.cx, drain_y)
    for strap in sources:
        d.via1(strap.cx, source_y)
    join_x = switch.straps[-1].x1 + 0.5
    d.span(drain_y, [strap.cx for strap in drains] + [join_x], extra=0.2)
    d.rect("met2", join_x - TRACK / 2, cb_y - TRACK / 2, join_x + TRACK / 2, drain_y + TRACK / 2)
    d.span(source_y, [strap.cx for strap in sources] + [ring_right + 0.205], extra=0.2)
    d.via1(ring_right + 0.205, source_y)
    lp_x = 20.8
    lp1 = d.place("rz", lp_x, cb_y + 0.5 + 4.48)
    lp2 = d.place("rz", lp_x, lp1.bbox.y1 + 0.4 + 4.48)
    lp1_cb, lp1_cl = sorted(lp1.straps, key=lambda b: b.cy)
    lp2_cl, lp2_vss = sorted(lp2.straps, key=lambda b: b.cy)
    d.strap_to(lp1_cb, cb_y)
    d.rect("met1", lp1_cl.x0, lp1_cl.y1 - 0.3, lp1_cl.x1, lp2_cl.y0 + 0.3)
    d.rect("met1", lp2_vss.x0, lp2_vss.y1 - 0.3, lp2_vss.x1, lp2.bbox.y1 + 0.5)
    d.rect("met1", lp2_vss.x0, lp2.bbox.y1 + 0.2, ring_right + 0.2, lp2.bbox.y1 + 0.5)
    cb_x = 17.2
    d.span(cb_y, [cb_x, join_x, lp_x], extra=0.2)

    # PMOS CHANNEL UNDER THE MIRRORS
    nwell_bottom = ring_top + 1.0
    pring_bottom = nwell_bottom + 0.3
    g3_gate_y = pring_bottom + TAP + 0.7
    g4_gate_y = g3_gate_y + 1.5

    # RECYCLING MIRRORS
    # One row of 2/1 units, M3 : M4 at 8 : 1 : 3 a side, symmetric about the centre with
    # M3 and M4 exchanged, and a dummy at each end. M3a and M4a share the row's centroid.
    left_half = ["3a", "4a", "4a", "3a", "4a", "3a", "3a", "4a", "3c", "4c", "3c", "3b"]
    swap = {"3": "4", "4": "3"}
    right_half = [swap[unit[0]] + unit[1] for unit in reversed(left_half)]
    mirror_order = ["dummy"] + left_half + right_half + ["dummy"]
    mirror_drain = {"3a": "x1", "4a": "x2", "3b": "n", "4b": "n", "3c": "s3", "4c": "s4"}
    mirror_y = g4_gate_y + 0.15 + 0.35 + 1.255
    mirror = [d.place("mirror", (index - 12.5) * 1.95, mirror_y) for index in range(26)]
    d.covering("psdm", mirror)

    # x1 and x2 set the folding poles, so their tracks keep wide spaces to their neighbours.
    c1_base = mirror[0].diff.y1 + 0.62
    c1 = {net: c1_base + offset for net, offset in
          (("vdd", 0.0), ("x1", 1.3), ("s3", 2.6), ("n", 3.24), ("s4", 3.88), ("x2", 5.18))}
    link_x = {"s3": -7.6, "n": 0.0, "s4": 7.6, "x1": 10.8, "x2": 17.2}
    for index, (placed, unit) in enumerate(zip(mirror, mirror_order)):
        if unit == "dummy":
            continue
        nets = ["vdd", mirror_drain[unit]] if index < 13 else [mirror_drain[unit], "vdd"]
        d.connect(placed, nets, c1)
        d.gate_to(placed, g3_gate_y if unit[0] == "3" else g4_gate_y)
    for net, y in c1.items():
        xs = [placed.straps[0].cx for placed, unit in zip(mirror, mirror_order)
              if unit != "dummy" and (net == "vdd" or mirror_drain[unit] == net)]
        xs += [link_x[net]] if net in link_x else []
        xs += [trunk_x[net]] if net in trunk_x else []
        d.span(y, xs, extra=0.6)
    for side, y in (("3", g3_gate_y), ("4", g4_gate_y)):
        d.span(y, [placed.gate_bar.cx for placed, unit in zip(mirror, mirror_order) if unit[0] == side])

    # CASCODES
    # M11a and M12a as a common-centroid pair of two 4/2 segments each, M11b and M12b
    # outside them, and M5 and M6 side by side. Tracks that share a level never overlap.
    level = [max(c1.values()) + (index + 1) * TRACK_PITCH for index in range(4)]
    row_bottom = level[3] + 0.15 + 0.5
    m11b = d.place("diode_cascode", -8.335, row_bottom + 3.18)
    split = [d.place("split", x, row_bottom + 2.18) for x in (-4.8, -1.6, 1.6, 4.8)]
    m12b = d.place("diode_cascode", 8.335, row_bottom + 3.18)
    m5 = d.place("output_cascode", 14.06, row_bottom + 5.18)
    m6 = d.place("output_cascode", 20.37, row_bottom + 5.18)
    d.covering("psdm", [m11b] + split + [m12b, m5, m6])
    cascode_levels = {"s3": level[0], "s4": level[0], "x1": level[0], "n": level[1], "x2": level[1],
                      "g3": level[2], "y1": level[2], "g4": level[3], "out": level[3]}
    d.connect(m11b, ["s3", "g3", "s3"], cascode_levels)
    d.connect(m12b, ["s4", "g4", "s4"], cascode_levels)
    for placed, nets in zip(split, (["n", "g3"], ["n", "g4"], ["g4", "n"], ["g3", "n"])):
        d.connect(placed, nets, cascode_levels)
    d.connect(m5, ["x1", "y1", "x1", "y1", "x1"], cascode_levels)
    d.connect(m6, ["x2", "out", "x2", "out", "x2"], cascode_levels)
    vcp_y = m11b.gate_bar.y1 + 0.65
    vcpo_y = m5.gate_bar.y1 + 0.65
    for placed in [m11b] + split + [m12b]:
        d.gate_to(placed, vcp_y)
    for placed in (m5, m6):
        d.gate_to(placed, vcpo_y)
    d.span(vcp_y, [m11b.gate_bar.cx, m12b.gate_bar.cx])
    d.span(vcpo_y, [m5.gate_bar.cx, m6.gate_bar.cx])
    d.span(level[0], [m11b.straps[0].cx, m11b.straps[2].cx, link_x["s3"]])
    d.span(level[0], [m12b.straps[0].cx, m12b.straps[2].cx, link_x["s4"]])
    d.span(level[0], [link_x["x1"], m5.straps[4].cx])
    d.span(level[1], [split[0].straps[0].cx, split[3].straps[1].cx])
    d.span(level[1], [link_x["x2"], m6.straps[4].cx])
    d.span(level[2], [m11b.straps[1].cx, split[3].straps[0].cx])
    d.span(level[2], [m5.straps[1].cx, m5.straps[3].cx, y1_x])
    d.span(level[3], [split[1].straps[1].cx, m12b.straps[1].cx])
    d.span(level[3], [m6.straps[1].cx, m6.straps[3].cx, out_x])
    d.label("met2", "vcp", m11b.gate_bar.cx, vcp_y)
    d.label("met2", "vcpo", m5.gate_bar.cx, vcpo_y)
    d.label("met2", "out", out_x, level[3])

    # PMOS RING AND WELL
    pring = Box(-26.11, pring_bottom, 26.11, vcpo_y + 0.6 + TAP)
    d.ring("n", pring)
    d.rect("nwell", pring.x0 - 0.3, nwell_bottom, pring.x1 + 0.3, pring.y1 + 0.3)
    d.label("met1", "vdd", pring.x0 + 0.2, pring.y0 + 0.2)
    d.tie_dummy(mirror[0], mirror[0].straps[0], pring.x0 + TAP)
    d.tie_dummy(mirror[-1], mirror[-1].straps[-1], pring.x1 - TAP)
    d.span(c1["vdd"], [pring.x0 + 0.205, pring.x1 - 0.205], extra=0.2)
    d.via1(pring.x0 + 0.205, c1["vdd"])
    d.via1(pring.x1 - 0.205, c1["vdd"])

    # TRUNKS
    lower, upper = quad_tracks["lower"], quad_tracks["upper"]
    d.trunk(trunk_x["g3"], [lower["g3"], upper["g3"], g3_gate_y, level[2]])
    d.trunk(trunk_x["g4"], [lower["g4"], upper["g4"], g4_gate_y, level[3]])
    d.trunk(trunk_x["x1"], [lower["x1"], upper["x1"], c1["x1"]])
    d.trunk(trunk_x["x2"], [lower["x2"], upper["x2"], c1["x2"]])
    d.trunk(trunk_x["t"], [lower["t"], upper["t"], tail_levels[0]["t"]])
    d.trunk(link_x["s3"], [c1["s3"], level[0]])
    d.trunk(link_x["s4"], [c1["s4"], level[0]])
    d.trunk(link_x["n"], [c1["n"], level[1]])
    d.trunk(link_x["x1"], [c1["x1"], level[0]])
    d.trunk(link_x["x2"], [c1["x2"], level[1]])
    d.trunk(y1_x, [output_levels["y1"], y1_gate_y, level[2]])
    d.trunk(out_x, [rz_out.y1 - 0.3, output_levels["out"], level[3]])
    d.rect("met2", out_x - 0.16, rz_out.y1 - 0.9, out_x + 0.16, rz_out.y1 - 0.3)
    d.via1(out_x, rz_out.y1 - 0.9)

    # COMPENSATION CAPACITOR
    # Four plates in two columns, flush with the n-well's right edge. The bottom plates are one
    # met3 shape on cb, and the top plates are joined on met4 and reach the far end of the zero
    # resistor through a via stack.
    cell = d.devices["cc"].bbox
    plate_edge = 0.395                    # cell edge to the met4 top plate
    join = 1.535                          # width of the met4 joins
    right = pring.x1 + 0.3 - cell.x1
    plate_x = [right - (cell.x1 - cell.x0) - 1.5, right]
    plate_top = ring_bottom - 1.0 - BIAS_ROOM
    plate_y = [plate_top - cell.y1, plate_top - cell.y1 - (cell.y1 - cell.y0) - 1.5]
    for x in plate_x:
        for y in plate_y:
            d.place("cc", x, y)
    d.rect("met3", plate_x[0] + cell.x0, plate_y[1] + cell.y0, plate_x[1] + cell.x1, plate_y[0] + cell.y1)
    left_edge = cell.x0 + plate_edge
    top_edge = cell.y1 - plate_edge
    for x in plate_x:
        d.rect("met4", x + left_edge, plate_y[1] - top_edge, x + left_edge + join, plate_y[0] + top_edge)
    gap_y = (plate_y[0] + plate_y[1]) / 2
    d.rect("met4", plate_x[0] + left_edge, gap_y - 0.3, plate_x[1] + left_edge + join, gap_y + 0.3)
    landing = plate_y[0] + cell.y1 - 0.7
    cz_terminal = rz_cz
    stack_y = cz_terminal.y0 + 0.3
    d.via1(out_x, stack_y)
    d.rect("met2", out_x - 0.16, stack_y - 0.7, out_x + 0.16, stack_y)
    d.via2(out_x, stack_y - 0.7)
    d.rect("met3", out_x - 0.2, stack_y - 1.4, out_x + 0.2, stack_y - 0.7)
    d.via3(out_x, stack_y - 1.4)
    d.rect("met4", out_x - 0.3, landing, out_x + 0.3, stack_y - 1.4)
    d.rect("met3", cb_x - TRUNK / 2, landing, cb_x + TRUNK / 2, cb_y)
    d.via2(cb_x, cb_y)
    return d


def main():
    parser = argparse.ArgumentParser(description="Write the hawfold_core layout.")
    parser.add_argument("gds", help="output GDS file")
    arguments = parser.parse_args()
    output = pathlib.Path(arguments.gds)
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="hawfold_devices_") as folder:
        generate_devices(CELL, DEVICES, folder)
        drawing = draw(folder)
    drawing.layout.write(str(output))


if __name__ == "__main__":
    main()
