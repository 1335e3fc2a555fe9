v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 180 100 180 {}
L 4 -100 -20 -100 180 {}
L 4 100 -20 100 180 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdc dir=inout pinnumber=1}
T {vdc} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=v3 dir=inout pinnumber=2}
T {v3} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=v2 dir=inout pinnumber=3}
T {v2} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=v1 dir=inout pinnumber=4}
T {v1} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=gnd dir=inout pinnumber=5}
T {gnd} -95 84 0 0 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vbn1 dir=inout pinnumber=6}
T {vbn1} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vbn2 dir=inout pinnumber=7}
T {vbn2} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vbn3 dir=inout pinnumber=8}
T {vbn3} 95 44 0 1 0.2 0.2 {}
L 7 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vbn4 dir=inout pinnumber=9}
T {vbn4} 95 64 0 1 0.2 0.2 {}
L 7 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=vbp1 dir=inout pinnumber=10}
T {vbp1} 95 84 0 1 0.2 0.2 {}
L 7 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=vbp2 dir=inout pinnumber=11}
T {vbp2} 95 104 0 1 0.2 0.2 {}
L 7 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=vbp3 dir=inout pinnumber=12}
T {vbp3} 95 124 0 1 0.2 0.2 {}
L 7 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=vbp4 dir=inout pinnumber=13}
T {vbp4} 95 144 0 1 0.2 0.2 {}
T {@symname} -60 185 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
