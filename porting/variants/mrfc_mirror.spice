.subckt hawfold_mirror g3 g4 x1 x2 vcp vdd

* MRFC VARIANT, drains of M3b and M4b kept apart
* M3b and M11a form a second diode leg on g3, as M4b and M12a do on g4, so
* neither half sees the other's current through n.

* LEFT MIRROR, M3a : M3b : M3c = 8 : 1 : 3 units of q Iu = 0.625 uA
* Units of 2/1, as in the product.
xm3a_1 x1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3a_2 x1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3a_3 x1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3a_4 x1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3a_5 x1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3a_6 x1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3a_7 x1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3a_8 x1 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3b_1 n3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3c_1 s3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3c_2 s3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm3c_3 s3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm11b g3 vcp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; r Iu at the vcp density
xm11a g3 vcp n3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; product size, returns n3 to g3

* RIGHT MIRROR
xm4a_1 x2 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4a_2 x2 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4a_3 x2 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4a_4 x2 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4a_5 x2 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4a_6 x2 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4a_7 x2 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4a_8 x2 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4b_1 n4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4c_1 s4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4c_2 s4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm4c_3 s4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xm12b g4 vcp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; r Iu at the vcp density
xm12a g4 vcp n4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; product size, returns n4 to g4

.ends hawfold_mirror
