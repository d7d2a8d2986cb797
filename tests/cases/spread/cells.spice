* Two blocks for the grouping tests of mismatch.spread
.subckt pair inp inn x1 x2 vbn vss
xm1_1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; segment
xm1_2 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; segment
xm1_3 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; segment
xm2_1 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; segment
xm2_2 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; segment
xm2_3 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; segment
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lone tail device
xrz_1 x1 x2 vss sky130_fd_pr__res_high_po w=0.35 l=3.5
xrz_2 x1 x2 vss sky130_fd_pr__res_high_po w=0.35 l=3.5
xcc_1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcc_2 x2 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends pair

.subckt load x1 x2 g vdd
xm1_1 x1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1_2 x1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 x2 g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends load
