import argparse
import pathlib
import tempfile

from drawing import TAP, TRUNK, Box, Drawing, generate_devices
from hawfold_core import BIAS_ROOM

CELL = "hawfold_bias"
RESISTOR_SEGMENT = 39.0  # um, each of the nine vcpo resistor segments

# DEVICES
# Every MOS has its gate contacts on top, as the core's tail rows. Wide PMOS are folded into
# fingers, and xmspt and xmso are each two switch devices in parallel, so that no row of the
# PMOS group is taller than 2 um.
DEVICES = {
    "reference": ("sky130_fd_pr__nfet_01v8", "w 4 l 1 nf 14 topc 1 botc 0"),  # twelve reference units and two dummies, the tail's pitch
    "self_cascode": ("sky130_fd_pr__nfet_01v8_lvt", "w 4 l 0.5 nf 12 topc 1 botc 0"),  # xmdc and xmdcl, one finger each
    "lp_switch": ("sky130_fd_pr__nfet_01v8", "w 4 l 0.5 topc 1 botc 0"),  # xmsl
    "copies": ("sky130_fd_pr__nfet_01v8", "w 4 l 1 nf 10 topc 1 botc 0"),  # xmnp and xmno, with two dummies
    "vcp_diode": ("sky130_fd_pr__pfet_01v8_lvt", "w 1.6 l 1 nf 4 topc 1 botc 0"),  # xmpb, 6.4/1 in four fingers
    "copy_diode": ("sky130_fd_pr__pfet_01v8_lvt", "w 1.6 l 1 nf 2 topc 1 botc 0"),  # xmpb_n or xmpb_c, 3.2/1 in two
    "triode": ("sky130_fd_pr__pfet_01v8_lvt", "w 2 l 4.35 topc 1 botc 0"),  # xmpt
    "half_triode": ("sky130_fd_pr__pfet_01v8_lvt", "w 1 l 4.35 topc 1 botc 0"),  # xmptl, xmpt_n or xmpt_c
    "quarter_triode": ("sky130_fd_pr__pfet_01v8_lvt", "w 0.5 l 4.35 topc 1 botc 0"),  # xmptl_n or xmptl_c
    "switch": ("sky130_fd_pr__pfet_01v8", "w 2 l 0.15 topc 1 botc 0"),  # xmspt_n, xmspt_c, or half of xmspt or xmso
    "vcpo_diode": ("sky130_fd_pr__pfet_01v8", "w 5 l 2 topc 0 botc 1"),  # xmob, gate below so its straps leave upward
    "vcn_diode": ("sky130_fd_pr__nfet_01v8", "w 0.42 l 1.05 topc 1 botc 0"),  # xmnb
    "vcn_triode": ("sky130_fd_pr__nfet_01v8", "w 0.42 l 8 topc 1 botc 0"),  # xmna
    "vbnc_diode": ("sky130_fd_pr__nfet_01v8", "w 1 l 0.5 topc 1 botc 0"),  # xmcb
    "vbnc_triode": ("sky130_fd_pr__nfet_01v8", "w 0.42 l 2.8 topc 1 botc 0"),  # xmca
    "resistor": ("sky130_fd_pr__res_high_po_0p35", f"l {RESISTOR_SEGMENT} nx 9"),  # the vcpo resistor, nine segments
}

# THE CORE, in its own coordinates, which every block shares
CORE_LEFT = -26.41
RING_BOTTOM = -27.71                    # bottom edge of the core's p-tap ring
CC_TOP = RING_BOTTOM - 1.0 - BIAS_ROOM
CORE_BOTTOM = CC_TOP - 38.3
TAIL_X = -5.0                           # centre of the tail rows
VBN_X = -7.0                            # the core's vbn trunk

# VERTICALS IN THE LEFT COLUMN (met3) AND LINES ACROSS THE BAND (met4)
RISER = {"vdd": -20.3, "pr": -19.6, "po": -18.82, "lp": -17.8, "vcp": -17.1, "vcpo": -16.4}
LINE = {"vdd": -28.485, "lp": -29.2, "vcp": -29.9}
LINE_TOP = {"lpb": -30.6, "vbnc": -31.3}   # drawn by the macro, listed for its routes
LEFT_TAP_X = -17.0
LEFT_WELL_BOTTOM = -16.85


def bar(d, pads):
    """A met1 bar over a run of gate pads, tall enough for a via."""
    box = Box(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y0 + 0.36)
    d.box("met1", box)
    return box


def tie_end_dummies(d, placed):
    """Short the end fingers' gates to their outer straps, which are on vss."""
    first, last = placed.gates[0], placed.gates[-1]
    d.rect("met1", placed.straps[0].x0, placed.straps[0].y1 - 0.3, first.x0 + 0.3, first.y1)
    d.rect("met1", last.x1 - 0.3, placed.straps[-1].y1 - 0.3, placed.straps[-1].x1, last.y1)


def segment(d, y, xs, extra=0.2):
    """A met2 track wide enough to cover the landings of via1 and via2."""
    d.rect("met2", min(xs) - extra, y - 0.2, max(xs) + extra, y + 0.2)


def riser(d, x, ys, reach=()):
    """A met3 vertical with a via2 onto each track in ys, running on to the heights in reach."""
    every = list(ys) + list(reach)
    d.rect("met3", x - TRUNK / 2, min(every) - 0.2, x + TRUNK / 2, max(every) + 0.2)
    for y in ys:
        d.via2(x, y)


def line(d, y, x0, x1):
    d.rect("met4", x0, y - 0.15, x1, y + 0.15)


def draw(folder):
    d = Drawing(CELL, DEVICES, folder)

    # REFERENCE ROW
    # Twelve 4/1 units under the tail, its pitch and orientation, a dummy at each end. The four
    # main units share the two middle drains, and four lp units sit on either side. Every
    # source is on vss.
    reference = d.place_top("reference", TAIL_X, RING_BOTTOM - 0.79)
    top = reference.diff.y1
    reference_levels = {"vss": top - 0.4, "vbnd": top - 1.1, "vbnds": top - 1.8}
    reference_nets = ["vss", "vss", "vbnds", "vss", "vbnds", "vss", "vbnd", "vss", "vbnd",
                      "vss", "vbnds", "vss", "vbnds", "vss", "vss"]
    d.connect(reference, reference_nets, reference_levels)
    tie_end_dummies(d, reference)
    reference_bar = bar(d, reference.gates[1:-1])
    d.covering("nsdm", [reference])

    # SELF-CASCODES AND THE LP SWITCH
    # One lvt row, gates and drains on vbn: the drains run up into the gate bar. xmsl sits at
    # the row's right end, between the lp units' drains and the lp self-cascodes' sources.
    cascode_top = reference.diff.y0 - 0.9
    cascode = d.place_top("self_cascode", VBN_X, cascode_top)
    cascode_levels = {"vbnd": cascode_top - 0.4, "vbndl": cascode_top - 1.1}
    cascode_bar = bar(d, cascode.gates)
    d.rect("met1", cascode.straps[0].x0, cascode_bar.y0, cascode.straps[-1].x1, cascode_bar.y1)
    for index, strap in enumerate(cascode.straps):
        if index % 2 == 0:
            d.rect("met1", strap.x0, strap.y1 - 0.1, strap.x1, cascode_bar.y0 + 0.1)
        else:
            d.strap_to(strap, cascode_levels["vbnd" if index < 4 else "vbndl"])
    lp_switch = d.place_top("lp_switch", cascode.bbox.x1 + 0.6 + 0.665, cascode_top)
    d.strap_to(lp_switch.straps[0], cascode_levels["vbnd"])
    d.strap_to(lp_switch.straps[1], cascode_levels["vbndl"])
    switch_bar = Box(lp_switch.gates[0].x0, lp_switch.gates[0].y0, lp_switch.gates[0].x1 + 1.0,
                     lp_switch.gates[0].y0 + 0.36)
    d.box("met1", switch_bar)
    lp_x = switch_bar.x1 - 0.2
    d.covering("nsdm", [cascode, lp_switch])

    vbnd_x = -4.5
    segment(d, reference_levels["vbnd"], [reference.straps[6].cx, reference.straps[8].cx, vbnd_x])
    segment(d, cascode_levels["vbnd"], [cascode.straps[1].cx, cascode.straps[3].cx, vbnd_x])
    d.trunk(vbnd_x, [reference_levels["vbnd"], cascode_levels["vbnd"]])
    vbnds_x = lp_switch.straps[0].cx
    segment(d, reference_levels["vbnds"], [reference.straps[k].cx for k in (2, 4, 10, 12)])
    segment(d, cascode_levels["vbnd"], [vbnds_x])
    d.trunk(vbnds_x, [reference_levels["vbnds"], cascode_levels["vbnd"]])
    segment(d, cascode_levels["vbndl"], [strap.cx for strap in cascode.straps[5:12:2]] + [lp_switch.straps[1].cx])

    # COPIES
    # xmnp (vcp) and xmno (vcpo), 4/1 units at the reference's pitch, a dummy at each end.
    copies_top = cascode.diff.y0 - 0.9
    copies = d.place_top("copies", -9.0, copies_top)
    copies_levels = {"vss": copies_top - 0.4, "vcp": copies_top - 1.1, "vcpo": copies_top - 1.8}
    copies_nets = ["vss", "vss", "vcp", "vss", "vcp", "vss", "vcpo", "vss", "vcpo", "vss", "vss"]
    tie_end_dummies(d, copies)
    copies_bar = bar(d, copies.gates[1:-1])
    d.covering("nsdm", [copies])
    strip_top = min(copies.diff.y0 - 0.625, -42.91)
    for strap, net in zip(copies.straps, copies_nets):
        if net == "vss":
            d.rect("met1", strap.x0, strip_top - 0.2, strap.x1, strap.y0 + 0.1)
        else:
            d.strap_to(strap, copies_levels[net])
    segment(d, copies_levels["vcp"], [copies.straps[2].cx, copies.straps[4].cx, RISER["vcp"]])
    segment(d, copies_levels["vcpo"], [copies.straps[6].cx, copies.straps[8].cx, RISER["vcpo"]])

    # SUBSTRATE TAPS
    d.tap("p", LEFT_TAP_X, strip_top - TAP, 25.8, strip_top)
    d.tap("p", LEFT_TAP_X, strip_top - TAP, LEFT_TAP_X + TAP, reference.diff.y1, inset=TAP + 0.1)
    segment(d, reference_levels["vss"], [LEFT_TAP_X + 0.205] + [strap.cx for strap, net in
                                                                 zip(reference.straps, reference_nets) if net == "vss"])
    d.via1(LEFT_TAP_X + 0.205, reference_levels["vss"])
    d.label("met1", "vss", LEFT_TAP_X + 0.2, strip_top - 0.2)

    # VBN TRUNK
    # One met3 line at the core's vbn trunk joins the three gate bars, between two vss shields
    # that land on the reference row's vss track.
    for gate_bar in (reference_bar, cascode_bar, copies_bar):
        d.stack(VBN_X, gate_bar.cy)
    d.rect("met3", VBN_X - TRUNK / 2, copies_bar.cy - 0.2, VBN_X + TRUNK / 2, reference_bar.cy + 0.2)
    for shield_x in (VBN_X - 0.75, VBN_X + 0.75):
        d.rect("met3", shield_x - 0.15, copies_bar.cy - 0.5, shield_x + 0.15, reference_bar.cy + 0.3)
        d.via2(shield_x, reference_levels["vss"])
    d.label("met3", "vbn", VBN_X, reference_bar.cy)

    # PMOS GROUP
    # Three columns in an n-well of its own right of the reference row, one for each stack
    # fed from vcp: vbnc, vcp and vcn. Each column holds the cascode diode and the lp switch
    # on top, the triode under them and the lp triode at the bottom, so that each stack's
    # nodes are joined by short met3 trunks inside its column.
    ring_top = -28.1 - 0.18
    row_top = [ring_top - TAP - 1.91]
    row_top += [row_top[0] - 3.4, row_top[0] - 6.8]
    levels = {"a": row_top[0] - 0.4, "b": row_top[0] - 1.1, "g1": row_top[0] + 0.89, "g2": row_top[0] + 1.59,
              "r2": row_top[1] - 0.45, "g3": row_top[1] + 0.89, "r3": row_top[2] - 0.25, "g4": row_top[2] + 0.89}
    columns = {
        "vbnc": {"x": 8.115, "switches": [6.015], "diode": ("copy_diode", 8.675), "triode": "half_triode",
                 "lp_triode": "quarter_triode", "vdd_x": 6.55},
        "vcp": {"x": 13.9, "switches": [11.855, 13.055], "diode": ("vcp_diode", 17.095), "triode": "triode",
                "lp_triode": "half_triode", "vdd_x": 12.455},
        "vcn": {"x": 22.815, "switches": [21.095], "diode": ("copy_diode", 23.755), "triode": "half_triode",
                "lp_triode": "quarter_triode", "vdd_x": 21.63},
    }
    bottoms = []
    pmos = []
    gate_spans = {"g1": [], "g2": [], "g3": [], "g4": []}
    output_x = {}
    for name, column in columns.items():
        x = column["x"]
        ptl_x, pt_x = x - 2.32, x + 2.32
        switches = [d.place_top("switch", sx, row_top[0]) for sx in column["switches"]]
        diode = d.place_top(column["diode"][0], column["diode"][1], row_top[0])
        triode = d.place_top(column["triode"], x, row_top[1])
        lp_triode = d.place_top(column["lp_triode"], x, row_top[2])
        pmos += switches + [diode, triode, lp_triode]

        # switches: ptl on b, vdd on a, gates on lp
        vdd_straps, ptl_straps = [], []
        for index, switch in enumerate(switches):
            ptl, vdd = (switch.straps[0], switch.straps[1]) if index == 0 else (switch.straps[1], switch.straps[0])
            d.strap_to(ptl, levels["b"])
            d.strap_to(vdd, levels["a"])
            ptl_straps.append(ptl.cx)
            vdd_straps.append(vdd.cx)
            d.gate_to(switch, levels["g2"])
            gate_spans["g2"].append(switch.gate_bar.cx)
        segment(d, levels["b"], ptl_straps + [ptl_x])
        segment(d, levels["a"], vdd_straps + [column["vdd_x"]])
        d.trunk(column["vdd_x"], [levels["a"], ring_top - TAP / 2])
        d.via1(column["vdd_x"], ring_top - TAP / 2)

        # cascode diode: pt on a, its output on b
        pt_straps = diode.straps[0::2]
        out_straps = diode.straps[1::2]
        for strap in pt_straps:
            d.strap_to(strap, levels["a"])
        for strap in out_straps:
            d.strap_to(strap, levels["b"])
        d.gate_to(diode, levels["g1"])
        gate_spans["g1"].append(diode.gate_bar.cx)
        segment(d, levels["a"], [strap.cx for strap in pt_straps] + [pt_x])
        output_x[name] = 15.0 if name == "vcp" else out_straps[0].cx   # vcp clear of the pt trunk
        segment(d, levels["b"], [strap.cx for strap in out_straps] + [output_x[name]])

        # triodes: pt and ptl on the r2 track, ptl and vdd at the bottom
        d.strap_to(triode.straps[0], levels["r2"])
        d.strap_to(triode.straps[1], levels["r2"])
        d.gate_to(triode, levels["g3"])
        gate_spans["g3"].append(triode.gate_bar.cx)
        d.strap_to(lp_triode.straps[0], levels["r3"])
        d.gate_to(lp_triode, levels["g4"])
        gate_spans["g4"].append(lp_triode.gate_bar.cx)
        segment(d, levels["r2"], [ptl_x])
        segment(d, levels["r2"], [pt_x])
        segment(d, levels["r3"], [ptl_x])
        d.trunk(ptl_x, [levels["b"], levels["r2"], levels["r3"]])
        d.trunk(pt_x, [levels["a"], levels["r2"]])
        column["vdd_strap"] = lp_triode.straps[1]
        bottoms += [triode.diff.y0, lp_triode.diff.y0]
    ring = Box(4.81, min(bottoms) - 0.5 - TAP, 26.23, ring_top)
    d.ring("n", ring)
    d.rect("nwell", ring.x0 - 0.18, ring.y0 - 0.18, ring.x1 + 0.18, ring.y1 + 0.18)
    d.covering("psdm", pmos)
    d.label("met1", "vdd", ring.x1 - 0.2, ring.y0 + 0.2)
    for column in columns.values():
        strap = column["vdd_strap"]
        d.rect("met1", strap.x0, ring.y0 + 0.1, strap.x1, strap.y1)
    for level, xs in gate_spans.items():
        d.span(levels[level], xs)
    riser(d, output_x["vcp"], [levels["g1"], levels["b"], levels["g3"], levels["g4"]], [LINE["vcp"]])
    d.via3(output_x["vcp"], LINE["vcp"])

    # VCN AND VBNC STACKS
    # The four NMOS of the two stacks in one row under the PMOS group, gates on top.
    strip_row_top = ring.y0 - 1.25
    xmcb = d.place_top("vbnc_diode", output_x["vbnc"] + 0.325, strip_row_top)
    xmca = d.place_top("vbnc_triode", xmcb.bbox.x1 + 0.5 + 1.815, strip_row_top)
    xmna = d.place_top("vcn_triode", xmca.bbox.x1 + 0.5 + 4.415, strip_row_top)
    xmnb = d.place_top("vcn_diode", xmna.bbox.x1 + 0.5 + 0.94, strip_row_top)
    d.covering("nsdm", [xmcb, xmca, xmna, xmnb])
    s1 = min(p.diff.y0 for p in (xmcb, xmca, xmna, xmnb)) - 0.35
    s2 = s1 - 0.7
    gate_level = strip_row_top + 0.89
    right_strip_top = strip_top
    d.strap_to(xmcb.straps[0], s2)
    d.strap_to(xmcb.straps[1], s1)
    d.strap_to(xmca.straps[0], s1)
    d.strap_to(xmna.straps[1], s1)
    d.strap_to(xmnb.straps[0], s1)
    d.strap_to(xmnb.straps[1], s2)
    for strap in (xmca.straps[1], xmna.straps[0]):
        d.rect("met1", strap.x0, right_strip_top - 0.2, strap.x1, strap.y0 + 0.1)
    for placed in (xmcb, xmca, xmna, xmnb):
        d.gate_to(placed, gate_level)
    segment(d, s1, [xmcb.straps[1].cx, xmca.straps[0].cx])
    segment(d, s1, [xmna.straps[1].cx, xmnb.straps[0].cx])
    segment(d, s2, [xmcb.straps[0].cx, output_x["vbnc"]])
    segment(d, s2, [xmnb.straps[1].cx, output_x["vcn"]])
    d.span(gate_level, [output_x["vbnc"], xmcb.gate_bar.cx, xmca.gate_bar.cx])
    d.span(gate_level, [xmna.gate_bar.cx, xmnb.gate_bar.cx, output_x["vcn"]])
    riser(d, output_x["vbnc"], [levels["b"], gate_level, s2], [LINE_TOP["vbnc"]])
    d.trunk(output_x["vcn"], [levels["b"], gate_level, s2])
    d.label("met3", "vbnc", output_x["vbnc"], levels["b"])
    d.label("met3", "vcn", output_x["vcn"], levels["b"])

    # LP
    lp_stack_x = 7.6
    d.via2(lp_stack_x, levels["g2"])
    d.rect("met3", lp_stack_x - TRUNK / 2, LINE["lp"] - 0.3, lp_stack_x + TRUNK / 2, levels["g2"] + 0.2)
    d.via3(lp_stack_x, LINE["lp"])
    d.stack(lp_x, switch_bar.cy)
    d.rect("met3", lp_x - TRUNK / 2, switch_bar.cy - 0.2, lp_x + TRUNK / 2, LINE["lp"] + 0.2)
    d.via3(lp_x, LINE["lp"])

    # VCPO RESISTOR
    # Nine straight segments in series on met1, three to a section: vdd to pm, pm to pr and
    # pr to po. vdd and pr are at the top, pm and po at the bottom.
    cell = d.devices["resistor"].bbox
    resistor = d.place("resistor", CORE_LEFT - cell.x0, CORE_BOTTOM - cell.y0)
    heads = sorted(resistor.straps, key=lambda b: (round(b.cx, 2), b.cy))
    bottoms, tops = heads[0::2], heads[1::2]

    def join(first, second, at_top):
        y0, y1 = (first.y1 - 0.4, first.y1) if at_top else (first.y0, first.y0 + 0.4)
        d.rect("met1", first.x0, y0, second.x1, y1)

    for index in range(8):
        join(heads[2 * index + (1 if index % 2 else 0)], heads[2 * index + 2 + (1 if index % 2 else 0)], index % 2 == 1)
    guard_x = resistor.bbox.x1 - 0.21
    guard = Box(guard_x - 0.15, strip_top - 3.0, guard_x + 0.15, strip_top)
    d.box("met1", guard)
    for index in range(6):
        d.square("mcon", guard_x, guard.y0 + 0.25 + index * 0.5, 0.085)
    d.rect("met1", guard.x0, guard.y1 - 0.41, LEFT_TAP_X + TAP, guard.y1)

    vdd_head, po_head = tops[0], bottoms[8]
    pr_y = tops[5].y1 - 0.2
    vdd_y = vdd_head.y0 + 0.3
    d.via1(vdd_head.cx, vdd_y)
    d.track(vdd_head.cx, RISER["vdd"], vdd_y)
    d.via2(RISER["vdd"], vdd_y)
    d.via1((tops[5].cx + tops[6].cx) / 2, pr_y)
    d.track((tops[5].cx + tops[6].cx) / 2, RISER["pr"], pr_y)
    d.via2(RISER["pr"], pr_y)
    d.stack(po_head.cx, po_head.y0 + 0.3)

    # LEFT WELL: xmob and xmso
    # The two switch devices that make xmso at the bottom, and xmob above them, with its gate
    # joined to its drain strap below it. pr and lp leave the switches on the lower tracks, po and
    # vcpo leave xmob on two tracks above it, all to the risers at the column's right.
    switch_top = LEFT_WELL_BOTTOM + 5.21 - TAP - 1.89
    left_levels = {"b": switch_top - 1.1, "g2": switch_top + 1.59}
    switch_a = d.place_top("switch", -22.3, switch_top)
    switch_b = d.place_top("switch", -21.1, switch_top)
    xmob_gates = d.devices["vcpo_diode"].gates
    xmob = d.place("vcpo_diode", -22.93, left_levels["g2"] + 0.16 + 0.5 - min(gate.y0 for gate in xmob_gates))
    left_levels["po"] = xmob.diff.y1 + 0.6
    left_levels["vcpo"] = left_levels["po"] + 0.8
    well_ring = Box(-26.16, LEFT_WELL_BOTTOM, -19.7, left_levels["vcpo"] + 0.2 + 0.5 + TAP)
    d.ring("n", well_ring)
    d.rect("nwell", well_ring.x0 - 0.18, well_ring.y0 - 0.18, well_ring.x1 + 0.18, well_ring.y1 + 0.18)
    d.covering("psdm", [switch_a, switch_b])
    d.covering("psdm", [xmob])
    d.strap_to(switch_a.straps[0], left_levels["b"])
    d.strap_to(switch_b.straps[1], left_levels["b"])
    for strap in (switch_a.straps[1], switch_b.straps[0]):
        d.rect("met1", strap.x0, well_ring.y0 + 0.1, strap.x1, strap.y1)
    segment(d, left_levels["b"], [switch_a.straps[0].cx, switch_b.straps[1].cx, RISER["pr"]])
    for placed in (switch_a, switch_b):
        d.gate_to(placed, left_levels["g2"])
    segment(d, left_levels["g2"], [switch_a.gate_bar.cx, switch_b.gate_bar.cx, RISER["lp"]])
    drain, source = xmob.straps
    gate = xmob.gate_bar
    d.box("met1", gate)
    d.rect("met1", drain.x0, gate.y0, gate.x0 + 0.3, drain.y0 + 0.3)
    d.strap_to(drain, left_levels["vcpo"])
    d.strap_to(source, left_levels["po"])
    segment(d, left_levels["vcpo"], [drain.cx, RISER["vcpo"]])
    segment(d, left_levels["po"], [source.cx, RISER["po"]])
    d.stack(RISER["vdd"], well_ring.y0 + TAP / 2)

    # RISERS AND LINES
    reached = {po_head.y0 + 0.3, LINE["vdd"], LINE["lp"], LINE["vcp"], well_ring.y0 + TAP / 2}
    riser_ends = {
        "vdd": [vdd_y, LINE["vdd"], well_ring.y0 + TAP / 2],
        "pr": [pr_y, left_levels["b"]],
        "po": [po_head.y0 + 0.3, left_levels["po"]],
        "lp": [LINE["lp"], left_levels["g2"]],
        "vcp": [copies_levels["vcp"], LINE["vcp"]],
        "vcpo": [copies_levels["vcpo"], left_levels["vcpo"]],
    }
    for net, ys in riser_ends.items():
        riser(d, RISER[net], [y for y in ys if y not in reached], [y for y in ys if y in reached])
    for net in ("vdd", "lp", "vcp"):
        d.via3(RISER[net], LINE[net])
    d.via3(columns["vbnc"]["vdd_x"], LINE["vdd"])
    line(d, LINE["vdd"], RISER["vdd"] - 0.2, columns["vbnc"]["vdd_x"] + 0.2)
    line(d, LINE["lp"], RISER["lp"] - 0.2, lp_stack_x + 0.2)
    line(d, LINE["vcp"], RISER["vcp"] - 0.2, output_x["vcp"] + 0.2)
    d.label("met3", "vcp", RISER["vcp"], copies_levels["vcp"])
    d.label("met3", "vcpo", RISER["vcpo"], copies_levels["vcpo"])
    d.label("met3", "lp", RISER["lp"], left_levels["g2"])
    return d


def main():
    parser = argparse.ArgumentParser(description="Write the hawfold_bias layout.")
    parser.add_argument("gds", help="output GDS file")
    arguments = parser.parse_args()
    output = pathlib.Path(arguments.gds)
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="hawfold_bias_devices_") as folder:
        generate_devices(CELL, DEVICES, folder)
        drawing = draw(folder)
    drawing.layout.write(str(output))


if __name__ == "__main__":
    main()
