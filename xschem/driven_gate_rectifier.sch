v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driven_gate_rectifier: four driven-gate stages with their bias chain} -400 -700 0 0 0.5 0.5 {}
T {Section II, Figure 2, and Section III.B, Figure 5, of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags"} -400 -650 0 0 0.25 0.25 {}
T {MN 10 fingers of 1 um, MP 10 fingers of 2 um, L = 0.13 um; Cr = 1 pF on stages 2 to 4; stage 1 has x = rf_p, y = rf_n} -400 -625 0 0 0.25 0.25 {}
T {NMOS drivers clamp from x and y of the stage above, PMOS drivers from x and y of the stage below; Xneg makes x0 and y0 below gnd and Xpos x5 and y5 above vdc from rf_p and rf_n for the edge stages} -400 -600 0 0 0.25 0.25 {}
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
N 60 -180 80 -180 {lab=gpx1}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l2 lab=gpx1}
N 120 -230 120 -210 {lab=v1}
C {devices/lab_pin.sym} 120 -230 3 0 {name=l3 lab=v1}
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
N 460 -180 480 -180 {lab=gpy1}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l6 lab=gpy1}
N 520 -230 520 -210 {lab=v1}
C {devices/lab_pin.sym} 520 -230 3 0 {name=l7 lab=v1}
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
N 60 20 80 20 {lab=gnx1}
C {devices/lab_pin.sym} 60 20 0 0 {name=l10 lab=gnx1}
N 120 50 120 70 {lab=gnd}
C {devices/lab_pin.sym} 120 70 1 0 {name=l11 lab=gnd}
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
N 460 20 480 20 {lab=gny1}
C {devices/lab_pin.sym} 460 20 0 0 {name=l14 lab=gny1}
N 520 50 520 70 {lab=gnd}
C {devices/lab_pin.sym} 520 70 1 0 {name=l15 lab=gnd}
N 520 20 540 20 {lab=gnd}
C {devices/lab_pin.sym} 540 20 0 1 {name=l16 lab=gnd}
C {gate_driver_pb.sym} 160 260 0 0 {name=Xdp1}
N 50 225 70 225 {lab=x0}
C {devices/lab_pin.sym} 50 225 0 0 {name=l202 lab=x0}
N 50 295 70 295 {lab=y0}
C {devices/lab_pin.sym} 50 295 0 0 {name=l203 lab=y0}
N 50 245 70 245 {lab=rf_p}
C {devices/lab_pin.sym} 50 245 0 0 {name=l17 lab=rf_p}
N 50 275 70 275 {lab=rf_n}
C {devices/lab_pin.sym} 50 275 0 0 {name=l18 lab=rf_n}
N 160 325 160 345 {lab=vbp1}
C {devices/lab_pin.sym} 160 345 1 0 {name=l19 lab=vbp1}
N 250 245 270 245 {lab=gpx1}
C {devices/lab_pin.sym} 270 245 0 1 {name=l20 lab=gpx1}
N 250 275 270 275 {lab=gpy1}
C {devices/lab_pin.sym} 270 275 0 1 {name=l21 lab=gpy1}
N 160 175 160 195 {lab=v1}
C {devices/lab_pin.sym} 160 175 3 0 {name=l22 lab=v1}
C {negative_clamp.sym} 160 500 0 0 {name=Xneg}
N 50 485 70 485 {lab=rf_p}
C {devices/lab_pin.sym} 50 485 0 0 {name=l204 lab=rf_p}
N 50 515 70 515 {lab=rf_n}
C {devices/lab_pin.sym} 50 515 0 0 {name=l205 lab=rf_n}
N 250 485 270 485 {lab=x0}
C {devices/lab_pin.sym} 270 485 0 1 {name=l206 lab=x0}
N 250 515 270 515 {lab=y0}
C {devices/lab_pin.sym} 270 515 0 1 {name=l207 lab=y0}
N 160 565 160 585 {lab=gnd}
C {devices/lab_pin.sym} 160 585 1 0 {name=l208 lab=gnd}
C {gate_driver_nb.sym} 560 260 0 0 {name=Xdn1}
N 450 225 470 225 {lab=x2}
C {devices/lab_pin.sym} 450 225 0 0 {name=l200 lab=x2}
N 450 295 470 295 {lab=y2}
C {devices/lab_pin.sym} 450 295 0 0 {name=l201 lab=y2}
N 450 245 470 245 {lab=rf_p}
C {devices/lab_pin.sym} 450 245 0 0 {name=l23 lab=rf_p}
N 450 275 470 275 {lab=rf_n}
C {devices/lab_pin.sym} 450 275 0 0 {name=l24 lab=rf_n}
N 560 175 560 195 {lab=vbn1}
C {devices/lab_pin.sym} 560 175 3 0 {name=l25 lab=vbn1}
N 650 245 670 245 {lab=gnx1}
C {devices/lab_pin.sym} 670 245 0 1 {name=l26 lab=gnx1}
N 650 275 670 275 {lab=gny1}
C {devices/lab_pin.sym} 670 275 0 1 {name=l27 lab=gny1}
N 560 325 560 345 {lab=gnd}
C {devices/lab_pin.sym} 560 345 1 0 {name=l28 lab=gnd}
T {stage 2: VL = v1, VH = v2} 900 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -360 0 0 {name=Crp2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 1000 -410 1000 -390 {lab=rf_p}
C {devices/lab_pin.sym} 1000 -410 3 0 {name=l29 lab=rf_p}
N 1000 -330 1000 -310 {lab=x2}
C {devices/lab_pin.sym} 1000 -310 1 0 {name=l30 lab=x2}
C {sg13g2_pr/cap_cmim.sym} 1400 -360 0 0 {name=Crn2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 1400 -410 1400 -390 {lab=rf_n}
C {devices/lab_pin.sym} 1400 -410 3 0 {name=l31 lab=rf_n}
N 1400 -330 1400 -310 {lab=y2}
C {devices/lab_pin.sym} 1400 -310 1 0 {name=l32 lab=y2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MP2x
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -150 1020 -130 {lab=x2}
C {devices/lab_pin.sym} 1020 -130 1 0 {name=l33 lab=x2}
N 960 -180 980 -180 {lab=gpx2}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l34 lab=gpx2}
N 1020 -230 1020 -210 {lab=v2}
C {devices/lab_pin.sym} 1020 -230 3 0 {name=l35 lab=v2}
N 1020 -180 1040 -180 {lab=v2}
C {devices/lab_pin.sym} 1040 -180 0 1 {name=l36 lab=v2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MP2y
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 -150 1420 -130 {lab=y2}
C {devices/lab_pin.sym} 1420 -130 1 0 {name=l37 lab=y2}
N 1360 -180 1380 -180 {lab=gpy2}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l38 lab=gpy2}
N 1420 -230 1420 -210 {lab=v2}
C {devices/lab_pin.sym} 1420 -230 3 0 {name=l39 lab=v2}
N 1420 -180 1440 -180 {lab=v2}
C {devices/lab_pin.sym} 1440 -180 0 1 {name=l40 lab=v2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=MN2x
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -30 1020 -10 {lab=x2}
C {devices/lab_pin.sym} 1020 -30 3 0 {name=l41 lab=x2}
N 960 20 980 20 {lab=gnx2}
C {devices/lab_pin.sym} 960 20 0 0 {name=l42 lab=gnx2}
N 1020 50 1020 70 {lab=v1}
C {devices/lab_pin.sym} 1020 70 1 0 {name=l43 lab=v1}
N 1020 20 1040 20 {lab=v1}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l44 lab=v1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 20 0 0 {name=MN2y
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 -30 1420 -10 {lab=y2}
C {devices/lab_pin.sym} 1420 -30 3 0 {name=l45 lab=y2}
N 1360 20 1380 20 {lab=gny2}
C {devices/lab_pin.sym} 1360 20 0 0 {name=l46 lab=gny2}
N 1420 50 1420 70 {lab=v1}
C {devices/lab_pin.sym} 1420 70 1 0 {name=l47 lab=v1}
N 1420 20 1440 20 {lab=v1}
C {devices/lab_pin.sym} 1440 20 0 1 {name=l48 lab=v1}
C {gate_driver_pb.sym} 1060 260 0 0 {name=Xdp2}
N 950 225 970 225 {lab=rf_p}
C {devices/lab_pin.sym} 950 225 0 0 {name=l202 lab=rf_p}
N 950 295 970 295 {lab=rf_n}
C {devices/lab_pin.sym} 950 295 0 0 {name=l203 lab=rf_n}
N 950 245 970 245 {lab=x2}
C {devices/lab_pin.sym} 950 245 0 0 {name=l49 lab=x2}
N 950 275 970 275 {lab=y2}
C {devices/lab_pin.sym} 950 275 0 0 {name=l50 lab=y2}
N 1060 325 1060 345 {lab=vbp2}
C {devices/lab_pin.sym} 1060 345 1 0 {name=l51 lab=vbp2}
N 1150 245 1170 245 {lab=gpx2}
C {devices/lab_pin.sym} 1170 245 0 1 {name=l52 lab=gpx2}
N 1150 275 1170 275 {lab=gpy2}
C {devices/lab_pin.sym} 1170 275 0 1 {name=l53 lab=gpy2}
N 1060 175 1060 195 {lab=v2}
C {devices/lab_pin.sym} 1060 175 3 0 {name=l54 lab=v2}
C {gate_driver_nb.sym} 1460 260 0 0 {name=Xdn2}
N 1350 225 1370 225 {lab=x3}
C {devices/lab_pin.sym} 1350 225 0 0 {name=l204 lab=x3}
N 1350 295 1370 295 {lab=y3}
C {devices/lab_pin.sym} 1350 295 0 0 {name=l205 lab=y3}
N 1350 245 1370 245 {lab=x2}
C {devices/lab_pin.sym} 1350 245 0 0 {name=l55 lab=x2}
N 1350 275 1370 275 {lab=y2}
C {devices/lab_pin.sym} 1350 275 0 0 {name=l56 lab=y2}
N 1460 175 1460 195 {lab=vbn2}
C {devices/lab_pin.sym} 1460 175 3 0 {name=l57 lab=vbn2}
N 1550 245 1570 245 {lab=gnx2}
C {devices/lab_pin.sym} 1570 245 0 1 {name=l58 lab=gnx2}
N 1550 275 1570 275 {lab=gny2}
C {devices/lab_pin.sym} 1570 275 0 1 {name=l59 lab=gny2}
N 1460 325 1460 345 {lab=v1}
C {devices/lab_pin.sym} 1460 345 1 0 {name=l60 lab=v1}
T {stage 3: VL = v2, VH = v3} 1800 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -360 0 0 {name=Crp3
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 1900 -410 1900 -390 {lab=rf_p}
C {devices/lab_pin.sym} 1900 -410 3 0 {name=l61 lab=rf_p}
N 1900 -330 1900 -310 {lab=x3}
C {devices/lab_pin.sym} 1900 -310 1 0 {name=l62 lab=x3}
C {sg13g2_pr/cap_cmim.sym} 2300 -360 0 0 {name=Crn3
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 2300 -410 2300 -390 {lab=rf_n}
C {devices/lab_pin.sym} 2300 -410 3 0 {name=l63 lab=rf_n}
N 2300 -330 2300 -310 {lab=y3}
C {devices/lab_pin.sym} 2300 -310 1 0 {name=l64 lab=y3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -180 0 0 {name=MP3x
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 -150 1920 -130 {lab=x3}
C {devices/lab_pin.sym} 1920 -130 1 0 {name=l65 lab=x3}
N 1860 -180 1880 -180 {lab=gpx3}
C {devices/lab_pin.sym} 1860 -180 0 0 {name=l66 lab=gpx3}
N 1920 -230 1920 -210 {lab=v3}
C {devices/lab_pin.sym} 1920 -230 3 0 {name=l67 lab=v3}
N 1920 -180 1940 -180 {lab=v3}
C {devices/lab_pin.sym} 1940 -180 0 1 {name=l68 lab=v3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -180 0 0 {name=MP3y
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2320 -150 2320 -130 {lab=y3}
C {devices/lab_pin.sym} 2320 -130 1 0 {name=l69 lab=y3}
N 2260 -180 2280 -180 {lab=gpy3}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l70 lab=gpy3}
N 2320 -230 2320 -210 {lab=v3}
C {devices/lab_pin.sym} 2320 -230 3 0 {name=l71 lab=v3}
N 2320 -180 2340 -180 {lab=v3}
C {devices/lab_pin.sym} 2340 -180 0 1 {name=l72 lab=v3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 20 0 0 {name=MN3x
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 -30 1920 -10 {lab=x3}
C {devices/lab_pin.sym} 1920 -30 3 0 {name=l73 lab=x3}
N 1860 20 1880 20 {lab=gnx3}
C {devices/lab_pin.sym} 1860 20 0 0 {name=l74 lab=gnx3}
N 1920 50 1920 70 {lab=v2}
C {devices/lab_pin.sym} 1920 70 1 0 {name=l75 lab=v2}
N 1920 20 1940 20 {lab=v2}
C {devices/lab_pin.sym} 1940 20 0 1 {name=l76 lab=v2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 20 0 0 {name=MN3y
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 -30 2320 -10 {lab=y3}
C {devices/lab_pin.sym} 2320 -30 3 0 {name=l77 lab=y3}
N 2260 20 2280 20 {lab=gny3}
C {devices/lab_pin.sym} 2260 20 0 0 {name=l78 lab=gny3}
N 2320 50 2320 70 {lab=v2}
C {devices/lab_pin.sym} 2320 70 1 0 {name=l79 lab=v2}
N 2320 20 2340 20 {lab=v2}
C {devices/lab_pin.sym} 2340 20 0 1 {name=l80 lab=v2}
C {gate_driver_pb.sym} 1960 260 0 0 {name=Xdp3}
N 1850 225 1870 225 {lab=x2}
C {devices/lab_pin.sym} 1850 225 0 0 {name=l206 lab=x2}
N 1850 295 1870 295 {lab=y2}
C {devices/lab_pin.sym} 1850 295 0 0 {name=l207 lab=y2}
N 1850 245 1870 245 {lab=x3}
C {devices/lab_pin.sym} 1850 245 0 0 {name=l81 lab=x3}
N 1850 275 1870 275 {lab=y3}
C {devices/lab_pin.sym} 1850 275 0 0 {name=l82 lab=y3}
N 1960 325 1960 345 {lab=vbp3}
C {devices/lab_pin.sym} 1960 345 1 0 {name=l83 lab=vbp3}
N 2050 245 2070 245 {lab=gpx3}
C {devices/lab_pin.sym} 2070 245 0 1 {name=l84 lab=gpx3}
N 2050 275 2070 275 {lab=gpy3}
C {devices/lab_pin.sym} 2070 275 0 1 {name=l85 lab=gpy3}
N 1960 175 1960 195 {lab=v3}
C {devices/lab_pin.sym} 1960 175 3 0 {name=l86 lab=v3}
C {gate_driver_nb.sym} 2360 260 0 0 {name=Xdn3}
N 2250 225 2270 225 {lab=x4}
C {devices/lab_pin.sym} 2250 225 0 0 {name=l208 lab=x4}
N 2250 295 2270 295 {lab=y4}
C {devices/lab_pin.sym} 2250 295 0 0 {name=l209 lab=y4}
N 2250 245 2270 245 {lab=x3}
C {devices/lab_pin.sym} 2250 245 0 0 {name=l87 lab=x3}
N 2250 275 2270 275 {lab=y3}
C {devices/lab_pin.sym} 2250 275 0 0 {name=l88 lab=y3}
N 2360 175 2360 195 {lab=vbn3}
C {devices/lab_pin.sym} 2360 175 3 0 {name=l89 lab=vbn3}
N 2450 245 2470 245 {lab=gnx3}
C {devices/lab_pin.sym} 2470 245 0 1 {name=l90 lab=gnx3}
N 2450 275 2470 275 {lab=gny3}
C {devices/lab_pin.sym} 2470 275 0 1 {name=l91 lab=gny3}
N 2360 325 2360 345 {lab=v2}
C {devices/lab_pin.sym} 2360 345 1 0 {name=l92 lab=v2}
T {stage 4: VL = v3, VH = vdc} 2700 -470 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -360 0 0 {name=Crp4
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 2800 -410 2800 -390 {lab=rf_p}
C {devices/lab_pin.sym} 2800 -410 3 0 {name=l93 lab=rf_p}
N 2800 -330 2800 -310 {lab=x4}
C {devices/lab_pin.sym} 2800 -310 1 0 {name=l94 lab=x4}
C {sg13g2_pr/cap_cmim.sym} 3200 -360 0 0 {name=Crn4
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 3200 -410 3200 -390 {lab=rf_n}
C {devices/lab_pin.sym} 3200 -410 3 0 {name=l95 lab=rf_n}
N 3200 -330 3200 -310 {lab=y4}
C {devices/lab_pin.sym} 3200 -310 1 0 {name=l96 lab=y4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=MP4x
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2820 -150 2820 -130 {lab=x4}
C {devices/lab_pin.sym} 2820 -130 1 0 {name=l97 lab=x4}
N 2760 -180 2780 -180 {lab=gpx4}
C {devices/lab_pin.sym} 2760 -180 0 0 {name=l98 lab=gpx4}
N 2820 -230 2820 -210 {lab=vdc}
C {devices/lab_pin.sym} 2820 -230 3 0 {name=l99 lab=vdc}
N 2820 -180 2840 -180 {lab=vdc}
C {devices/lab_pin.sym} 2840 -180 0 1 {name=l100 lab=vdc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -180 0 0 {name=MP4y
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 -150 3220 -130 {lab=y4}
C {devices/lab_pin.sym} 3220 -130 1 0 {name=l101 lab=y4}
N 3160 -180 3180 -180 {lab=gpy4}
C {devices/lab_pin.sym} 3160 -180 0 0 {name=l102 lab=gpy4}
N 3220 -230 3220 -210 {lab=vdc}
C {devices/lab_pin.sym} 3220 -230 3 0 {name=l103 lab=vdc}
N 3220 -180 3240 -180 {lab=vdc}
C {devices/lab_pin.sym} 3240 -180 0 1 {name=l104 lab=vdc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 20 0 0 {name=MN4x
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 -30 2820 -10 {lab=x4}
C {devices/lab_pin.sym} 2820 -30 3 0 {name=l105 lab=x4}
N 2760 20 2780 20 {lab=gnx4}
C {devices/lab_pin.sym} 2760 20 0 0 {name=l106 lab=gnx4}
N 2820 50 2820 70 {lab=v3}
C {devices/lab_pin.sym} 2820 70 1 0 {name=l107 lab=v3}
N 2820 20 2840 20 {lab=v3}
C {devices/lab_pin.sym} 2840 20 0 1 {name=l108 lab=v3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 20 0 0 {name=MN4y
l=0.13u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3220 -30 3220 -10 {lab=y4}
C {devices/lab_pin.sym} 3220 -30 3 0 {name=l109 lab=y4}
N 3160 20 3180 20 {lab=gny4}
C {devices/lab_pin.sym} 3160 20 0 0 {name=l110 lab=gny4}
N 3220 50 3220 70 {lab=v3}
C {devices/lab_pin.sym} 3220 70 1 0 {name=l111 lab=v3}
N 3220 20 3240 20 {lab=v3}
C {devices/lab_pin.sym} 3240 20 0 1 {name=l112 lab=v3}
C {gate_driver_pb.sym} 2860 260 0 0 {name=Xdp4}
N 2750 225 2770 225 {lab=x3}
C {devices/lab_pin.sym} 2750 225 0 0 {name=l210 lab=x3}
N 2750 295 2770 295 {lab=y3}
C {devices/lab_pin.sym} 2750 295 0 0 {name=l211 lab=y3}
N 2750 245 2770 245 {lab=x4}
C {devices/lab_pin.sym} 2750 245 0 0 {name=l113 lab=x4}
N 2750 275 2770 275 {lab=y4}
C {devices/lab_pin.sym} 2750 275 0 0 {name=l114 lab=y4}
N 2860 325 2860 345 {lab=vbp4}
C {devices/lab_pin.sym} 2860 345 1 0 {name=l115 lab=vbp4}
N 2950 245 2970 245 {lab=gpx4}
C {devices/lab_pin.sym} 2970 245 0 1 {name=l116 lab=gpx4}
N 2950 275 2970 275 {lab=gpy4}
C {devices/lab_pin.sym} 2970 275 0 1 {name=l117 lab=gpy4}
N 2860 175 2860 195 {lab=vdc}
C {devices/lab_pin.sym} 2860 175 3 0 {name=l118 lab=vdc}
C {gate_driver_nb.sym} 3260 260 0 0 {name=Xdn4}
N 3150 225 3170 225 {lab=x5}
C {devices/lab_pin.sym} 3150 225 0 0 {name=l209 lab=x5}
N 3150 295 3170 295 {lab=y5}
C {devices/lab_pin.sym} 3150 295 0 0 {name=l210 lab=y5}
N 3150 245 3170 245 {lab=x4}
C {devices/lab_pin.sym} 3150 245 0 0 {name=l119 lab=x4}
N 3150 275 3170 275 {lab=y4}
C {devices/lab_pin.sym} 3150 275 0 0 {name=l120 lab=y4}
N 3260 175 3260 195 {lab=vbn4}
C {devices/lab_pin.sym} 3260 175 3 0 {name=l121 lab=vbn4}
N 3350 245 3370 245 {lab=gnx4}
C {devices/lab_pin.sym} 3370 245 0 1 {name=l122 lab=gnx4}
N 3350 275 3370 275 {lab=gny4}
C {devices/lab_pin.sym} 3370 275 0 1 {name=l123 lab=gny4}
N 3260 325 3260 345 {lab=v3}
C {devices/lab_pin.sym} 3260 345 1 0 {name=l124 lab=v3}
C {positive_clamp.sym} 3260 500 0 0 {name=Xpos}
N 3150 485 3170 485 {lab=rf_p}
C {devices/lab_pin.sym} 3150 485 0 0 {name=l211 lab=rf_p}
N 3150 515 3170 515 {lab=rf_n}
C {devices/lab_pin.sym} 3150 515 0 0 {name=l212 lab=rf_n}
N 3350 485 3370 485 {lab=x5}
C {devices/lab_pin.sym} 3370 485 0 1 {name=l213 lab=x5}
N 3350 515 3370 515 {lab=y5}
C {devices/lab_pin.sym} 3370 515 0 1 {name=l214 lab=y5}
N 3260 565 3260 585 {lab=vdc}
C {devices/lab_pin.sym} 3260 585 1 0 {name=l215 lab=vdc}
C {bias_chain.sym} 3900 0 0 0 {name=Xbias}
N 3780 -60 3800 -60 {lab=vdc}
C {devices/lab_pin.sym} 3780 -60 0 0 {name=l125 lab=vdc}
N 3780 -30 3800 -30 {lab=v3}
C {devices/lab_pin.sym} 3780 -30 0 0 {name=l126 lab=v3}
N 3780 0 3800 0 {lab=v2}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l127 lab=v2}
N 3780 30 3800 30 {lab=v1}
C {devices/lab_pin.sym} 3780 30 0 0 {name=l128 lab=v1}
N 3780 60 3800 60 {lab=gnd}
C {devices/lab_pin.sym} 3780 60 0 0 {name=l129 lab=gnd}
N 4000 -105 4020 -105 {lab=vbn1}
C {devices/lab_pin.sym} 4020 -105 0 1 {name=l130 lab=vbn1}
N 4000 -75 4020 -75 {lab=vbn2}
C {devices/lab_pin.sym} 4020 -75 0 1 {name=l131 lab=vbn2}
N 4000 -45 4020 -45 {lab=vbn3}
C {devices/lab_pin.sym} 4020 -45 0 1 {name=l132 lab=vbn3}
N 4000 -15 4020 -15 {lab=vbn4}
C {devices/lab_pin.sym} 4020 -15 0 1 {name=l133 lab=vbn4}
N 4000 15 4020 15 {lab=vbp1}
C {devices/lab_pin.sym} 4020 15 0 1 {name=l134 lab=vbp1}
N 4000 45 4020 45 {lab=vbp2}
C {devices/lab_pin.sym} 4020 45 0 1 {name=l135 lab=vbp2}
N 4000 75 4020 75 {lab=vbp3}
C {devices/lab_pin.sym} 4020 75 0 1 {name=l136 lab=vbp3}
N 4000 105 4020 105 {lab=vbp4}
C {devices/lab_pin.sym} 4020 105 0 1 {name=l137 lab=vbp4}
