Core layout
===========

The OTA core (the input quad with its tail, the recycling mirrors with node n, and the output branch
with Rz, Cc and the low-power zero) is drawn as one cell, hawfold_core, by layout/hawfold_core.py.
The script runs the kit's own Magic device generators in batch, one device a size, and places and
wires them with klayout.db. `make gds` writes build/gds/hawfold_core.gds, which is never committed.
The bias generator and the power-down block are not drawn.

.. image:: hawfold_core_layout.png
   :width: 280

Floorplan
---------

The core is 52.8 um wide and 114.1 um tall, 6,025 um² with Cc, against the plan's budget of
8,000 um² (hawfold_core.area_um2 of `signoff run signoff/hawfold_core.toml`, 2026-12-26). The
low-power zero sits in free space inside the p-tap ring and added no area. From the top down the
core holds the PMOS region in its own n-well and n-tap ring, the NMOS region in a p-tap ring, and
the four Cc plates.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Group
     - Arrangement
     - Why
   * - quad, M1a to M2b
     - two rows of eight nf=2 segments of 10/0.75 (each schematic segment of 20/0.75 is two
       fingers), common-centroid with each device twice a row, a dummy at both ends of each row
     - offset, and equal drain wiring on both sides
   * - tail, M0 and M0c
     - four rows of 4/1 units under the quad, 11, 12, 12 and 11 from the top (each row one device
       with a finger a unit), with M0c (four fingers of 5/0.5) beside the top row; one met3 line
       joins the four vbn gate lines and another the four tc tracks
     - tail current, not matching, matters
   * - M3a/b/c, M4a/b/c
     - one row of 24 units of 2/1 at 8 : 1 : 3 a side, mirror-symmetric about the centre with M3 and
       M4 exchanged, a dummy at both ends; M3a and M4a have their centroid at the row's centre
     - mirror ratio and the mirror share of offset
   * - M11a, M12a
     - common-centroid pair of two 4/2 segments each (ABBA), between M11b and M12b
     - they split the current of n
   * - M5 and M6, M7 and M8, M9 and M10
     - side by side in pairs, same orientation; the NMOS four sit under M5 and M6
     - equal parasitics on y1 and out, and a short y1
   * - Rz
     - the kit's res_high_po_0p35 with its guard ring, beside the output NMOS
     - the out trunk lands on one end and the Cc via stack on the other
   * - xrz_lp1, xrz_lp2, xsw_rz
     - two more instances of the Rz cell, stacked in the NMOS ring's right column under Rz, and
       the switch, eight fingers of 10/0.15 of the kit's nfet_01v8, beside them (see Low-power
       zero)
     - two devices equal to Rz, so the three track, and free space inside the p-tap ring
   * - Cc
     - four cap_mim_m3_1 plates of 18 um in two columns, flush with the n-well's right edge, bottom
       plates merged on met3 to cb, top plates joined on met4
     - Cc is most of the area

Wiring follows one scheme. Each device's source and drain straps (met1) run to horizontal met2
tracks, one net a track, and met3 trunks carry g3, g4, x1, x2 and t between the channels. g3 and g4
run on symmetric trunks at 2.7 um either side of the centre. Every port is labelled on metal in the
top cell, lpb on the met2 track over the switch's gate.

Low-power zero
--------------

In lp mode Rz must be three times larger, so the Cc bottom plates sit on their own node cb, with
two more Rz units in series from cb to vss and a switch, gated by lpb, across them in the main
mode. xrz_lp1 (cb to cl) and xrz_lp2 (cl to vss) are two separate instances of the same generator
entry as Rz (`rz`, res_high_po_0p35 of l 3.24 with its guard ring), one above the other at
x = 20.8 um, lp1 below. Drawn as two devices they extract as two resistors equal to Rz, contact
heads and all, where one device of twice the length would pass LVS (which merges series
resistors) and still differ from the schematic. Their cells are 0.4 um apart, so that the two
guard rings' psdm keeps its 0.38 um space.

The switch, xsw_rz, is 80/0.15 in eight fingers of the kit's nfet_01v8 generator, at x = 17 um,
so that it adds about 9 Ohm to Rz at ss_cold (doc/failures/rz-bypass-resistance.rst). At
l = 0.15 the generator puts the gate contacts alternately above and below the fingers, so the
straps cannot leave the device on met1.

- Gate: each row of pads has a met1 bar, and a met1 strip on the left joins the two bars. lpb
  reaches the upper bar through a via and a short met2 track, labelled lpb.
- Drains and sources: via1s on the straps, inside the diffusion, to two met2 tracks across the
  fingers. The source track runs right to the ring's right edge (vss).
- cb: the drain track turns down on met2 at the device's right edge to a met2 track 0.8 um above
  the ring's inner edge, which holds the bottom head of lp1 and a met3 column at x = 17.2 um. That
  column rises from the bottom plates' met3 across the ring's bottom edge. The three met3 columns
  that tied the plates to the ring are gone.
- cl: lp1's top head and lp2's bottom head meet on met1 across their guard rings, and lp2's top
  head runs on met1 onto the ring's right edge.

Nothing that was drawn before moved. `signoff extract signoff/hawfold_core.toml hawfold_core`
gives the two resistors (res_high_po_0p35, l = 3.24) in series between xout_cb and vss, eight
nfet_01v8 fingers of 10/0.15 from xout_cb to vss with their gates on lpb, and the four MIM plates
from xout_cz to xout_cb. cl has no name in the netlist, since no port or schematic label reaches it,
and netgen matches it all the same.

Checks
------

signoff/hawfold_core.toml judges the cell at tt, ss_hot and ff_cold. The run of
`signoff run signoff/hawfold_core.toml` on 2026-12-26 on this tree (SIGNOFF PASS) gives no
violation in Magic's full rules or the kit's KLayout deck, an LVS match of 105 devices and 11 ports
in netgen, 649.5 fF of wiring capacitance (C only), a worst phase margin of 69.38 deg (ff_cold) and
a lowest UGB of 6.64 MHz (ss_hot), and its mirror_unit_on_x2 fault caught by LVS. Before the
low-power zero the same checks gave 102 devices, 10 ports and 599 fF. Nearly all of the 50 fF more
is cb's to vss (42.5 fF), which the switch shorts in the main mode. Each device type was first drawn
alone and checked with `signoff extract` before it was placed in the core.

The fault tests/faults/cc_without_zero.patch puts the top plates on out and leaves the bottom
plates on cb. Applied to a scratch copy of the first drawing of the low-power zero, `make gds` and
`signoff sim signoff/hawfold.toml loop --corner ff_cold` gave 45.0 deg at ff_cold, every point of
the sweep under 60 deg. signoff's faults check of signoff/hawfold.toml reruns it at every corner.

Wiring capacitance
------------------

The figures below are sums over every coupling capacitor of each net in the netlist that
`signoff extract signoff/hawfold_core.toml hawfold_core` wrote on 2026-12-26 from the layout of
this tree (extracted layout). Every net but cz, cb and the new lpb and cl has the same figure as
in the extraction of 2026-12-25, before the low-power zero.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - Wiring (fF)
     - Note
   * - cz
     - 132.3
     - mostly the MIM plates' edges, which Magic extracts beside the device; since the bottom
       plates moved to cb, 125.1 fF of it is to cb (132.0 fF to vss before)
   * - cb
     - 169.6
     - 125.1 fF to cz and 42.5 fF to vss, the bottom plates' met3 over the substrate and the
       switch's tracks; shorted to vss by the switch in the main mode
   * - t
     - 63.4
     - the quad's source straps and tracks
   * - x1, x2
     - 39.9, 40.0
     - tracks along the mirror row, about 45 um long
   * - g3, g4
     - 39.5, 36.0
     - gate tracks under the mirror row, each cut to the span of its own units
   * - tc, vbn
     - 38.7, 40.6
     - the four tail rows
   * - y1
     - 12.8
     -
   * - out
     - 11.2
     -

The switch-open phase margin at ff_cold binds. The first drawn core gave 64.1 deg there against
69.2 deg on the bare schematic (loop bench runs with `signoff sim ... loop --corner ff_cold`, with
and without ``--schematic``). Runs of the schematic in a scratch copy, with capacitors added on one
pair of nets at a time, showed x1 and x2 to be the most sensitive nets (37 fF each cost 2.8 deg),
then g3 and g4 (37 fF each cost 2.0 deg), and t the least (58 fF cost 0.1 deg). Wider
spaces around the x1, x2, g3 and g4 tracks, and tracks cut to the length that their vias need,
brought the margin back to 65.3 deg (CI run of 5291670).

For the margins under mismatch (doc/design_review.rst, M2) the same kind of scratch run, with 10 fF
added to one net or pair at a time, cost 0.79 deg on y1 alone, 0.79 deg on x1 and x2 together and
0.60 deg on g3 and g4 together, and nothing measurable on n or t. The g3 and g4 gate tracks were
then cut to the span of their own units, and the y1 trunk moved off the middle tap and M5's x1
strap. That took 0.3 fF off g3 and g4 and 0.1 fF off y1, since most of each net's capacitance sits
in the devices' own straps, and wider track spaces would have cost area for at most 0.5 fF more.
The cz parasitic adds 5% to Cc.

The low-power zero left the main mode's margins where they were. The loop bench on the extracted
core (`signoff sim signoff/hawfold.toml loop --corner ff_cold,ss_cold,ff_hot --samples 0`), run on
commit 76e117d and on the drawn zero with the 80/0.15 switch, before the vcpo change of
doc/failures/slew-ff-hot-draw.rst, gave a worst phase margin of 69.00 and 68.99 deg at ff_cold,
69.96 and 69.97 deg at ss_cold, and 77.79 and 77.81 deg at ff_hot. No sensitive net (x1, x2, g3,
g4, y1, out, t) gained any capacitance.
