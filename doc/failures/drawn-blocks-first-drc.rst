First DRC runs of the bias block and the macro
==============================================

The first runs of DRC (`signoff run ... --only drc,lvs`, 2026-12-26) on the bias block and then on
the macro found these violations. Each was fixed in the layout scripts.

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - Seen
     - Cause
     - Fix
   * - nsdm spacing, bias
     - the reference row's nsdm came within 0.31 um of the PMOS group's n-tap ring
     - the ring moved 0.08 um right
   * - licon and mcon width under 0.17 um, bias
     - a tap contact centred off the 5 nm grid, snapped edge by edge
     - Drawing.square snaps the centre first; the core's GDS did not change
   * - met2 spacing at tracks, bias
     - via landings of 0.32 and 0.37 um stuck out of 0.3 um tracks and left 0.035 um notches
     - the bias block's tracks are 0.4 um wide
   * - met3 spacing at the vbn shields, bias
     - the shields' landing vias came within 0.25 um of the vbn trunk
     - the shields moved to 0.75 um either side
   * - met1 spacing at the resistor's top, bias
     - the pr via's landing reached 0.01 um below the 0.3 um bridge between two heads and left a
       0.13 um gap to the heads
     - the bridges between heads are 0.4 um tall
   * - met3 minimum area, bias
     - two via stacks left met3 squares of 0.16 um²
     - the lp stack is taller, and the resistor's vdd head leaves on met2
   * - capm.11 and capm.2b, macro
     - the vss ring's met3 ran 0.6 um from Cc's bottom plate, which reaches the core's bottom and
       right edges; the rules ask 1.34 um (Magic) and 1.2 um (KLayout)
     - 1.4 um between the core and the ring on those two sides, which took the macro from 8,239 to
       8,397 um²
   * - nwell spacing, macro
     - the power-down block's n-well and the bias block's xmob well were 1.18 um apart
     - the xmob well moved up 0.15 um
