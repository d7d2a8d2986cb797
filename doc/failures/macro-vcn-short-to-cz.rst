vcn shorted to Cc's top plates in the macro
===========================================

The first LVS of the macro (`signoff extract signoff/hawfold_macro.toml hawfold`, 2026-12-26) found
40 nets against 41: vcn and the core's cz were one net, with the M7 and M8 gates, the Cc top plates
and the far end of Rz on it. Each block alone matched.

Cause
-----

The vcn clamp sits in the left column, and a met4 line carried vcn across the band to the bias
block's vcn trunk at x = 23.755 um. On its way it crossed the core's met4 via stack from Rz to the
Cc top plates, which runs down the band at x = 18.0 to 18.6 um.

Fix
---

vcn no longer crosses the band. The clamp's riser climbs the left column to a met2 line at
y = 19.35 um, in the gap between the core's p-tap and n-tap rings, which runs across the core to
the bias block's vcn trunk, carried up right of the p-tap ring. The two met4 lines left in the band
(vbnc and lpb) end left of x = 17 um. The macro then matched: 168 devices and 8 ports.
