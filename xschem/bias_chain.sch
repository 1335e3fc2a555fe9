v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_chain: threshold-tracking bias taps of the driven-gate rectifier} -400 -520 0 0 0.5 0.5 {}
T {written by scripts/bias_chain_schematic.py from xschem/bias_chain.json; do not edit} -400 -545 0 0 0.2 0.2 {}
T {MF (long PMOS, gate at v1) feeds the short-channel replica MD0 and sets g0; every replica is one device} -400 -470 0 0 0.25 0.25 {}
T {Each NMOS tap i = 1..3 is a follower MT over a diode MB to VL_i, with its gate one replica Vgs above VL_i, so Vos_n is about half of that Vgs} -400 -445 0 0 0.25 0.25 {}
T {Each PMOS tap i = 2..4 is the mirror image; vbn4 and vbp1 sit within a few tens of mV of their rails and take a mirrored current instead (MPC4, MNC1)} -400 -420 0 0 0.25 0.25 {}
T {The replica gates g0, h0, gn2, gn3, gp2, gp3 are held to their own rails by CG0, CH0, CGN2, CGN3, CGP2, CGP3, so a step of vdc does not move them} -400 -395 0 0 0.25 0.25 {}
T {Every tap has a reservoir that supplies its drivers' charge: CRN/CRP to the stage's own rail and CFN (to vdc) / CFP (to gnd) sized so that a supply ramp lifts the tap to about 0.7 of the stage voltage} -400 -370 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=vdc sim_pinnumber=1}
C {devices/iopin.sym} -380 -170 0 0 {name=p2 lab=v3 sim_pinnumber=2}
C {devices/iopin.sym} -380 -140 0 0 {name=p3 lab=v2 sim_pinnumber=3}
C {devices/iopin.sym} -380 -110 0 0 {name=p4 lab=v1 sim_pinnumber=4}
C {devices/iopin.sym} -380 -80 0 0 {name=p5 lab=gnd sim_pinnumber=5}
C {devices/iopin.sym} -380 -50 0 0 {name=p6 lab=vbn1 sim_pinnumber=6}
C {devices/iopin.sym} -380 -20 0 0 {name=p7 lab=vbn2 sim_pinnumber=7}
C {devices/iopin.sym} -380 10 0 0 {name=p8 lab=vbn3 sim_pinnumber=8}
C {devices/iopin.sym} -380 40 0 0 {name=p9 lab=vbn4 sim_pinnumber=9}
C {devices/iopin.sym} -380 70 0 0 {name=p10 lab=vbp1 sim_pinnumber=10}
C {devices/iopin.sym} -380 100 0 0 {name=p11 lab=vbp2 sim_pinnumber=11}
C {devices/iopin.sym} -380 130 0 0 {name=p12 lab=vbp3 sim_pinnumber=12}
C {devices/iopin.sym} -380 160 0 0 {name=p13 lab=vbp4 sim_pinnumber=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF
l=400u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=vdc}
C {devices/lab_pin.sym} 20 -60 3 1 {name=l1000 lab=vdc}
N 20 30 20 60 {lab=g0}
C {devices/lab_pin.sym} 20 60 1 1 {name=l1001 lab=g0}
N -60 0 -20 0 {lab=v1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=v1}
N 20 0 60 0 {lab=vdc}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vdc}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CG0
model=cap_cmim
w=8.110e-6
l=8.110e-6
m=1
spiceprefix=X
}
N 260 -30 260 -60 {lab=g0}
C {devices/lab_pin.sym} 260 -60 3 1 {name=l1004 lab=g0}
N 260 30 260 60 {lab=gnd}
C {devices/lab_pin.sym} 260 60 1 1 {name=l1005 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MD0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 -30 540 -60 {lab=g0}
C {devices/lab_pin.sym} 540 -60 3 1 {name=l1006 lab=g0}
N 540 30 540 60 {lab=gnd}
C {devices/lab_pin.sym} 540 60 1 1 {name=l1007 lab=gnd}
N 460 0 500 0 {lab=g0}
C {devices/lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=g0}
N 540 0 580 0 {lab=gnd}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MFC0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 -30 800 -60 {lab=h0}
C {devices/lab_pin.sym} 800 -60 3 1 {name=l1010 lab=h0}
N 800 30 800 60 {lab=gnd}
C {devices/lab_pin.sym} 800 60 1 1 {name=l1011 lab=gnd}
N 720 0 760 0 {lab=g0}
C {devices/lab_pin.sym} 720 0 0 0 {name=l13 sig_type=std_logic lab=g0}
N 800 0 840 0 {lab=gnd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MDP0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 -30 1060 -60 {lab=vdc}
C {devices/lab_pin.sym} 1060 -60 3 1 {name=l1014 lab=vdc}
N 1060 30 1060 60 {lab=h0}
C {devices/lab_pin.sym} 1060 60 1 1 {name=l1015 lab=h0}
N 980 0 1020 0 {lab=h0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=h0}
N 1060 0 1100 0 {lab=vdc}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l18 sig_type=std_logic lab=vdc}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CH0
model=cap_cmim
w=6.270e-6
l=6.270e-6
m=1
spiceprefix=X
}
N 1300 -30 1300 -60 {lab=h0}
C {devices/lab_pin.sym} 1300 -60 3 1 {name=l1018 lab=h0}
N 1300 30 1300 60 {lab=vdc}
C {devices/lab_pin.sym} 1300 60 1 1 {name=l1019 lab=vdc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MT1
l=4u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 -30 1580 -60 {lab=vdc}
C {devices/lab_pin.sym} 1580 -60 3 1 {name=l1020 lab=vdc}
N 1580 30 1580 60 {lab=vbn1}
C {devices/lab_pin.sym} 1580 60 1 1 {name=l1021 lab=vbn1}
N 1500 0 1540 0 {lab=g0}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l23 sig_type=std_logic lab=g0}
N 1580 0 1620 0 {lab=gnd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MR1
l=60u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 -30 1840 -60 {lab=pm}
C {devices/lab_pin.sym} 1840 -60 3 1 {name=l1024 lab=pm}
N 1840 30 1840 60 {lab=gnd}
C {devices/lab_pin.sym} 1840 60 1 1 {name=l1025 lab=gnd}
N 1760 0 1800 0 {lab=vbn1}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l27 sig_type=std_logic lab=vbn1}
N 1840 0 1880 0 {lab=gnd}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB1
l=55u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 140 {lab=vbn1}
C {devices/lab_pin.sym} 20 140 3 1 {name=l1028 lab=vbn1}
N 20 230 20 260 {lab=gnd}
C {devices/lab_pin.sym} 20 260 1 1 {name=l1029 lab=gnd}
N -60 200 -20 200 {lab=vbn1}
C {devices/lab_pin.sym} -60 200 0 0 {name=l31 sig_type=std_logic lab=vbn1}
N 20 200 60 200 {lab=gnd}
C {devices/lab_pin.sym} 60 200 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPM
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 170 280 140 {lab=vdc}
C {devices/lab_pin.sym} 280 140 3 1 {name=l1032 lab=vdc}
N 280 230 280 260 {lab=pm}
C {devices/lab_pin.sym} 280 260 1 1 {name=l1033 lab=pm}
N 200 200 240 200 {lab=pm}
C {devices/lab_pin.sym} 200 200 0 0 {name=l35 sig_type=std_logic lab=pm}
N 280 200 320 200 {lab=vdc}
C {devices/lab_pin.sym} 320 200 0 1 {name=l36 sig_type=std_logic lab=vdc}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPG2_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 170 540 140 {lab=vdc}
C {devices/lab_pin.sym} 540 140 3 1 {name=l1036 lab=vdc}
N 540 230 540 260 {lab=gn2}
C {devices/lab_pin.sym} 540 260 1 1 {name=l1037 lab=gn2}
N 460 200 500 200 {lab=h0}
C {devices/lab_pin.sym} 460 200 0 0 {name=l39 sig_type=std_logic lab=h0}
N 540 200 580 200 {lab=vdc}
C {devices/lab_pin.sym} 580 200 0 1 {name=l40 sig_type=std_logic lab=vdc}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MDN2_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 170 800 140 {lab=gn2}
C {devices/lab_pin.sym} 800 140 3 1 {name=l1040 lab=gn2}
N 800 230 800 260 {lab=v1}
C {devices/lab_pin.sym} 800 260 1 1 {name=l1041 lab=v1}
N 720 200 760 200 {lab=gn2}
C {devices/lab_pin.sym} 720 200 0 0 {name=l43 sig_type=std_logic lab=gn2}
N 800 200 840 200 {lab=v1}
C {devices/lab_pin.sym} 840 200 0 1 {name=l44 sig_type=std_logic lab=v1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MT2
l=4u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 170 1060 140 {lab=vdc}
C {devices/lab_pin.sym} 1060 140 3 1 {name=l1044 lab=vdc}
N 1060 230 1060 260 {lab=vbn2}
C {devices/lab_pin.sym} 1060 260 1 1 {name=l1045 lab=vbn2}
N 980 200 1020 200 {lab=gn2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l47 sig_type=std_logic lab=gn2}
N 1060 200 1100 200 {lab=v1}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l48 sig_type=std_logic lab=v1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MB2
l=55u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 170 1320 140 {lab=vbn2}
C {devices/lab_pin.sym} 1320 140 3 1 {name=l1048 lab=vbn2}
N 1320 230 1320 260 {lab=v1}
C {devices/lab_pin.sym} 1320 260 1 1 {name=l1049 lab=v1}
N 1240 200 1280 200 {lab=vbn2}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l51 sig_type=std_logic lab=vbn2}
N 1320 200 1360 200 {lab=v1}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l52 sig_type=std_logic lab=v1}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=CGN2
model=cap_cmim
w=5.110e-6
l=5.110e-6
m=1
spiceprefix=X
}
N 1560 170 1560 140 {lab=gn2}
C {devices/lab_pin.sym} 1560 140 3 1 {name=l1052 lab=gn2}
N 1560 230 1560 260 {lab=v1}
C {devices/lab_pin.sym} 1560 260 1 1 {name=l1053 lab=v1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MPG3_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1840 170 1840 140 {lab=vdc}
C {devices/lab_pin.sym} 1840 140 3 1 {name=l1054 lab=vdc}
N 1840 230 1840 260 {lab=gn3}
C {devices/lab_pin.sym} 1840 260 1 1 {name=l1055 lab=gn3}
N 1760 200 1800 200 {lab=h0}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l57 sig_type=std_logic lab=h0}
N 1840 200 1880 200 {lab=vdc}
C {devices/lab_pin.sym} 1880 200 0 1 {name=l58 sig_type=std_logic lab=vdc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDN3_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 370 20 340 {lab=gn3}
C {devices/lab_pin.sym} 20 340 3 1 {name=l1058 lab=gn3}
N 20 430 20 460 {lab=v2}
C {devices/lab_pin.sym} 20 460 1 1 {name=l1059 lab=v2}
N -60 400 -20 400 {lab=gn3}
C {devices/lab_pin.sym} -60 400 0 0 {name=l61 sig_type=std_logic lab=gn3}
N 20 400 60 400 {lab=v2}
C {devices/lab_pin.sym} 60 400 0 1 {name=l62 sig_type=std_logic lab=v2}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MT3
l=4u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 370 280 340 {lab=vdc}
C {devices/lab_pin.sym} 280 340 3 1 {name=l1062 lab=vdc}
N 280 430 280 460 {lab=vbn3}
C {devices/lab_pin.sym} 280 460 1 1 {name=l1063 lab=vbn3}
N 200 400 240 400 {lab=gn3}
C {devices/lab_pin.sym} 200 400 0 0 {name=l65 sig_type=std_logic lab=gn3}
N 280 400 320 400 {lab=v2}
C {devices/lab_pin.sym} 320 400 0 1 {name=l66 sig_type=std_logic lab=v2}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MB3
l=55u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 370 540 340 {lab=vbn3}
C {devices/lab_pin.sym} 540 340 3 1 {name=l1066 lab=vbn3}
N 540 430 540 460 {lab=v2}
C {devices/lab_pin.sym} 540 460 1 1 {name=l1067 lab=v2}
N 460 400 500 400 {lab=vbn3}
C {devices/lab_pin.sym} 460 400 0 0 {name=l69 sig_type=std_logic lab=vbn3}
N 540 400 580 400 {lab=v2}
C {devices/lab_pin.sym} 580 400 0 1 {name=l70 sig_type=std_logic lab=v2}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=CGN3
model=cap_cmim
w=5.110e-6
l=5.110e-6
m=1
spiceprefix=X
}
N 780 370 780 340 {lab=gn3}
C {devices/lab_pin.sym} 780 340 3 1 {name=l1070 lab=gn3}
N 780 430 780 460 {lab=v2}
C {devices/lab_pin.sym} 780 460 1 1 {name=l1071 lab=v2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MPC4
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 370 1060 340 {lab=vdc}
C {devices/lab_pin.sym} 1060 340 3 1 {name=l1072 lab=vdc}
N 1060 430 1060 460 {lab=vbn4}
C {devices/lab_pin.sym} 1060 460 1 1 {name=l1073 lab=vbn4}
N 980 400 1020 400 {lab=pm}
C {devices/lab_pin.sym} 980 400 0 0 {name=l75 sig_type=std_logic lab=pm}
N 1060 400 1100 400 {lab=vdc}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l76 sig_type=std_logic lab=vdc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MB4
l=55u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 370 1320 340 {lab=vbn4}
C {devices/lab_pin.sym} 1320 340 3 1 {name=l1076 lab=vbn4}
N 1320 430 1320 460 {lab=v3}
C {devices/lab_pin.sym} 1320 460 1 1 {name=l1077 lab=v3}
N 1240 400 1280 400 {lab=vbn4}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l79 sig_type=std_logic lab=vbn4}
N 1320 400 1360 400 {lab=v3}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l80 sig_type=std_logic lab=v3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MTP4
l=1u
w=160u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 370 1580 340 {lab=vbp4}
C {devices/lab_pin.sym} 1580 340 3 1 {name=l1080 lab=vbp4}
N 1580 430 1580 460 {lab=gnd}
C {devices/lab_pin.sym} 1580 460 1 1 {name=l1081 lab=gnd}
N 1500 400 1540 400 {lab=h0}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l83 sig_type=std_logic lab=h0}
N 1580 400 1620 400 {lab=vdc}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l84 sig_type=std_logic lab=vdc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=MRP4
l=3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1840 370 1840 340 {lab=vdc}
C {devices/lab_pin.sym} 1840 340 3 1 {name=l1084 lab=vdc}
N 1840 430 1840 460 {lab=nm}
C {devices/lab_pin.sym} 1840 460 1 1 {name=l1085 lab=nm}
N 1760 400 1800 400 {lab=vbp4}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l87 sig_type=std_logic lab=vbp4}
N 1840 400 1880 400 {lab=vdc}
C {devices/lab_pin.sym} 1880 400 0 1 {name=l88 sig_type=std_logic lab=vdc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MBP4
l=3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 570 20 540 {lab=vdc}
C {devices/lab_pin.sym} 20 540 3 1 {name=l1088 lab=vdc}
N 20 630 20 660 {lab=vbp4}
C {devices/lab_pin.sym} 20 660 1 1 {name=l1089 lab=vbp4}
N -60 600 -20 600 {lab=vbp4}
C {devices/lab_pin.sym} -60 600 0 0 {name=l91 sig_type=std_logic lab=vbp4}
N 20 600 60 600 {lab=vdc}
C {devices/lab_pin.sym} 60 600 0 1 {name=l92 sig_type=std_logic lab=vdc}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MNM0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 570 280 540 {lab=nm}
C {devices/lab_pin.sym} 280 540 3 1 {name=l1092 lab=nm}
N 280 630 280 660 {lab=gnd}
C {devices/lab_pin.sym} 280 660 1 1 {name=l1093 lab=gnd}
N 200 600 240 600 {lab=nm}
C {devices/lab_pin.sym} 200 600 0 0 {name=l95 sig_type=std_logic lab=nm}
N 280 600 320 600 {lab=gnd}
C {devices/lab_pin.sym} 320 600 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNG3_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 570 540 540 {lab=gp3}
C {devices/lab_pin.sym} 540 540 3 1 {name=l1096 lab=gp3}
N 540 630 540 660 {lab=gnd}
C {devices/lab_pin.sym} 540 660 1 1 {name=l1097 lab=gnd}
N 460 600 500 600 {lab=g0}
C {devices/lab_pin.sym} 460 600 0 0 {name=l99 sig_type=std_logic lab=g0}
N 540 600 580 600 {lab=gnd}
C {devices/lab_pin.sym} 580 600 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MDQ3_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 570 800 540 {lab=v3}
C {devices/lab_pin.sym} 800 540 3 1 {name=l1100 lab=v3}
N 800 630 800 660 {lab=gp3}
C {devices/lab_pin.sym} 800 660 1 1 {name=l1101 lab=gp3}
N 720 600 760 600 {lab=gp3}
C {devices/lab_pin.sym} 720 600 0 0 {name=l103 sig_type=std_logic lab=gp3}
N 800 600 840 600 {lab=v3}
C {devices/lab_pin.sym} 840 600 0 1 {name=l104 sig_type=std_logic lab=v3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MTP3
l=1u
w=160u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 570 1060 540 {lab=vbp3}
C {devices/lab_pin.sym} 1060 540 3 1 {name=l1104 lab=vbp3}
N 1060 630 1060 660 {lab=gnd}
C {devices/lab_pin.sym} 1060 660 1 1 {name=l1105 lab=gnd}
N 980 600 1020 600 {lab=gp3}
C {devices/lab_pin.sym} 980 600 0 0 {name=l107 sig_type=std_logic lab=gp3}
N 1060 600 1100 600 {lab=v3}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l108 sig_type=std_logic lab=v3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MBP3
l=3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 570 1320 540 {lab=v3}
C {devices/lab_pin.sym} 1320 540 3 1 {name=l1108 lab=v3}
N 1320 630 1320 660 {lab=vbp3}
C {devices/lab_pin.sym} 1320 660 1 1 {name=l1109 lab=vbp3}
N 1240 600 1280 600 {lab=vbp3}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l111 sig_type=std_logic lab=vbp3}
N 1320 600 1360 600 {lab=v3}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l112 sig_type=std_logic lab=v3}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=CGP3
model=cap_cmim
w=7.250e-6
l=7.250e-6
m=1
spiceprefix=X
}
N 1560 570 1560 540 {lab=gp3}
C {devices/lab_pin.sym} 1560 540 3 1 {name=l1112 lab=gp3}
N 1560 630 1560 660 {lab=v3}
C {devices/lab_pin.sym} 1560 660 1 1 {name=l1113 lab=v3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=MNG2_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 570 1840 540 {lab=gp2}
C {devices/lab_pin.sym} 1840 540 3 1 {name=l1114 lab=gp2}
N 1840 630 1840 660 {lab=gnd}
C {devices/lab_pin.sym} 1840 660 1 1 {name=l1115 lab=gnd}
N 1760 600 1800 600 {lab=g0}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l117 sig_type=std_logic lab=g0}
N 1840 600 1880 600 {lab=gnd}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MDQ2_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 770 20 740 {lab=v2}
C {devices/lab_pin.sym} 20 740 3 1 {name=l1118 lab=v2}
N 20 830 20 860 {lab=gp2}
C {devices/lab_pin.sym} 20 860 1 1 {name=l1119 lab=gp2}
N -60 800 -20 800 {lab=gp2}
C {devices/lab_pin.sym} -60 800 0 0 {name=l121 sig_type=std_logic lab=gp2}
N 20 800 60 800 {lab=v2}
C {devices/lab_pin.sym} 60 800 0 1 {name=l122 sig_type=std_logic lab=v2}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MTP2
l=1u
w=160u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 770 280 740 {lab=vbp2}
C {devices/lab_pin.sym} 280 740 3 1 {name=l1122 lab=vbp2}
N 280 830 280 860 {lab=gnd}
C {devices/lab_pin.sym} 280 860 1 1 {name=l1123 lab=gnd}
N 200 800 240 800 {lab=gp2}
C {devices/lab_pin.sym} 200 800 0 0 {name=l125 sig_type=std_logic lab=gp2}
N 280 800 320 800 {lab=v2}
C {devices/lab_pin.sym} 320 800 0 1 {name=l126 sig_type=std_logic lab=v2}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MBP2
l=3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 770 540 740 {lab=v2}
C {devices/lab_pin.sym} 540 740 3 1 {name=l1126 lab=v2}
N 540 830 540 860 {lab=vbp2}
C {devices/lab_pin.sym} 540 860 1 1 {name=l1127 lab=vbp2}
N 460 800 500 800 {lab=vbp2}
C {devices/lab_pin.sym} 460 800 0 0 {name=l129 sig_type=std_logic lab=vbp2}
N 540 800 580 800 {lab=v2}
C {devices/lab_pin.sym} 580 800 0 1 {name=l130 sig_type=std_logic lab=v2}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CGP2
model=cap_cmim
w=7.250e-6
l=7.250e-6
m=1
spiceprefix=X
}
N 780 770 780 740 {lab=gp2}
C {devices/lab_pin.sym} 780 740 3 1 {name=l1130 lab=gp2}
N 780 830 780 860 {lab=v2}
C {devices/lab_pin.sym} 780 860 1 1 {name=l1131 lab=v2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNC1_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 770 1060 740 {lab=vbp1}
C {devices/lab_pin.sym} 1060 740 3 1 {name=l1132 lab=vbp1}
N 1060 830 1060 860 {lab=gnd}
C {devices/lab_pin.sym} 1060 860 1 1 {name=l1133 lab=gnd}
N 980 800 1020 800 {lab=nm}
C {devices/lab_pin.sym} 980 800 0 0 {name=l135 sig_type=std_logic lab=nm}
N 1060 800 1100 800 {lab=gnd}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l136 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MBP1
l=3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 770 1320 740 {lab=v1}
C {devices/lab_pin.sym} 1320 740 3 1 {name=l1136 lab=v1}
N 1320 830 1320 860 {lab=vbp1}
C {devices/lab_pin.sym} 1320 860 1 1 {name=l1137 lab=vbp1}
N 1240 800 1280 800 {lab=vbp1}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l139 sig_type=std_logic lab=vbp1}
N 1320 800 1360 800 {lab=v1}
C {devices/lab_pin.sym} 1360 800 0 1 {name=l140 sig_type=std_logic lab=v1}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=CRN1
model=cap_cmim
w=26.150e-6
l=26.150e-6
m=1
spiceprefix=X
}
N 1560 770 1560 740 {lab=vbn1}
C {devices/lab_pin.sym} 1560 740 3 1 {name=l1140 lab=vbn1}
N 1560 830 1560 860 {lab=gnd}
C {devices/lab_pin.sym} 1560 860 1 1 {name=l1141 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1820 800 0 0 {name=CFN1
model=cap_cmim
w=13.365e-6
l=13.365e-6
m=1
spiceprefix=X
}
N 1820 770 1820 740 {lab=vbn1}
C {devices/lab_pin.sym} 1820 740 3 1 {name=l1142 lab=vbn1}
N 1820 830 1820 860 {lab=vdc}
C {devices/lab_pin.sym} 1820 860 1 1 {name=l1143 lab=vdc}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CRP1
model=cap_cmim
w=20.765e-6
l=20.765e-6
m=1
spiceprefix=X
}
N 0 970 0 940 {lab=vbp1}
C {devices/lab_pin.sym} 0 940 3 1 {name=l1144 lab=vbp1}
N 0 1030 0 1060 {lab=v1}
C {devices/lab_pin.sym} 0 1060 1 1 {name=l1145 lab=v1}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=CFP1
model=cap_cmim
w=9.945e-6
l=9.945e-6
m=1
spiceprefix=X
}
N 260 970 260 940 {lab=vbp1}
C {devices/lab_pin.sym} 260 940 3 1 {name=l1146 lab=vbp1}
N 260 1030 260 1060 {lab=gnd}
C {devices/lab_pin.sym} 260 1060 1 1 {name=l1147 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=CRN2
model=cap_cmim
w=21.550e-6
l=21.550e-6
m=1
spiceprefix=X
}
N 520 970 520 940 {lab=vbn2}
C {devices/lab_pin.sym} 520 940 3 1 {name=l1148 lab=vbn2}
N 520 1030 520 1060 {lab=v1}
C {devices/lab_pin.sym} 520 1060 1 1 {name=l1149 lab=v1}
C {sg13g2_pr/cap_cmim.sym} 780 1000 0 0 {name=CFN2
model=cap_cmim
w=19.945e-6
l=19.945e-6
m=1
spiceprefix=X
}
N 780 970 780 940 {lab=vbn2}
C {devices/lab_pin.sym} 780 940 3 1 {name=l1150 lab=vbn2}
N 780 1030 780 1060 {lab=vdc}
C {devices/lab_pin.sym} 780 1060 1 1 {name=l1151 lab=vdc}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CRP2
model=cap_cmim
w=16.275e-6
l=16.275e-6
m=1
spiceprefix=X
}
N 1040 970 1040 940 {lab=vbp2}
C {devices/lab_pin.sym} 1040 940 3 1 {name=l1152 lab=vbp2}
N 1040 1030 1040 1060 {lab=v2}
C {devices/lab_pin.sym} 1040 1060 1 1 {name=l1153 lab=v2}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=CFP2
model=cap_cmim
w=18.205e-6
l=18.205e-6
m=1
spiceprefix=X
}
N 1300 970 1300 940 {lab=vbp2}
C {devices/lab_pin.sym} 1300 940 3 1 {name=l1154 lab=vbp2}
N 1300 1030 1300 1060 {lab=gnd}
C {devices/lab_pin.sym} 1300 1060 1 1 {name=l1155 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1560 1000 0 0 {name=CRN3
model=cap_cmim
w=16.275e-6
l=16.275e-6
m=1
spiceprefix=X
}
N 1560 970 1560 940 {lab=vbn3}
C {devices/lab_pin.sym} 1560 940 3 1 {name=l1156 lab=vbn3}
N 1560 1030 1560 1060 {lab=v2}
C {devices/lab_pin.sym} 1560 1060 1 1 {name=l1157 lab=v2}
C {sg13g2_pr/cap_cmim.sym} 1820 1000 0 0 {name=CFN3
model=cap_cmim
w=24.440e-6
l=24.440e-6
m=1
spiceprefix=X
}
N 1820 970 1820 940 {lab=vbn3}
C {devices/lab_pin.sym} 1820 940 3 1 {name=l1158 lab=vbn3}
N 1820 1030 1820 1060 {lab=vdc}
C {devices/lab_pin.sym} 1820 1060 1 1 {name=l1159 lab=vdc}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CRP3
model=cap_cmim
w=19.355e-6
l=19.355e-6
m=1
spiceprefix=X
}
N 0 1170 0 1140 {lab=vbp3}
C {devices/lab_pin.sym} 0 1140 3 1 {name=l1160 lab=vbp3}
N 0 1230 0 1260 {lab=v3}
C {devices/lab_pin.sym} 0 1260 1 1 {name=l1161 lab=v3}
C {sg13g2_pr/cap_cmim.sym} 260 1200 0 0 {name=CFP3
model=cap_cmim
w=14.890e-6
l=14.890e-6
m=1
spiceprefix=X
}
N 260 1170 260 1140 {lab=vbp3}
C {devices/lab_pin.sym} 260 1140 3 1 {name=l1162 lab=vbp3}
N 260 1230 260 1260 {lab=gnd}
C {devices/lab_pin.sym} 260 1260 1 1 {name=l1163 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 1200 0 0 {name=CRN4
model=cap_cmim
w=8.110e-6
l=8.110e-6
m=1
spiceprefix=X
}
N 520 1170 520 1140 {lab=vbn4}
C {devices/lab_pin.sym} 520 1140 3 1 {name=l1164 lab=vbn4}
N 520 1230 520 1260 {lab=v3}
C {devices/lab_pin.sym} 520 1260 1 1 {name=l1165 lab=v3}
C {sg13g2_pr/cap_cmim.sym} 780 1200 0 0 {name=CFN4
model=cap_cmim
w=29.385e-6
l=29.385e-6
m=1
spiceprefix=X
}
N 780 1170 780 1140 {lab=vbn4}
C {devices/lab_pin.sym} 780 1140 3 1 {name=l1166 lab=vbn4}
N 780 1230 780 1260 {lab=vdc}
C {devices/lab_pin.sym} 780 1260 1 1 {name=l1167 lab=vdc}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CRP4
model=cap_cmim
w=20.765e-6
l=20.765e-6
m=1
spiceprefix=X
}
N 1040 1170 1040 1140 {lab=vbp4}
C {devices/lab_pin.sym} 1040 1140 3 1 {name=l1168 lab=vbp4}
N 1040 1230 1040 1260 {lab=vdc}
C {devices/lab_pin.sym} 1040 1260 1 1 {name=l1169 lab=vdc}
C {sg13g2_pr/cap_cmim.sym} 1300 1200 0 0 {name=CFP4
model=cap_cmim
w=12.855e-6
l=12.855e-6
m=1
spiceprefix=X
}
N 1300 1170 1300 1140 {lab=vbp4}
C {devices/lab_pin.sym} 1300 1140 3 1 {name=l1170 lab=vbp4}
N 1300 1230 1300 1260 {lab=gnd}
C {devices/lab_pin.sym} 1300 1260 1 1 {name=l1171 lab=gnd}
