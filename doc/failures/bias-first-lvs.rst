Bias block's first extraction
=============================

The first `signoff extract` of the drawn bias block, and the first LVS run after it, gave two
mismatches (2026-12-26):

- four self-cascode devices where two were expected, and a net of the outer self-cascode
  fingers that reached nothing;
- the NMOS of the vcn and vbnc stacks reached vss only through the substrate.

Cause
-----

- The self-cascode row joins its drains to vbn by running the even straps up into the gate bar.
  The bar spanned the gate pads only, and the two outer straps lie beyond the end pads, so the end
  fingers' drains floated.
- The NMOS stacks under the PMOS group had a substrate strip of their own, which no metal joined to
  the strip under the copies row.

Fix
---

The gate bar of the self-cascode row spans from the first strap to the last, and one substrate
strip runs under the whole band. Both blocks then matched their schematics.
