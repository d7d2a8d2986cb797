.subckt hawfold_bias vbn vbnc vcp vcpo vcn vdd vss

* TAIL REFERENCE, bench current into vbn
* Self-cascoded diode: the wide lvt device holds the unit near 0.1 V of Vds, as M0 runs,
* so the 10:1 copy into the tail does not lose current to DIBL.
xmd vbnd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one M0 unit
xmdc vbn vbn vbnd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide lvt, holds the diode unit near 0.1 V of Vds

* VCP STACK, M11 and M12 cascodes, fed by one NMOS copy of 1 uA
xmnp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one M0 unit
xmpb vcp vcp pt vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; M11 density
xmpt pt vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, 0.2 V on M3c, M4c

* VCPO STACK, M5 and M6 cascodes, fed by a second NMOS copy
* The triode device sets Vsd of M3a and M4a: 0.20 V at ss_cold to 0.28 V at ss_hot with
* out at 1.2 V on 1.62 V, which leaves M6 0.14 V or more.
xmno vcpo vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one M0 unit
xmob vcpo vcpo po vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; M6 density
xmot po vcpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, Vsd of M3a and M4a

* PMOS COPIES OF THE VCP STACK, 1 uA each
xmpt_n ptn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the vcp stack
xmpb_n vcn vcp ptn vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; copy of the vcp stack
xmpt_c ptc vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the vcp stack
xmpb_c vbnc vcp ptc vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; copy of the vcp stack

* VCN STACK
xmnb vcn vcn na vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; diode above the M7 Vgs
xmna na vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, 0.14 to 0.22 V

* VBNC STACK
xmcb vbnc vbnc ca vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; M0c density
xmca ca vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, 0.1 V for M0

* ESTIMATED WIRING
cw_vbn vbn vss 20f
cw_vbnc vbnc vss 10f
cw_vcp vcp vdd 15f
cw_vcpo vcpo vdd 15f
cw_vcn vcn vss 15f

.ends hawfold_bias
