.subckt hawfold_output x1 x2 g3 out vcp vcpo vcn lpb vdd vss

* PUBLISHED DRIVE VARIANT
* M10 takes its gate from a current copy of g3 in place of y1. The PMOS copy turns the g3
* signal into a current, which holds over the supply range where a voltage shift would not.
* The PMOS to NMOS turn inverts the signal once, so the copy sits on g3. A copy of g4 would
* subtract at out.
* M9 keeps its gate on y1. Nothing reads y1 once M10 leaves it, and a driven M9 would leave
* y1 between two cascoded current sources with no DC level.

* PMOS CASCODES, p Iu = 2.5 uA
xm5 y1 vcpo x1 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; product size
xm6 out vcpo x2 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; product size

* NMOS CASCODES
xm7 y1 vcn z1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; product size
xm8 out vcn z2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; product size

* LOADS
xm9 z1 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; product size, holds y1
xm10 z2 d10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; product size

* G3 COPY, p Iu = 2.5 uA
* Four mirror units carry the load current itself, so the replica below can be a copy of
* the M7 and M9 branch at 1:1 and M10 sees the same Vds as in the product.
xmc3_1 sc3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xmc3_2 sc3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xmc3_3 sc3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xmc3_4 sc3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 2/1
xmc11 d10 vcp sc3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; vcp density at 2.5 uA, holds sc3 near s3

* NMOS REPLICA OF THE M7 AND M9 BRANCH
xmr7 d10 vcn zr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches M7
xmr9 zr d10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches M10

* COMPENSATION, as in the product
xrz out cz vss sky130_fd_pr__res_high_po w=0.35 l=3.24 ; product size
xcc_1 cz cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; product size
xcc_2 cz cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; product size
xcc_3 cz cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; product size
xcc_4 cz cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; product size

* LOW-POWER ZERO, as in the product
xrz_lp1 cb cl vss sky130_fd_pr__res_high_po w=0.35 l=3.24 ; product size
xrz_lp2 cl vss vss sky130_fd_pr__res_high_po w=0.35 l=3.24 ; product size
xsw_rz cb lpb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; product size

.ends hawfold_output
