.subckt hawfold_classab x1 x2 pad vcpo vcn vbn en vdd vss

* OUTPUT BRANCH, M5 TO M10
* The cascodes are an eighth of hawfold_output's. The branch runs on the lp current, and the
* narrow M6 holds x2 high enough that gp, which sits a Vsg of MP under vdd, leaves it in
* saturation at ff_hot.
xm5 y1p vcpo x1 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; keeps gp under x2 at ff_hot
xm6 gp vcpo x2 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches M5
xm7 y1 vcn z1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as hawfold_output
xm8 gn vcn z2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches M7
xm9 z1 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as hawfold_output
xm10 z2 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches M9

* FLOATING CLASS-AB PAIR, and its replica in the left branch
xmfp gn cp gp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shares the 0.8 uA branch with MFN; larger loads gp
xmfn gp cn gn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shares the branch with MFP; larger loads gn
xmrp y1 cp y1p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches MFP
xmrn y1p cn y1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches MFN

* PMOS LOOP, Vsg(MP) + Vsg(MFP) = Vsg(xmd1) + Vsg(xmd2)
* The MP replica is 2 um long for its threshold spread. At MP's length it would be 0.5 um wide,
* and with both replicas short the quiescent current spread by 18% under mismatch. Its width
* sets 22 uA at tt.
xmd1 ga ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; sets MP's 22 uA at tt, 9.6 um2
xmd2 cp cp ga vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; MFP at 1.25 times its current
xms_1 cp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, a twelfth of the bench current with lp high
xms_2 cp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit
xms_3 cp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit
xms_4 cp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit
xms_5 cp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit

* NMOS LOOP, Vgs(MN) + Vgs(MFN) = Vgs(xmd3) + Vgs(xmd4)
* The MN replica is long for the same reason as the MP replica.
* Its current comes through a long PMOS mirror: a copy of xmd1 would follow the Vsd of the
* stack and move the current by half between ss_cold and ff_hot.
xmsm_1 gm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit
xmsm_2 gm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit
xmsm_3 gm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit
xmsm_4 gm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit
xmpm gm gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long, so the copy holds over Vsd
xmcp cn gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 copy
xmd4 cn cn gb vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; MFN at 1.25 times its current
xmd3 gb gb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sets MN's current with the PMOS loop, 10 um2

* OUTPUT DEVICES, 22 uA quiescent at tt
* MP is lvt for the headroom of the PMOS loop at ss_cold, and no wider than 22 um so that its
* Vsg keeps M6 in saturation at ff_hot. MN stays in weak inversion for its gm.
xmp pad gp hp vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 140 uA into RL at vdd - 0.3 V, ff_cold
xmh hp enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; header, wide so that it takes little of the swing at 140 uA
xmn pad gn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; weak inversion at 22 uA; wider loads gp and gn

* POWER-DOWN
* With en low the control pair's gates are pulled off too: left floating, cn settles on
* leakage and MFN passes a microamp between the gp and gn clamps at the cold corners.
xmi_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, en is a static level
xmi_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xmc_gp gp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls a sub-microamp node, minimum size
xmc_gn gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls a sub-microamp node, minimum size
xmc_cp cp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; MFP off
xmc_cn cn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; MFN off

* MILLER COMPENSATION, 3.4 pF from the pad to each gate
* The nulling resistors buy back the phase of the output pole with RL open and 50 pF. Above
* their zero the loop gain flattens at about Gm1 Rz, which takes the gain margin at 10 pF and
* ss_cold, so the gn side, which carries the loop with the pad low, keeps the shorter one.
xrzp gp mp vss sky130_fd_pr__res_high_po w=0.35 l=28 ; 29 kOhm at tt with its heads
xcmp mp pad sky130_fd_pr__cap_mim_m3_1 w=41 l=41 ; 3.4 pF, the pm at ff_cold against the slew and UGB at the hot corners
xrzn gn mn vss sky130_fd_pr__res_high_po w=0.35 l=11 ; 12 kOhm at tt with its heads
xcmn mn pad sky130_fd_pr__cap_mim_m3_1 w=41 l=41 ; matches xcmp

* ESTIMATED WIRE LOADS, until the variant is drawn
cw_gp gp vss 30f
cw_gn gn vss 30f
cw_y1p y1p vss 15f
cw_y1 y1 vss 15f
cw_cp cp vss 10f
cw_cn cn vss 10f
cw_pad pad vss 100f

.ends hawfold_classab
