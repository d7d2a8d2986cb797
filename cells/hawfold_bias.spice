.subckt hawfold_bias vbn lp vbnc vcp vcpo vcn vdd vss

* TAIL REFERENCE, bench current into vbn
* Four M0 units share the bench current, so the threshold spread of the reference, which
* every copy of vbn carries, is half that of one unit. The 46 tail units copy it 11.5:1.
* Self-cascoded diode: the wide lvt devices hold the units near 0.1 V of Vds, as M0 runs,
* so the copy into the tail does not lose current to DIBL.
xmd_1 vbnd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of four
xmd_2 vbnd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of four
xmd_3 vbnd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of four
xmd_4 vbnd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of four
xmdc_1 vbn vbn vbnd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per diode unit
xmdc_2 vbn vbn vbnd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per diode unit
xmdc_3 vbn vbn vbnd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per diode unit
xmdc_4 vbn vbn vbnd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per diode unit

* LOW-POWER REFERENCE UNITS, in while lp is high
* Eight more units, twice the four above, take two thirds of the bench current, so every copy
* of vbn carries a third. Their self-cascodes share a node of their own: on vbnd they would
* pass current in the main mode too. The switch sits between the units' drains and that node,
* so that every unit's source is on vss and the twelve share one diffusion row with the tail's
* pitch; at the drain its drop falls on the self-cascode and leaves the units' Vgs alone.
xmdl_1 vbnds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of eight for lp
xmdl_2 vbnds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of eight for lp
xmdl_3 vbnds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of eight for lp
xmdl_4 vbnds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of eight for lp
xmdl_5 vbnds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of eight for lp
xmdl_6 vbnds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of eight for lp
xmdl_7 vbnds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of eight for lp
xmdl_8 vbnds vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, one of eight for lp
xmdcl_1 vbn vbn vbndl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per lp unit
xmdcl_2 vbn vbn vbndl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per lp unit
xmdcl_3 vbn vbn vbndl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per lp unit
xmdcl_4 vbn vbn vbndl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per lp unit
xmdcl_5 vbn vbn vbndl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per lp unit
xmdcl_6 vbn vbn vbndl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per lp unit
xmdcl_7 vbn vbn vbndl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per lp unit
xmdcl_8 vbn vbn vbndl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; self-cascode, one per lp unit
xmsl vbndl lp vbnds vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 mV at 0.67 uA, taken from the self-cascode's headroom

* VCP STACK, M11 and M12 cascodes, fed by one NMOS copy of 1 uA
xmnp_1 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, 1:1 copy of the reference
xmnp_2 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, 1:1 copy of the reference
xmnp_3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, 1:1 copy of the reference
xmnp_4 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, 1:1 copy of the reference
xmpb vcp vcp pt vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; M11 density
xmpt pt vcp ptl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; triode, 0.2 V on M3c, M4c; 8.7 um2 against threshold spread

* The triode's drop sets Vsd of M3c and M4c, so it must hold at a third of the current too:
* without a third of its conductance in lp, M3c and M4c fall out of saturation and the output
* branches carry 17% more than a third. The same holds for the two copies below.
xmptl ptl vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the triode's resistance, in while lp is high
xmspt ptl lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shorts it in the main mode, 1 mV at 1 uA

* VCPO STACK, M5 and M6 cascodes, fed by a second NMOS copy
* Vsd of M3a and M4a is the resistor's drop plus Vsg(xmob) - Vsg(M6). Slew needs the drop at
* fs_hot, where the kit's fs models give fast PMOS, and the gain with out at 1.2 V limits it at
* ss_hot and ff_hot_passives_high, where the resistor is high. A long xmob carries a share that
* barely moves with the PMOS corner, where a short, dense one grew at slow PMOS.
xmno_1 vcpo vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, 1:1 copy of the reference
xmno_2 vcpo vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, 1:1 copy of the reference
xmno_3 vcpo vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, 1:1 copy of the reference
xmno_4 vcpo vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; M0 unit, 1:1 copy of the reference
xmob vcpo vcpo po vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; l 2 for corner tracking (l 3 missed the model row at ff_cold), w 5 for the model row at tt

* The resistor is drawn as nine straight segments, three a section, and the schematic carries
* the same nine devices, because LVS merges series resistors and each device adds its contact
* heads (0.96 kOhm a device at tt in the kit model). A section is 119 kOhm at tt, heads included.
xrot_1 pr pr_1 vss sky130_fd_pr__res_high_po w=0.35 l=39 ; three of 39 um make 119 kOhm at tt with their heads
xrot_2 pr_1 pr_2 vss sky130_fd_pr__res_high_po w=0.35 l=39 ; three of 39 um make 119 kOhm at tt with their heads
xrot_3 pr_2 po vss sky130_fd_pr__res_high_po w=0.35 l=39 ; three of 39 um make 119 kOhm at tt with their heads

* The drop must hold at a third of the current, so two more equal sections are in while lp is
* high and shorted by a PMOS to vdd in the main mode.
xrot_lp1_1 vdd pm_1 vss sky130_fd_pr__res_high_po w=0.35 l=39 ; as the main segments, so the three sections track
xrot_lp1_2 pm_1 pm_2 vss sky130_fd_pr__res_high_po w=0.35 l=39 ; as the main segments, so the three sections track
xrot_lp1_3 pm_2 pm vss sky130_fd_pr__res_high_po w=0.35 l=39 ; as the main segments, so the three sections track
xrot_lp2_1 pm pm_3 vss sky130_fd_pr__res_high_po w=0.35 l=39 ; as the main segments, so the three sections track
xrot_lp2_2 pm_3 pm_4 vss sky130_fd_pr__res_high_po w=0.35 l=39 ; as the main segments, so the three sections track
xrot_lp2_3 pm_4 pr vss sky130_fd_pr__res_high_po w=0.35 l=39 ; as the main segments, so the three sections track
xmso pr lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; under 1 mV at 1 uA in the main mode

* PMOS COPIES OF THE VCP STACK, 0.5 uA each
* The cascode gates vcn and vbnc need no precision, so their stacks run on half the
* current and the 1 uA saved goes to the tail.
xmpt_n ptn vcp ptnl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half-width copy of the vcp stack
xmptl_n ptnl vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half-width copy of the lp triode
xmspt_n ptnl lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half-width copy of the lp switch
xmpb_n vcn vcp ptn vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; half-width copy of the vcp stack
xmpt_c ptc vcp ptcl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half-width copy of the vcp stack
xmptl_c ptcl vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half-width copy of the lp triode
xmspt_c ptcl lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half-width copy of the lp switch
xmpb_c vbnc vcp ptc vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; half-width copy of the vcp stack

* VCN STACK
xmnb vcn vcn na vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; diode above the M7 Vgs, half the density of the first cut's 0.8/1
xmna na vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, 0.14 to 0.22 V at 0.5 uA

* VBNC STACK
xmcb vbnc vbnc ca vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; M0c density at 0.5 uA
xmca ca vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, 0.1 V for M0 at 0.5 uA

.ends hawfold_bias
