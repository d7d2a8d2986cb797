Layout
======

The buffer is drawn as four cells, each by one script in layout/: the OTA core (the input quad with
its tail, the recycling mirrors with node n, and the output branch with Rz, Cc and the low-power
zero) as hawfold_core, the bias generator as hawfold_bias, the power-down block as hawfold_enable,
and the macro hawfold, which places the three and routes them inside its supply ring. The block
scripts run the kit's own Magic device generators in batch, one device a size, and place and wire
them with klayout.db. Every device cell carries its block's name, so the names stay unique in the
macro. All four cells share the core's coordinates, and the macro places the three blocks at the
origin. `make gds` writes build/gds/hawfold_core.gds, hawfold_bias.gds, hawfold_enable.gds and
hawfold.gds, which are never committed. The core comes first below, then the two blocks and the
macro (see Bias, power-down block and macro).

.. image:: hawfold_core_layout.png
   :width: 280

Floorplan
---------

The core is 52.8 um wide and 130.1 um tall, 6,870 um² with Cc, against the plan's budget of
8,000 um² (hawfold_core.area_um2 of `signoff run signoff/hawfold_core.toml --only drc,lvs`,
2026-12-26, commit 5206e84). That includes the band of about 17 um (BIAS_ROOM, 16 um, in
layout/hawfold_core.py, plus 1 um) left free between the p-tap ring and Cc for the bias block. The low-power zero sits
in free space inside the p-tap ring and added no area. From the top down the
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

Bias, power-down block and macro
--------------------------------

The bias generator and the power-down block fill the space that the core leaves inside its own
bounding box: the 17 um band between the core's p-tap ring and Cc, and the 11 um column left of the
NMOS region and of Cc. The macro adds only its supply ring and pins around the core's outline.

.. image:: hawfold_layout.png
   :width: 280

The pictures of the core and of the macro are written by `make layout-png` from the GDS of
`make gds`.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Group
     - Arrangement
     - Why
   * - tail reference, xmd and xmdl
     - one nfet_01v8 row of fourteen 4/1 fingers centred under the tail rows at x = -5 um, with the
       tail's generator entry, pitch (1.29 um) and gate contacts on top; a dummy at each end, the
       four main units in the middle fingers and four lp units on each side; the diffusion's top
       is 0.79 um below the core's p-tap ring
     - the reference sees the tail's gradient over 1.8 um and no edge effect; every source is on
       vss, so the row shares its diffusion
   * - self-cascodes, xmdc and xmdcl, and xmsl
     - one nfet_01v8_lvt row of twelve 4/0.5 fingers under the reference row, drains run up into
       the gate bar; xmsl at the row's right end
     - vbnd and vbndl stay inside the band; xmsl sits on the drain side (below)
   * - copies, xmnp and xmno
     - one row of ten 4/1 fingers with a dummy at each end under the self-cascodes, vcp on the
       left pair of drains and vcpo on the right
     - same unit and pitch as the reference
   * - vbn
     - one met3 trunk at x = -7 um, the core's own vbn trunk carried on down through the three
       gate bars, with met3 vss shields 0.75 um either side
     - vbn runs between vss wherever it runs
   * - PMOS group
     - an n-well of its own right of the reference row, in three columns, one for each stack fed
       from vcp (vbnc, vcp, vcn): the cascode diode and lp switch on top, the triode under them,
       the lp triode at the bottom; xmpb is four fingers of 1.6/1, xmpb_n and xmpb_c two each,
       xmspt two 2/0.15 devices in parallel
     - each stack's inner nodes stay in its column, and no row is over 2 um high, so the group
       fits the band
   * - vcn and vbnc NMOS stacks
     - one row under the PMOS group, gates on top
     - their outputs join the PMOS columns' trunks, which the macro's risers continue
   * - vcpo resistor
     - nine straight res_high_po segments of 0.35 by RESISTOR_SEGMENT (39 um), side by side in one
       guard ring (the generator's nx 9), in the left column beside Cc; joined in series on met1,
       three to a section, with vdd and pr at the top and pm and po at the bottom
     - the only space over 40 um long; pm and pr can be reached for the sections' switch
   * - xmob and xmso
     - their own n-well in the left column above the power-down block; xmso is two 2/0.15 devices
       at the bottom, xmob (5/2) above them with its gate below and joined to its drain, po and
       vcpo on two tracks above it
     - next to the vcp and vcpo risers; xmob stays one generator entry, and the well grows with it
   * - power-down block
     - the left column above the vbn line: NMOS with gates up, PMOS with gates down, facing a
       channel that holds the enb, en and lp tracks; xmc_bn's drain runs straight down onto the
       vbn line
     - every clamp is within a few um of its node's riser; en and lp leave the channel as pins
   * - supply ring
     - vss inside, vdd outside, each 1.2 um on met3 and met4 joined by via3; 0.6 um from the
       blocks on the left and top, 1.4 um below and right, where Cc's plate reaches the core's
       edge; met2 straps onto every tap ring
     - met2 pins and straps cross under both rings

The lp units' switch xmsl now sits between their drains (node vbnds) and their self-cascodes'
sources (vbndl), not between their sources and vss, so that all twelve sources share the row's vss
diffusion. The iq bench at tt on the schematic (`signoff sim signoff/hawfold.toml iq --corner tt`
and the same with signoff/hawfold_lp.toml, 2026-12-26) gave 20.686 uA in the main mode and
6.722 uA with lp high before the move, and 20.687 uA and 6.675 uA after it.

The schematic carries the vcpo resistor as the same nine devices of 39 um, so the extracted
netlist and the schematic hold the same 18 contact heads (LVS merges series resistors and would
not notice a difference). `signoff extract` of the bias block gives nine res_high_po_0p35 devices
of l = 39. The segment length is the one constant RESISTOR_SEGMENT in layout/hawfold_bias.py, and
must change with the schematic's.

Routes between the blocks run in the macro cell:

- vbn continues on met3 from the reference row's gate bar up to the core's trunk, between the two
  shields, and leaves on met2 at the gate bar's height to the ibias pin, with the reference row's
  vss track below it and a vss track over the core's p-tap ring above. It crosses neither inp nor
  out.
- vbnc and lpb cross the band on met4 from the power-down block's risers. vbnc rises at x = 5 um
  and lpb at x = 14.2 um into the core. Both lines end left of the core's met3 and met4 at
  x = 17 to 18.6 um.
- vcn rises right of the core's p-tap ring at x = 23.755 um to the M7 and M8 gate track. The clamp
  reaches it on a met2 line at y = 19.35 um, in the gap between the core's two rings.
- vcp and vcpo rise in the left column from the copies row through the power-down block into the
  core's PMOS region, and reach the core's tracks on met2 at y = 41.75 and 45.75 um.

Each block alone has its ports labelled on metal in its own cell and passes DRC and LVS against its
own schematic file. This was run with configurations of kind analog in a scratch folder outside the
repository (`signoff run ... --only drc,lvs`, 2026-12-26).

Pins
----

Every pin is labelled on metal in the top cell. The macro spans x = -30.01 to 30.81 um and
y = -87.41 to 50.66 um in the core's coordinates.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Pin
     - Edge
     - Metal
     - Place
   * - vdd
     - outer ring
     - met3 and met4
     - the whole outline
   * - vss
     - inner ring
     - met3 and met4
     - 1.8 um inside the vdd ring
   * - en
     - left
     - met2
     - y = -23.07 um, the power-down block's en track
   * - lp
     - left
     - met2
     - y = -22.43 um, the power-down block's lp track
   * - ibias
     - left
     - met2
     - y = -28.16 um, the vbn line between its two vss shields
   * - inp
     - right
     - met2
     - y = 5.835 um, the core's inp track carried out of the quad's channel
   * - inn
     - right
     - met2
     - y = 6.535 um, the core's inn track; it steps over the core's out stub on met3
   * - out
     - right
     - met2, 0.8 um wide
     - y = 8.15 um, beside inn, from the core's out trunk

Area and checks
---------------

The macro takes 60.82 by 138.07 um, 8,397 um² with the supply ring and pins, against 9,000 um²
(hawfold.area_um2 of `signoff run signoff/hawfold_macro.toml`, 2026-12-26, commit 5206e84). The
same run gives no violation in Magic's full rules or the kit's KLayout deck, an LVS match of 168
devices and 8 ports, 1,007 fF of wiring capacitance (C only, extracted layout), and its fault caught
by LVS. The same configuration runs the function bench on the whole extracted macro, routes
included, at the five corners (see the datasheet). `signoff run signoff/hawfold_core.toml --only
drc,lvs` passed on the same tree.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Cell
     - Bounding box (um)
     - Area of the box (um²)
   * - hawfold_core
     - x -26.41 to 26.41, y -83.01 to 47.06
     - 6,870
   * - hawfold_bias
     - x -26.41 to 26.41, y -83.01 to -11.46
     - 3,779
   * - hawfold_enable
     - x -26.33 to -16.00, y -28.35 to -18.36
     - 103
   * - hawfold
     - x -30.01 to 30.81, y -87.41 to 50.66
     - 8,397

Faults
------

tests/faults/tail_reference_ratio.patch draws the reference row at 8/1 in layout/hawfold_bias.py and
sets every reference unit of the schematic to 8/1, so LVS still passes and only the benches can
catch it; its entry in signoff/hawfold.toml builds with `make gds`. Applied to a scratch copy, the
patch went in, `make gds` ran, and `signoff extract` of the bias block matched with fourteen
fingers of w = 8 um. With the drawn bias block in signoff/hawfold.toml, `signoff run
signoff/hawfold.toml --only faults` caught it by the slew row (2026-12-26).

tests/faults/vbn_shield_short.patch gives each vss shield beside the vbn trunk a second landing via
at the height of the vbn line. The bias block alone still matches, since the via lands on nothing
there, but in the macro the left one shorts vbn to vss. `signoff run signoff/hawfold_macro.toml`
catches it by LVS. A first version moved the shields' vias instead of adding one. That left the
shields floating and joined to vbn only, which LVS rightly passed.
