.subckt hawfold_enable en lp lpb vbn vbnc vcp vcpo vcn vdd vss

* EN INVERTER
xmi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, en is a static level
xmi_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter, en is a static level

* LP INVERTER
* lpb holds the Rz bypass in the core on in the main mode. It is not gated by en: with en low
* every branch is off, so either mode of the switches draws nothing.
xml_p lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so that it leaks little while off with lp high and en low
xml_n lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, as the PMOS

* CLAMPS, on while en is low
* The vbn clamp sinks the whole bench current, so it is sized to hold vbn under 50 mV.
xmc_bn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks the 1 uA bench current with vbn under 50 mV
xmc_bnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls a 1 uA stack node, minimum size
xmc_cn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls a 1 uA stack node, minimum size
xmc_cp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls a 1 uA stack node, minimum size
xmc_cpo vcpo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls a 1 uA stack node, minimum size

.ends hawfold_enable
