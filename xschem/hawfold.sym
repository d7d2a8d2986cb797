v {xschem version=3.4.7 file_version=1.2
* written by views/write.py from cells/hawfold.spice
}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 -80 0 -60 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
L 4 0 80 0 60 {}
T {vss} 4 44 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in sim_pinnumber=3}
L 4 -80 -40 -60 -40 {}
T {en} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=lp dir=in sim_pinnumber=4}
L 4 -80 -20 -60 -20 {}
T {lp} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in sim_pinnumber=5}
L 4 -80 0 -60 0 {}
T {ibias} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=in sim_pinnumber=6}
L 4 -80 20 -60 20 {}
T {inp} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in sim_pinnumber=7}
L 4 -80 40 -60 40 {}
T {inn} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out sim_pinnumber=8}
L 4 80 0 60 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {@symname} -5 -6 0 0 0.25 0.25 {}
T {@name} 64 -80 0 0 0.2 0.2 {}
