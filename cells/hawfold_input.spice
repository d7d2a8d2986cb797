.subckt hawfold_input inp inn x1 x2 g3 g4 vbn vbnc vss

* TAIL, 11.5 uA
* 46 units mirror the four reference units 11.5:1 at one density. Each unit sits deep in weak
* inversion so that M0 and M0c together hold their current with t at 0.12 V.
xm0_1 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_2 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_3 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_4 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_5 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_6 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_7 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_8 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_9 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_10 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_11 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_12 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_13 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_14 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_15 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_16 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_17 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_18 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_19 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_20 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_21 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_22 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_23 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_24 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_25 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_26 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_27 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_28 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_29 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_30 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_31 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_32 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_33 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_34 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_35 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_36 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_37 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_38 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_39 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_40 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_41 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_42 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_43 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_44 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_45 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0_46 tc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one 46th of the tail
xm0c t vbnc tc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide, short: small Vds at 11.5 uA

* INPUT QUAD, 2.5 uA each
* Four 20/0.75 segments a device: W/L 107 keeps Vgs at 0.47 V at ss_cold, and 60 um2
* gives 1 mV of pair sigma. Body on vss: a well tie to t would load t on the falling edge.
xm1a_1 x1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm1a_2 x1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm1a_3 x1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm1a_4 x1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm1b_1 g4 inp t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm1b_2 g4 inp t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm1b_3 g4 inp t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm1b_4 g4 inp t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm2a_1 x2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm2a_2 x2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm2a_3 x2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm2a_4 x2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm2b_1 g3 inn t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm2b_2 g3 inn t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm2b_3 g3 inn t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75
xm2b_4 g3 inn t vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=2.9 as=2.9 pd=20.29 ps=20.29 ; quad segment, 20/0.75

.ends hawfold_input
