.subckt hawfold_pin vdd vss en ibias inp inn pad

* The class-AB stage inverts, so the pin inputs reach the quad crosswise: inp drives the side
* whose drain x2 feeds gp and gn.
xin inn inp x1 x2 g3 g4 ibias vbnc vss hawfold_input
xmir g3 g4 x1 x2 vcp vdd hawfold_mirror
xab x1 x2 pad vcpo vcn ibias en vdd vss hawfold_classab
xbias ibias vdd vbnc vcp vcpo vcn vdd vss hawfold_bias
xen en vdd lpb ibias vbnc vcp vcpo vcn vdd vss hawfold_enable

* ESTIMATED WIRE LOADS, from the drawn core's extraction
cw_x1 x1 vss 40f
cw_x2 x2 vss 40f
cw_g3 g3 vss 40f
cw_g4 g4 vss 36f
cw_inp inp vss 27f
cw_inn inn vss 27f

.ends hawfold_pin
