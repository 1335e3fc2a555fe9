v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge_stage: conventional four-transistor cell} -200 -310 0 0 0.4 0.4 {}
T {Section II, Figure 1(a), of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags"} -200 -270 0 0 0.25 0.25 {}
T {NMOS W = 10 um as 10 fingers of 1.0 um, PMOS W = 20 um as 10 fingers of 2.0 um, L = 0.13 um} -200 -245 0 0 0.25 0.25 {}
N 20 -70 20 70 {lab=x}
N 20 0 140 0 {lab=x}
N 320 -70 320 70 {lab=y}
N 320 0 440 0 {lab=y}
N 20 -160 20 -130 {lab=vh}
N 320 -160 320 -130 {lab=vh}
N 20 -160 320 -160 {lab=vh}
N 20 -100 140 -100 {lab=vh}
N 320 -100 440 -100 {lab=vh}
N 20 130 20 160 {lab=vl}
N 320 130 320 160 {lab=vl}
N 20 160 320 160 {lab=vl}
N 20 100 140 100 {lab=vl}
N 320 100 440 100 {lab=vl}
N -60 -100 -20 -100 {lab=y}
N -60 100 -20 100 {lab=y}
N 240 -100 280 -100 {lab=x}
N 240 100 280 100 {lab=x}
C {devices/iopin.sym} -180 -160 0 0 {name=p1 lab=x sim_pinnumber=1}
C {devices/iopin.sym} -180 -130 0 0 {name=p2 lab=y sim_pinnumber=2}
C {devices/iopin.sym} -180 -100 0 0 {name=p3 lab=vl sim_pinnumber=3}
C {devices/iopin.sym} -180 -70 0 0 {name=p4 lab=vh sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M4
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 0 0 1 {name=p5 lab=x}
C {devices/lab_pin.sym} 440 0 0 1 {name=p6 lab=y}
C {devices/lab_pin.sym} 140 -100 0 1 {name=p7 lab=vh}
C {devices/lab_pin.sym} 440 -100 0 1 {name=p8 lab=vh}
C {devices/lab_pin.sym} 140 100 0 1 {name=p9 lab=vl}
C {devices/lab_pin.sym} 440 100 0 1 {name=p10 lab=vl}
C {devices/lab_pin.sym} -60 -100 0 0 {name=p11 lab=y}
C {devices/lab_pin.sym} -60 100 0 0 {name=p12 lab=y}
C {devices/lab_pin.sym} 240 -100 0 0 {name=p13 lab=x}
C {devices/lab_pin.sym} 240 100 0 0 {name=p14 lab=x}
C {devices/lab_pin.sym} 170 -160 3 0 {name=p15 lab=vh}
C {devices/lab_pin.sym} 170 160 1 0 {name=p16 lab=vl}
