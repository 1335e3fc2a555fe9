v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -135 80 -135 {}
L 4 80 -135 80 135 {}
L 4 80 135 -80 135 {}
L 4 -80 135 -80 -135 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 80 -105 100 -105 {}
L 4 80 -75 100 -75 {}
L 4 80 -45 100 -45 {}
L 4 80 -15 100 -15 {}
L 4 80 15 100 15 {}
L 4 80 45 100 45 {}
L 4 80 75 100 75 {}
L 4 80 105 100 105 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdc dir=inout sim_pinnumber=1}
B 5 -102.5 -32.5 -97.5 -27.5 {name=v3 dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=v2 dir=inout sim_pinnumber=3}
B 5 -102.5 27.5 -97.5 32.5 {name=v1 dir=inout sim_pinnumber=4}
B 5 -102.5 57.5 -97.5 62.5 {name=gnd dir=inout sim_pinnumber=5}
B 5 97.5 -107.5 102.5 -102.5 {name=vbn1 dir=inout sim_pinnumber=6}
B 5 97.5 -77.5 102.5 -72.5 {name=vbn2 dir=inout sim_pinnumber=7}
B 5 97.5 -47.5 102.5 -42.5 {name=vbn3 dir=inout sim_pinnumber=8}
B 5 97.5 -17.5 102.5 -12.5 {name=vbn4 dir=inout sim_pinnumber=9}
B 5 97.5 12.5 102.5 17.5 {name=vbp1 dir=inout sim_pinnumber=10}
B 5 97.5 42.5 102.5 47.5 {name=vbp2 dir=inout sim_pinnumber=11}
B 5 97.5 72.5 102.5 77.5 {name=vbp3 dir=inout sim_pinnumber=12}
B 5 97.5 102.5 102.5 107.5 {name=vbp4 dir=inout sim_pinnumber=13}
T {vdc} -75 -66 0 0 0.15 0.15 {}
T {v3} -75 -36 0 0 0.15 0.15 {}
T {v2} -75 -6 0 0 0.15 0.15 {}
T {v1} -75 24 0 0 0.15 0.15 {}
T {gnd} -75 54 0 0 0.15 0.15 {}
T {vbn1} 75 -111 0 1 0.15 0.15 {}
T {vbn2} 75 -81 0 1 0.15 0.15 {}
T {vbn3} 75 -51 0 1 0.15 0.15 {}
T {vbn4} 75 -21 0 1 0.15 0.15 {}
T {vbp1} 75 9 0 1 0.15 0.15 {}
T {vbp2} 75 39 0 1 0.15 0.15 {}
T {vbp3} 75 69 0 1 0.15 0.15 {}
T {vbp4} 75 99 0 1 0.15 0.15 {}
T {@symname} -75 139 0 0 0.2 0.2 {}
T {@name} -75 -159 0 0 0.2 0.2 {}
