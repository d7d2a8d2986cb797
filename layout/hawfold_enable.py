import argparse
import pathlib
import tempfile

from drawing import TAP, Drawing, generate_devices

CELL = "hawfold_enable"

# DEVICES
# The NMOS have their gate contacts on top and the PMOS below, so that both rows face one
# channel that holds the en, enb and lp tracks.
DEVICES = {
    "clamp": ("sky130_fd_pr__nfet_01v8", "w 2 l 0.15 topc 1 botc 0"),  # xmc_bn
    "small_clamp": ("sky130_fd_pr__nfet_01v8", "w 1 l 0.15 topc 1 botc 0"),  # xmc_bnc or xmc_cn
    "inverter_n": ("sky130_fd_pr__nfet_01v8", "w 0.5 l 0.15 topc 1 botc 0"),  # xmi_n
    "lp_n": ("sky130_fd_pr__nfet_01v8", "w 0.42 l 1 topc 1 botc 0"),  # xml_n
    "small_p": ("sky130_fd_pr__pfet_01v8", "w 1 l 0.15 topc 0 botc 1"),  # xmi_p, xmc_cp or xmc_cpo
    "lp_p": ("sky130_fd_pr__pfet_01v8", "w 0.42 l 1 topc 0 botc 1"),  # xml_p
}

# PLACE, in the core's coordinates: the left column above the bias block's vbn line
LEFT = -26.2
TAP_TOP = -27.3                         # level with the bottom of the core's p-tap ring
NMOS_TOP = -24.6
RISER = {"vcn": -25.6, "vbnc": -24.5, "lpb": -23.4, "enb": -21.2}   # met3, each over its drain
BIAS_RISER = {"lp": -17.8, "vcp": -17.1, "vcpo": -16.4}             # the bias block's verticals


def draw(folder):
    d = Drawing(CELL, DEVICES, folder)

    # NMOS ROW
    # The clamps on vcn and vbnc, the lp inverter's NMOS and the en inverter's, then the vbn
    # clamp, whose drain runs straight down to the vbn line under the block.
    xmc_cn = d.place_top("small_clamp", RISER["vcn"] + 0.22, NMOS_TOP)
    xmc_bnc = d.place_top("small_clamp", RISER["vbnc"] + 0.22, NMOS_TOP)
    xml_n = d.place_top("lp_n", RISER["lpb"] + 0.645, NMOS_TOP)
    xmi_n = d.place_top("inverter_n", RISER["enb"] + 0.22, NMOS_TOP)
    xmc_bn = d.place_top("clamp", -19.75, NMOS_TOP)
    nmos = [xmc_cn, xmc_bnc, xml_n, xmi_n, xmc_bn]
    d.covering("nsdm", nmos)
    drain_y = min(p.diff.y0 for p in nmos) - 0.35
    for placed in (xmc_cn, xmc_bnc, xml_n, xmi_n):
        d.strap_to(placed.straps[0], drain_y)
    for strap in [p.straps[1] for p in (xmc_cn, xmc_bnc, xml_n, xmi_n)] + [xmc_bn.straps[0]]:
        d.rect("met1", strap.x0, TAP_TOP - 0.2, strap.x1, strap.y0 + 0.1)
    vbn = xmc_bn.straps[1]
    d.rect("met1", vbn.x0, -28.35, vbn.x1, vbn.y1)
    d.tap("p", LEFT, TAP_TOP - TAP, -19.9, TAP_TOP)

    # CHANNEL
    enb_y = NMOS_TOP + 0.89
    en_y = enb_y + 0.64
    lp_y = en_y + 0.64
    pmos_bottom = lp_y + 0.89

    # PMOS ROW, in an n-well of its own
    # Each inverter's PMOS sits over its NMOS, gate pad over gate pad, so that a met1 joint
    # carries lp and en across the channel.
    xml_p = d.place_bottom("lp_p", xml_n.bbox.cx, pmos_bottom)
    xmi_p = d.place_bottom("small_p", xmi_n.bbox.cx, pmos_bottom)
    xmc_cp = d.place_bottom("small_p", -19.8, pmos_bottom)
    xmc_cpo = d.place_bottom("small_p", -18.6, pmos_bottom)
    pmos = [xml_p, xmi_p, xmc_cp, xmc_cpo]
    d.covering("psdm", pmos)
    vcp_y = max(p.diff.y1 for p in pmos) + 0.35
    vcpo_y = vcp_y + 0.64
    well_tap = vcpo_y + 0.6
    d.strap_to(xml_p.straps[0], vcp_y)
    d.strap_to(xmi_p.straps[0], vcp_y)
    d.strap_to(xmc_cp.straps[1], vcp_y)
    d.strap_to(xmc_cpo.straps[1], vcpo_y)
    for strap in (xml_p.straps[1], xmi_p.straps[1], xmc_cp.straps[0], xmc_cpo.straps[0]):
        d.rect("met1", strap.x0, strap.y1 - 0.1, strap.x1, well_tap + 0.2)
    d.tap("n", xml_p.bbox.x0, well_tap, xmc_cpo.bbox.x1, well_tap + TAP)
    d.rect("nwell", xml_p.bbox.x0 - 0.3, min(p.bbox.y0 for p in pmos) - 0.1, xmc_cpo.bbox.x1 + 0.3,
           well_tap + TAP + 0.18)
    d.span(vcp_y, [xmc_cp.straps[1].cx, BIAS_RISER["vcp"]])
    d.span(vcpo_y, [xmc_cpo.straps[1].cx, BIAS_RISER["vcpo"]])

    # GATES
    for n_device, p_device, y in ((xml_n, xml_p, lp_y), (xmi_n, xmi_p, en_y)):
        joint = (n_device.gates[0], p_device.gates[0])
        d.rect("met1", joint[0].x0, joint[0].y0, joint[0].x1, joint[1].y1)
        d.via1(joint[0].cx, y)
    for placed in (xmc_cn, xmc_bnc, xmc_bn):
        d.gate_to(placed, enb_y)
    for placed in (xmc_cp, xmc_cpo):
        d.gate_to(placed, en_y)
    d.span(enb_y, [xmc_cn.gate_bar.cx, xmc_bn.gate_bar.cx, RISER["enb"]])
    d.track(LEFT, xmc_cpo.gate_bar.cx + 0.4, en_y)
    d.track(LEFT, BIAS_RISER["lp"] + 0.3, lp_y)

    # DRAIN LINKS
    for net, ys in (("lpb", [drain_y, vcp_y]), ("enb", [drain_y, enb_y, vcp_y])):
        d.trunk(RISER[net], ys)

    # PORTS
    d.label("met2", "en", LEFT + 0.2, en_y)
    d.label("met2", "lp", LEFT + 0.2, lp_y)
    d.label("met3", "lpb", RISER["lpb"], drain_y)
    d.label("met2", "vcn", RISER["vcn"], drain_y)
    d.label("met2", "vbnc", RISER["vbnc"], drain_y)
    d.label("met1", "vbn", vbn.cx, -28.2)
    d.label("met2", "vcp", BIAS_RISER["vcp"], vcp_y)
    d.label("met2", "vcpo", BIAS_RISER["vcpo"], vcpo_y)
    d.label("met1", "vdd", xml_p.bbox.x0 + 0.2, well_tap + 0.2)
    d.label("met1", "vss", LEFT + 0.2, TAP_TOP - 0.2)
    return d


def main():
    parser = argparse.ArgumentParser(description="Write the hawfold_enable layout.")
    parser.add_argument("gds", help="output GDS file")
    arguments = parser.parse_args()
    output = pathlib.Path(arguments.gds)
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="hawfold_enable_devices_") as folder:
        generate_devices(CELL, DEVICES, folder)
        drawing = draw(folder)
    drawing.layout.write(str(output))


if __name__ == "__main__":
    main()
