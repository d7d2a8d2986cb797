.subckt hawfold_output x1 x2 out vcpo vcn lpb vdd vss

* PMOS CASCODES, p Iu = 2.5 uA
* Regular devices: at 0.15 V of Vsd, with out at 1.2 V and 1.62 V, their gm/gds is four
* times the lvt device's. W/L 40 passes the 20 uA of slew with x2 clear of vdd at ss_cold.
xm5 y1 vcpo x1 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; W/L 40 passes 20 uA of slew
xm6 out vcpo x2 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches M5

* NMOS CASCODES
xm7 y1 vcn z1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes 20 uA of slew, small at y1
xm8 out vcn z2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches M7

* LOAD MIRROR, driven from y1
xm9 z1 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um2 keeps y1 light
xm10 z2 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches M9

* COMPENSATION, 2.64 pF with a 4.2 kOhm zero resistor
* The zero near 14 MHz buys back the phase of the g3 and y1 poles with the switch open,
* so Cc can stay small enough for 3 V/us at ss_hot and ff_hot under mismatch.
xrz out cz vss sky130_fd_pr__res_high_po w=0.35 l=3.24 ; 4.2 kOhm at tt with the switch below, zero near 14 MHz; 3.5 um costs 4.7 deg of pm_3sigma at ss_cold
xcc_1 cz cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 18 um plate, 0.66 pF
xcc_2 cz cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 18 um plate, 0.66 pF
xcc_3 cz cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 18 um plate, 0.66 pF
xcc_4 cz cb sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 18 um plate, 0.66 pF

* LOW-POWER ZERO, Rz three times larger while lp is high
* Gm and the crossover fall by three in lp, so the zero must move down with them. Two more Rz
* units sit between the bottom plates and vss, shorted by the switch in the main mode.
xrz_lp1 cb cl vss sky130_fd_pr__res_high_po w=0.35 l=3.24 ; Rz unit, so the three track
xrz_lp2 cl vss vss sky130_fd_pr__res_high_po w=0.35 l=3.24 ; Rz unit, so the three track
xsw_rz cb lpb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 9 Ohm at ss_cold, which the 0.01 um taken off Rz returns

.ends hawfold_output
