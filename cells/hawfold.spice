.subckt hawfold vdd vss en lp ibias inp inn out
xcore inp inn out ibias vbnc vcp vcpo vcn lpb vdd vss hawfold_core
xbias ibias lp vbnc vcp vcpo vcn vdd vss hawfold_bias
xen en lp lpb ibias vbnc vcp vcpo vcn vdd vss hawfold_enable
.ends hawfold
