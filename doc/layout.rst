Core layout
===========

The OTA core (the input quad with its tail, the recycling mirrors with node n, and the output
branch with Rz and Cc) is drawn as one cell, hawfold_core, by layout/hawfold_core.py. The script
runs the kit's own Magic device generators in batch, one device a size, and places and wires them
with klayout.db. `make gds` writes build/gds/hawfold_core.gds, which is never committed. The bias
generator and the power-down block are not drawn.

.. image:: hawfold_core_layout.png
   :width: 280

Floorplan
---------

The core is 52.8 um wide and 114.1 um tall, 6,025 um² with Cc, against the plan's budget of
8,000 um². From the top down it holds the PMOS region in its own n-well and n-tap ring, the NMOS
region in a p-tap ring, and the four Cc plates.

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
   * - Cc
     - four cap_mim_m3_1 plates of 18 um in two columns, flush with the n-well's right edge, bottom
       plates merged on met3 to vss, top plates joined on met4
     - Cc is most of the area

Wiring follows one scheme. Each device's source and drain straps (met1) run to horizontal met2
tracks, one net a track, and met3 trunks carry g3, g4, x1, x2 and t between the channels. g3 and g4
run on symmetric trunks at 2.7 um either side of the centre. Every port is labelled on metal in the
top cell.

Checks
------

signoff/hawfold_core.toml judges the cell at tt, ss_hot and ff_cold. Its CI run gives no violation in
Magic's full rules or the kit's KLayout deck, an LVS match of 102 devices and 10 ports in netgen,
and 599 fF of wiring capacitance (C only). Each device type was first drawn alone and checked with
`signoff extract` before it was placed in the core.

Wiring capacitance
------------------

The figures below are sums over every coupling capacitor of each net in the netlist that
`signoff extract signoff/hawfold_core.toml hawfold_core` wrote on 2026-12-25 from the layout of
this tree (extracted layout).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - Wiring (fF)
     - Note
   * - cz
     - 132.0
     - mostly the MIM plates' edges, which Magic extracts beside the device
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
