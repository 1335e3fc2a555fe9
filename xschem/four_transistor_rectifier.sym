v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -45 100 -45 {}
L 4 100 -45 100 45 {}
L 4 100 45 -100 45 {}
L 4 -100 45 -100 -45 {}
L 4 -120 -15 -100 -15 {}
L 4 -120 15 -100 15 {}
L 4 100 0 120 0 {}
L 4 0 45 0 65 {}
B 5 -122.5 -17.5 -117.5 -12.5 {name=rf_p dir=inout sim_pinnumber=1}
B 5 -122.5 12.5 -117.5 17.5 {name=rf_n dir=inout sim_pinnumber=2}
B 5 117.5 -2.5 122.5 2.5 {name=vdc dir=inout sim_pinnumber=3}
B 5 -2.5 62.5 2.5 67.5 {name=gnd dir=inout sim_pinnumber=4}
T {rf_p} -95 -21 0 0 0.15 0.15 {}
T {rf_n} -95 9 0 0 0.15 0.15 {}
T {vdc} 95 -6 0 1 0.15 0.15 {}
T {gnd} 4 29 0 0 0.15 0.15 {}
T {@symname} -95 49 0 0 0.2 0.2 {}
T {@name} -95 -69 0 0 0.2 0.2 {}
