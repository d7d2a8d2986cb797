.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u

* ENABLE AT 1 US
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vlp lp 0 {lp*vdd}

* SWITCH
* Closed from power-up through wake until 8 us, then 2 us open and 2 us closed per
* conversion. The input moves in the middle of each hold phase, as a SAR's input
* multiplexer would, so every sample starts from the previous level on the capacitor.
vsw sw 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0 14u 0 14.001u {vdd}
+ 16u {vdd} 16.001u 0 18u 0 18.001u {vdd} 20u {vdd} 20.001u 0 22u 0 22.001u {vdd}
+ 24u {vdd} 24.001u 0 26u 0 26.001u {vdd} 28u {vdd} 28.001u 0)
vswb swb 0 pwl(0 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0
+ 16u 0 16.001u {vdd} 18u {vdd} 18.001u 0 20u 0 20.001u {vdd} 22u {vdd} 22.001u 0
+ 24u 0 24.001u {vdd} 26u {vdd} 26.001u 0 28u 0 28.001u {vdd})

* INPUT SEQUENCE, 0.65 1.15 0.65 1.15 0.9 0.65 V
vin src 0 pwl(0 0.65 9u 0.65 9.001u 1.15 13u 1.15 13.001u 0.65 17u 0.65 17.001u 1.15
+ 21u 1.15 21.001u 0.9 25u 0.9 25.001u 0.65)
rsrc src inp 1k

* BUFFER AND SAMPLER
xdut vdd 0 en lp ibias inp out out hawfold
xload out hold sw swb vdd 0 sampler

* The output starts discharged, so wake includes the slew up from 0 V.
.ic v(out)=0 v(hold)=0
