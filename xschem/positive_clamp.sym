v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -70 -45 70 -45 {}
L 4 70 -45 70 45 {}
L 4 70 45 -70 45 {}
L 4 -70 45 -70 -45 {}
L 4 -90 -15 -70 -15 {}
L 4 -90 15 -70 15 {}
L 4 70 -15 90 -15 {}
L 4 70 15 90 15 {}
L 4 0 45 0 65 {}
B 5 -92.5 -17.5 -87.5 -12.5 {name=x dir=inout sim_pinnumber=1}
B 5 -92.5 12.5 -87.5 17.5 {name=y dir=inout sim_pinnumber=2}
B 5 87.5 -17.5 92.5 -12.5 {name=kx dir=inout sim_pinnumber=3}
B 5 87.5 12.5 92.5 17.5 {name=ky dir=inout sim_pinnumber=4}
B 5 -2.5 62.5 2.5 67.5 {name=vh dir=inout sim_pinnumber=5}
T {x} -65 -21 0 0 0.15 0.15 {}
T {y} -65 9 0 0 0.15 0.15 {}
T {kx} 65 -21 0 1 0.15 0.15 {}
T {ky} 65 9 0 1 0.15 0.15 {}
T {vh} 4 29 0 0 0.15 0.15 {}
T {@symname} -65 49 0 0 0.2 0.2 {}
T {@name} -65 -69 0 0 0.2 0.2 {}
