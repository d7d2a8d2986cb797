.subckt sampler out hold sw swb vdd vss

* CURRENT PROBE, 0 V, for the gate's small-signal resistance
vsense out switch_in 0

* SAR SAMPLING SWITCH, about 440 Ohm at tt with the channel at 0.9 V
* lvt devices: a gate of regular devices opens mid-range at ss_cold.
xsn switch_in sw hold vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp switch_in swb hold vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SAMPLING CAPACITOR, 2 pF
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends sampler
