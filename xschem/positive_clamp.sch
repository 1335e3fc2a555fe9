v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive_clamp: x and y copied above vh for the clamp gates of the stage-4 NMOS driver} -200 -330 0 0 0.4 0.4 {}
T {C1 couples x to kx and C2 y to ky; each PMOS diode holds the bottom of its node near vh, so kx and ky swing above vh in phase with x and y} -200 -290 0 0 0.25 0.25 {}
T {C1 = C2 = 150 fF cap_cmim (9.95 um square at cap_typ), M1 = M2 W = 10 um, L = 0.13 um, gate and drain on the node, source and body on vh} -200 -265 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -180 0 0 {name=p1 lab=x sim_pinnumber=1}
C {devices/iopin.sym} -180 -150 0 0 {name=p2 lab=y sim_pinnumber=2}
C {devices/iopin.sym} -180 -120 0 0 {name=p3 lab=kx sim_pinnumber=3}
C {devices/iopin.sym} -180 -90 0 0 {name=p4 lab=ky sim_pinnumber=4}
C {devices/iopin.sym} -180 -60 0 0 {name=p5 lab=vh sim_pinnumber=5}
C {sg13g2_pr/cap_cmim.sym} 60 -160 0 0 {name=C1
model=cap_cmim
w=9.95e-6
l=9.95e-6
m=1
spiceprefix=X}
N 60 -210 60 -190 {lab=x}
C {devices/lab_pin.sym} 60 -210 3 0 {name=l1 lab=x}
N 60 -130 60 -110 {lab=kx}
C {devices/lab_pin.sym} 60 -110 1 0 {name=l2 lab=kx}
C {sg13g2_pr/cap_cmim.sym} 360 -160 0 0 {name=C2
model=cap_cmim
w=9.95e-6
l=9.95e-6
m=1
spiceprefix=X}
N 360 -210 360 -190 {lab=y}
C {devices/lab_pin.sym} 360 -210 3 0 {name=l3 lab=y}
N 360 -130 360 -110 {lab=ky}
C {devices/lab_pin.sym} 360 -110 1 0 {name=l4 lab=ky}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 20 0 0 {name=M1
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -30 80 -10 {lab=vh}
C {devices/lab_pin.sym} 80 -30 3 0 {name=l5 lab=vh}
N 20 20 40 20 {lab=kx}
C {devices/lab_pin.sym} 20 20 0 0 {name=l6 lab=kx}
N 80 50 80 70 {lab=kx}
C {devices/lab_pin.sym} 80 70 1 0 {name=l7 lab=kx}
N 80 20 100 20 {lab=vh}
C {devices/lab_pin.sym} 100 20 0 1 {name=l8 lab=vh}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 20 0 0 {name=M2
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 -30 380 -10 {lab=vh}
C {devices/lab_pin.sym} 380 -30 3 0 {name=l9 lab=vh}
N 320 20 340 20 {lab=ky}
C {devices/lab_pin.sym} 320 20 0 0 {name=l10 lab=ky}
N 380 50 380 70 {lab=ky}
C {devices/lab_pin.sym} 380 70 1 0 {name=l11 lab=ky}
N 380 20 400 20 {lab=vh}
C {devices/lab_pin.sym} 400 20 0 1 {name=l12 lab=vh}
