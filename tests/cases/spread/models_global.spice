* A cut of the kit's global parameters for the tests of mismatch.spread
.option scale=1.0u

.param
+ sw_tox_lv_nom = 4.148E-09
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 6.000e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 8.000e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.000e-02 ;  Pmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt = bad ;  unread value
