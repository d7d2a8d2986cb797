.subckt hawfold_core inp inn out vbn vbnc vcp vcpo vcn lpb vdd vss
xin inp inn x1 x2 g3 g4 vbn vbnc vss hawfold_input
xmir g3 g4 x1 x2 vcp vdd hawfold_mirror
xout x1 x2 g3 out vcp vcpo vcn lpb vdd vss hawfold_output
.ends hawfold_core
