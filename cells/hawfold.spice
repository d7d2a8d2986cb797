.subckt hawfold vdd vss en ibias inp inn out
xcore inp inn out ibias vbnc vcp vcpo vcn vdd vss hawfold_core
xbias ibias vbnc vcp vcpo vcn vdd vss hawfold_bias
xen en ibias vbnc vcp vcpo vcn vdd vss hawfold_enable
.ends hawfold
