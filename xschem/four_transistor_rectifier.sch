v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by scripts/peer_schematic.py; edit the script, not this file} -400 -725 0 0 0.2 0.2 {}
T {four_transistor_rectifier: four cross-coupled four-transistor stages, the peer of driven_gate_rectifier} -400 -700 0 0 0.5 0.5 {}
T {Section II, Figure 1(a), of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags", four stages in series} -400 -650 0 0 0.25 0.25 {}
T {The block's MN, MP and Cr, with each gate on the other node of its stage and no driver or bias chain} -400 -625 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -560 0 0 {name=p1 lab=rf_p sim_pinnumber=1}
C {devices/iopin.sym} -380 -530 0 0 {name=p2 lab=rf_n sim_pinnumber=2}
C {devices/iopin.sym} -380 -500 0 0 {name=p3 lab=vdc sim_pinnumber=3}
C {devices/iopin.sym} -380 -470 0 0 {name=p4 lab=gnd sim_pinnumber=4}
T {stage 1: VL = gnd, VH = v1} 0 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MP1x
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -150 120 -130 {lab=rf_p}
C {devices/lab_pin.sym} 120 -130 1 0 {name=l1 lab=rf_p}
N 120 -230 120 -210 {lab=v1}
C {devices/lab_pin.sym} 120 -230 3 0 {name=l2 lab=v1}
N 60 -180 80 -180 {lab=rf_n}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l3 lab=rf_n}
N 120 -180 140 -180 {lab=v1}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l4 lab=v1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=MP1y
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 -150 520 -130 {lab=rf_n}
C {devices/lab_pin.sym} 520 -130 1 0 {name=l5 lab=rf_n}
N 520 -230 520 -210 {lab=v1}
C {devices/lab_pin.sym} 520 -230 3 0 {name=l6 lab=v1}
N 460 -180 480 -180 {lab=rf_p}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l7 lab=rf_p}
N 520 -180 540 -180 {lab=v1}
C {devices/lab_pin.sym} 540 -180 0 1 {name=l8 lab=v1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MN1x
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -30 120 -10 {lab=rf_p}
C {devices/lab_pin.sym} 120 -30 3 0 {name=l9 lab=rf_p}
N 120 50 120 70 {lab=gnd}
C {devices/lab_pin.sym} 120 70 1 0 {name=l10 lab=gnd}
N 60 20 80 20 {lab=rf_n}
C {devices/lab_pin.sym} 60 20 0 0 {name=l11 lab=rf_n}
N 120 20 140 20 {lab=gnd}
C {devices/lab_pin.sym} 140 20 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=MN1y
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 -30 520 -10 {lab=rf_n}
C {devices/lab_pin.sym} 520 -30 3 0 {name=l13 lab=rf_n}
N 520 50 520 70 {lab=gnd}
C {devices/lab_pin.sym} 520 70 1 0 {name=l14 lab=gnd}
N 460 20 480 20 {lab=rf_p}
C {devices/lab_pin.sym} 460 20 0 0 {name=l15 lab=rf_p}
N 520 20 540 20 {lab=gnd}
C {devices/lab_pin.sym} 540 20 0 1 {name=l16 lab=gnd}
T {stage 2: VL = v1, VH = v2} 900 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -360 0 0 {name=Crp2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 1000 -410 1000 -390 {lab=rf_p}
C {devices/lab_pin.sym} 1000 -410 3 0 {name=l17 lab=rf_p}
N 1000 -330 1000 -310 {lab=x2}
C {devices/lab_pin.sym} 1000 -310 1 0 {name=l18 lab=x2}
C {sg13g2_pr/cap_cmim.sym} 1400 -360 0 0 {name=Crn2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 1400 -410 1400 -390 {lab=rf_n}
C {devices/lab_pin.sym} 1400 -410 3 0 {name=l19 lab=rf_n}
N 1400 -330 1400 -310 {lab=y2}
C {devices/lab_pin.sym} 1400 -310 1 0 {name=l20 lab=y2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MP2x
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -150 1020 -130 {lab=x2}
C {devices/lab_pin.sym} 1020 -130 1 0 {name=l21 lab=x2}
N 1020 -230 1020 -210 {lab=v2}
C {devices/lab_pin.sym} 1020 -230 3 0 {name=l22 lab=v2}
N 960 -180 980 -180 {lab=y2}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l23 lab=y2}
N 1020 -180 1040 -180 {lab=v2}
C {devices/lab_pin.sym} 1040 -180 0 1 {name=l24 lab=v2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MP2y
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 -150 1420 -130 {lab=y2}
C {devices/lab_pin.sym} 1420 -130 1 0 {name=l25 lab=y2}
N 1420 -230 1420 -210 {lab=v2}
C {devices/lab_pin.sym} 1420 -230 3 0 {name=l26 lab=v2}
N 1360 -180 1380 -180 {lab=x2}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l27 lab=x2}
N 1420 -180 1440 -180 {lab=v2}
C {devices/lab_pin.sym} 1440 -180 0 1 {name=l28 lab=v2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=MN2x
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -30 1020 -10 {lab=x2}
C {devices/lab_pin.sym} 1020 -30 3 0 {name=l29 lab=x2}
N 1020 50 1020 70 {lab=v1}
C {devices/lab_pin.sym} 1020 70 1 0 {name=l30 lab=v1}
N 960 20 980 20 {lab=y2}
C {devices/lab_pin.sym} 960 20 0 0 {name=l31 lab=y2}
N 1020 20 1040 20 {lab=v1}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l32 lab=v1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 20 0 0 {name=MN2y
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 -30 1420 -10 {lab=y2}
C {devices/lab_pin.sym} 1420 -30 3 0 {name=l33 lab=y2}
N 1420 50 1420 70 {lab=v1}
C {devices/lab_pin.sym} 1420 70 1 0 {name=l34 lab=v1}
N 1360 20 1380 20 {lab=x2}
C {devices/lab_pin.sym} 1360 20 0 0 {name=l35 lab=x2}
N 1420 20 1440 20 {lab=v1}
C {devices/lab_pin.sym} 1440 20 0 1 {name=l36 lab=v1}
T {stage 3: VL = v2, VH = v3} 1800 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -360 0 0 {name=Crp3
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 1900 -410 1900 -390 {lab=rf_p}
C {devices/lab_pin.sym} 1900 -410 3 0 {name=l37 lab=rf_p}
N 1900 -330 1900 -310 {lab=x3}
C {devices/lab_pin.sym} 1900 -310 1 0 {name=l38 lab=x3}
C {sg13g2_pr/cap_cmim.sym} 2300 -360 0 0 {name=Crn3
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 2300 -410 2300 -390 {lab=rf_n}
C {devices/lab_pin.sym} 2300 -410 3 0 {name=l39 lab=rf_n}
N 2300 -330 2300 -310 {lab=y3}
C {devices/lab_pin.sym} 2300 -310 1 0 {name=l40 lab=y3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -180 0 0 {name=MP3x
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 -150 1920 -130 {lab=x3}
C {devices/lab_pin.sym} 1920 -130 1 0 {name=l41 lab=x3}
N 1920 -230 1920 -210 {lab=v3}
C {devices/lab_pin.sym} 1920 -230 3 0 {name=l42 lab=v3}
N 1860 -180 1880 -180 {lab=y3}
C {devices/lab_pin.sym} 1860 -180 0 0 {name=l43 lab=y3}
N 1920 -180 1940 -180 {lab=v3}
C {devices/lab_pin.sym} 1940 -180 0 1 {name=l44 lab=v3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -180 0 0 {name=MP3y
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2320 -150 2320 -130 {lab=y3}
C {devices/lab_pin.sym} 2320 -130 1 0 {name=l45 lab=y3}
N 2320 -230 2320 -210 {lab=v3}
C {devices/lab_pin.sym} 2320 -230 3 0 {name=l46 lab=v3}
N 2260 -180 2280 -180 {lab=x3}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l47 lab=x3}
N 2320 -180 2340 -180 {lab=v3}
C {devices/lab_pin.sym} 2340 -180 0 1 {name=l48 lab=v3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 20 0 0 {name=MN3x
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 -30 1920 -10 {lab=x3}
C {devices/lab_pin.sym} 1920 -30 3 0 {name=l49 lab=x3}
N 1920 50 1920 70 {lab=v2}
C {devices/lab_pin.sym} 1920 70 1 0 {name=l50 lab=v2}
N 1860 20 1880 20 {lab=y3}
C {devices/lab_pin.sym} 1860 20 0 0 {name=l51 lab=y3}
N 1920 20 1940 20 {lab=v2}
C {devices/lab_pin.sym} 1940 20 0 1 {name=l52 lab=v2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 20 0 0 {name=MN3y
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 -30 2320 -10 {lab=y3}
C {devices/lab_pin.sym} 2320 -30 3 0 {name=l53 lab=y3}
N 2320 50 2320 70 {lab=v2}
C {devices/lab_pin.sym} 2320 70 1 0 {name=l54 lab=v2}
N 2260 20 2280 20 {lab=x3}
C {devices/lab_pin.sym} 2260 20 0 0 {name=l55 lab=x3}
N 2320 20 2340 20 {lab=v2}
C {devices/lab_pin.sym} 2340 20 0 1 {name=l56 lab=v2}
T {stage 4: VL = v3, VH = vdc} 2700 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -360 0 0 {name=Crp4
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 2800 -410 2800 -390 {lab=rf_p}
C {devices/lab_pin.sym} 2800 -410 3 0 {name=l57 lab=rf_p}
N 2800 -330 2800 -310 {lab=x4}
C {devices/lab_pin.sym} 2800 -310 1 0 {name=l58 lab=x4}
C {sg13g2_pr/cap_cmim.sym} 3200 -360 0 0 {name=Crn4
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 3200 -410 3200 -390 {lab=rf_n}
C {devices/lab_pin.sym} 3200 -410 3 0 {name=l59 lab=rf_n}
N 3200 -330 3200 -310 {lab=y4}
C {devices/lab_pin.sym} 3200 -310 1 0 {name=l60 lab=y4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=MP4x
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2820 -150 2820 -130 {lab=x4}
C {devices/lab_pin.sym} 2820 -130 1 0 {name=l61 lab=x4}
N 2820 -230 2820 -210 {lab=vdc}
C {devices/lab_pin.sym} 2820 -230 3 0 {name=l62 lab=vdc}
N 2760 -180 2780 -180 {lab=y4}
C {devices/lab_pin.sym} 2760 -180 0 0 {name=l63 lab=y4}
N 2820 -180 2840 -180 {lab=vdc}
C {devices/lab_pin.sym} 2840 -180 0 1 {name=l64 lab=vdc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -180 0 0 {name=MP4y
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 -150 3220 -130 {lab=y4}
C {devices/lab_pin.sym} 3220 -130 1 0 {name=l65 lab=y4}
N 3220 -230 3220 -210 {lab=vdc}
C {devices/lab_pin.sym} 3220 -230 3 0 {name=l66 lab=vdc}
N 3160 -180 3180 -180 {lab=x4}
C {devices/lab_pin.sym} 3160 -180 0 0 {name=l67 lab=x4}
N 3220 -180 3240 -180 {lab=vdc}
C {devices/lab_pin.sym} 3240 -180 0 1 {name=l68 lab=vdc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 20 0 0 {name=MN4x
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 -30 2820 -10 {lab=x4}
C {devices/lab_pin.sym} 2820 -30 3 0 {name=l69 lab=x4}
N 2820 50 2820 70 {lab=v3}
C {devices/lab_pin.sym} 2820 70 1 0 {name=l70 lab=v3}
N 2760 20 2780 20 {lab=y4}
C {devices/lab_pin.sym} 2760 20 0 0 {name=l71 lab=y4}
N 2820 20 2840 20 {lab=v3}
C {devices/lab_pin.sym} 2840 20 0 1 {name=l72 lab=v3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 20 0 0 {name=MN4y
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3220 -30 3220 -10 {lab=y4}
C {devices/lab_pin.sym} 3220 -30 3 0 {name=l73 lab=y4}
N 3220 50 3220 70 {lab=v3}
C {devices/lab_pin.sym} 3220 70 1 0 {name=l74 lab=v3}
N 3160 20 3180 20 {lab=x4}
C {devices/lab_pin.sym} 3160 20 0 0 {name=l75 lab=x4}
N 3220 20 3240 20 {lab=v3}
C {devices/lab_pin.sym} 3240 20 0 1 {name=l76 lab=v3}
