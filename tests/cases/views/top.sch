v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {hawfold.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=en}
C {lab_pin.sym} -80 -20 0 0 {name=l4 lab=lp}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} -80 20 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -80 40 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 80 0 0 1 {name=l8 lab=out}
