* bridge stage against the differential-bridge model
* written by minrect.post.bridge (python3 -m minrect.post.bridge --write-deck); do not edit

* PMOS threshold: source and body at vht, drain and the NMOS sources just below,
* so that of the four devices only the PMOS from vht to xt conducts into xt
Xthr xt yt vlt vht bridge_stage
Vht vht 0 dc 1
Vxt xt 0 dc 0.95
Vlt vlt 0 dc 0.95
Vyt yt 0 dc 1

* One stage for each load, each fed by a floating sine of 0.7 V at 915 MHz
* and loaded by R in parallel with a capacitor of 50 ns / R
X1 x1 y1 0 vh1 bridge_stage
V1 x1 y1 dc 0 sin(0 0.7 9.15e+08)
Rref1 y1 0 1g
Rload1 vh1 0 1000
Cload1 vh1 0 5e-11
X2 x2 y2 0 vh2 bridge_stage
V2 x2 y2 dc 0 sin(0 0.7 9.15e+08)
Rref2 y2 0 1g
Rload2 vh2 0 1072
Cload2 vh2 0 4.664e-11
X3 x3 y3 0 vh3 bridge_stage
V3 x3 y3 dc 0 sin(0 0.7 9.15e+08)
Rref3 y3 0 1g
Rload3 vh3 0 1150
Cload3 vh3 0 4.348e-11
X4 x4 y4 0 vh4 bridge_stage
V4 x4 y4 dc 0 sin(0 0.7 9.15e+08)
Rref4 y4 0 1g
Rload4 vh4 0 1233
Cload4 vh4 0 4.055e-11
X5 x5 y5 0 vh5 bridge_stage
V5 x5 y5 dc 0 sin(0 0.7 9.15e+08)
Rref5 y5 0 1g
Rload5 vh5 0 1323
Cload5 vh5 0 3.779e-11
X6 x6 y6 0 vh6 bridge_stage
V6 x6 y6 dc 0 sin(0 0.7 9.15e+08)
Rref6 y6 0 1g
Rload6 vh6 0 1418
Cload6 vh6 0 3.526e-11
X7 x7 y7 0 vh7 bridge_stage
V7 x7 y7 dc 0 sin(0 0.7 9.15e+08)
Rref7 y7 0 1g
Rload7 vh7 0 1521
Cload7 vh7 0 3.287e-11
X8 x8 y8 0 vh8 bridge_stage
V8 x8 y8 dc 0 sin(0 0.7 9.15e+08)
Rref8 y8 0 1g
Rload8 vh8 0 1631
Cload8 vh8 0 3.066e-11
X9 x9 y9 0 vh9 bridge_stage
V9 x9 y9 dc 0 sin(0 0.7 9.15e+08)
Rref9 y9 0 1g
Rload9 vh9 0 1749
Cload9 vh9 0 2.859e-11
X10 x10 y10 0 vh10 bridge_stage
V10 x10 y10 dc 0 sin(0 0.7 9.15e+08)
Rref10 y10 0 1g
Rload10 vh10 0 1876
Cload10 vh10 0 2.665e-11
X11 x11 y11 0 vh11 bridge_stage
V11 x11 y11 dc 0 sin(0 0.7 9.15e+08)
Rref11 y11 0 1g
Rload11 vh11 0 2012
Cload11 vh11 0 2.485e-11
X12 x12 y12 0 vh12 bridge_stage
V12 x12 y12 dc 0 sin(0 0.7 9.15e+08)
Rref12 y12 0 1g
Rload12 vh12 0 2157
Cload12 vh12 0 2.318e-11
X13 x13 y13 0 vh13 bridge_stage
V13 x13 y13 dc 0 sin(0 0.7 9.15e+08)
Rref13 y13 0 1g
Rload13 vh13 0 2313
Cload13 vh13 0 2.162e-11
X14 x14 y14 0 vh14 bridge_stage
V14 x14 y14 dc 0 sin(0 0.7 9.15e+08)
Rref14 y14 0 1g
Rload14 vh14 0 2481
Cload14 vh14 0 2.015e-11
X15 x15 y15 0 vh15 bridge_stage
V15 x15 y15 dc 0 sin(0 0.7 9.15e+08)
Rref15 y15 0 1g
Rload15 vh15 0 2660
Cload15 vh15 0 1.88e-11
X16 x16 y16 0 vh16 bridge_stage
V16 x16 y16 dc 0 sin(0 0.7 9.15e+08)
Rref16 y16 0 1g
Rload16 vh16 0 2853
Cload16 vh16 0 1.753e-11
X17 x17 y17 0 vh17 bridge_stage
V17 x17 y17 dc 0 sin(0 0.7 9.15e+08)
Rref17 y17 0 1g
Rload17 vh17 0 3060
Cload17 vh17 0 1.634e-11
X18 x18 y18 0 vh18 bridge_stage
V18 x18 y18 dc 0 sin(0 0.7 9.15e+08)
Rref18 y18 0 1g
Rload18 vh18 0 3281
Cload18 vh18 0 1.524e-11
X19 x19 y19 0 vh19 bridge_stage
V19 x19 y19 dc 0 sin(0 0.7 9.15e+08)
Rref19 y19 0 1g
Rload19 vh19 0 3519
Cload19 vh19 0 1.421e-11
X20 x20 y20 0 vh20 bridge_stage
V20 x20 y20 dc 0 sin(0 0.7 9.15e+08)
Rref20 y20 0 1g
Rload20 vh20 0 3773
Cload20 vh20 0 1.325e-11
X21 x21 y21 0 vh21 bridge_stage
V21 x21 y21 dc 0 sin(0 0.7 9.15e+08)
Rref21 y21 0 1g
Rload21 vh21 0 4046
Cload21 vh21 0 1.236e-11
X22 x22 y22 0 vh22 bridge_stage
V22 x22 y22 dc 0 sin(0 0.7 9.15e+08)
Rref22 y22 0 1g
Rload22 vh22 0 4339
Cload22 vh22 0 1.152e-11
X23 x23 y23 0 vh23 bridge_stage
V23 x23 y23 dc 0 sin(0 0.7 9.15e+08)
Rref23 y23 0 1g
Rload23 vh23 0 4654
Cload23 vh23 0 1.074e-11
X24 x24 y24 0 vh24 bridge_stage
V24 x24 y24 dc 0 sin(0 0.7 9.15e+08)
Rref24 y24 0 1g
Rload24 vh24 0 4990
Cload24 vh24 0 1.002e-11
X25 x25 y25 0 vh25 bridge_stage
V25 x25 y25 dc 0 sin(0 0.7 9.15e+08)
Rref25 y25 0 1g
Rload25 vh25 0 5352
Cload25 vh25 0 9.342e-12
X26 x26 y26 0 vh26 bridge_stage
V26 x26 y26 dc 0 sin(0 0.7 9.15e+08)
Rref26 y26 0 1g
Rload26 vh26 0 5739
Cload26 vh26 0 8.712e-12
X27 x27 y27 0 vh27 bridge_stage
V27 x27 y27 dc 0 sin(0 0.7 9.15e+08)
Rref27 y27 0 1g
Rload27 vh27 0 6155
Cload27 vh27 0 8.123e-12
X28 x28 y28 0 vh28 bridge_stage
V28 x28 y28 dc 0 sin(0 0.7 9.15e+08)
Rref28 y28 0 1g
Rload28 vh28 0 6600
Cload28 vh28 0 7.576e-12
X29 x29 y29 0 vh29 bridge_stage
V29 x29 y29 dc 0 sin(0 0.7 9.15e+08)
Rref29 y29 0 1g
Rload29 vh29 0 7078
Cload29 vh29 0 7.064e-12
X30 x30 y30 0 vh30 bridge_stage
V30 x30 y30 dc 0 sin(0 0.7 9.15e+08)
Rref30 y30 0 1g
Rload30 vh30 0 7590
Cload30 vh30 0 6.588e-12
X31 x31 y31 0 vh31 bridge_stage
V31 x31 y31 dc 0 sin(0 0.7 9.15e+08)
Rref31 y31 0 1g
Rload31 vh31 0 8140
Cload31 vh31 0 6.143e-12
X32 x32 y32 0 vh32 bridge_stage
V32 x32 y32 dc 0 sin(0 0.7 9.15e+08)
Rref32 y32 0 1g
Rload32 vh32 0 8729
Cload32 vh32 0 5.728e-12
X33 x33 y33 0 vh33 bridge_stage
V33 x33 y33 dc 0 sin(0 0.7 9.15e+08)
Rref33 y33 0 1g
Rload33 vh33 0 9361
Cload33 vh33 0 5.341e-12
X34 x34 y34 0 vh34 bridge_stage
V34 x34 y34 dc 0 sin(0 0.7 9.15e+08)
Rref34 y34 0 1g
Rload34 vh34 0 10040
Cload34 vh34 0 4.98e-12
X35 x35 y35 0 vh35 bridge_stage
V35 x35 y35 dc 0 sin(0 0.7 9.15e+08)
Rref35 y35 0 1g
Rload35 vh35 0 10770
Cload35 vh35 0 4.643e-12
X36 x36 y36 0 vh36 bridge_stage
V36 x36 y36 dc 0 sin(0 0.7 9.15e+08)
Rref36 y36 0 1g
Rload36 vh36 0 11540
Cload36 vh36 0 4.333e-12
X37 x37 y37 0 vh37 bridge_stage
V37 x37 y37 dc 0 sin(0 0.7 9.15e+08)
Rref37 y37 0 1g
Rload37 vh37 0 12380
Cload37 vh37 0 4.039e-12
X38 x38 y38 0 vh38 bridge_stage
V38 x38 y38 dc 0 sin(0 0.7 9.15e+08)
Rref38 y38 0 1g
Rload38 vh38 0 13280
Cload38 vh38 0 3.765e-12
X39 x39 y39 0 vh39 bridge_stage
V39 x39 y39 dc 0 sin(0 0.7 9.15e+08)
Rref39 y39 0 1g
Rload39 vh39 0 14240
Cload39 vh39 0 3.511e-12
X40 x40 y40 0 vh40 bridge_stage
V40 x40 y40 dc 0 sin(0 0.7 9.15e+08)
Rref40 y40 0 1g
Rload40 vh40 0 15270
Cload40 vh40 0 3.274e-12
X41 x41 y41 0 vh41 bridge_stage
V41 x41 y41 dc 0 sin(0 0.7 9.15e+08)
Rref41 y41 0 1g
Rload41 vh41 0 16370
Cload41 vh41 0 3.054e-12
X42 x42 y42 0 vh42 bridge_stage
V42 x42 y42 dc 0 sin(0 0.7 9.15e+08)
Rref42 y42 0 1g
Rload42 vh42 0 17560
Cload42 vh42 0 2.847e-12
X43 x43 y43 0 vh43 bridge_stage
V43 x43 y43 dc 0 sin(0 0.7 9.15e+08)
Rref43 y43 0 1g
Rload43 vh43 0 18830
Cload43 vh43 0 2.655e-12
X44 x44 y44 0 vh44 bridge_stage
V44 x44 y44 dc 0 sin(0 0.7 9.15e+08)
Rref44 y44 0 1g
Rload44 vh44 0 20190
Cload44 vh44 0 2.476e-12
X45 x45 y45 0 vh45 bridge_stage
V45 x45 y45 dc 0 sin(0 0.7 9.15e+08)
Rref45 y45 0 1g
Rload45 vh45 0 21660
Cload45 vh45 0 2.308e-12
X46 x46 y46 0 vh46 bridge_stage
V46 x46 y46 dc 0 sin(0 0.7 9.15e+08)
Rref46 y46 0 1g
Rload46 vh46 0 23220
Cload46 vh46 0 2.153e-12
X47 x47 y47 0 vh47 bridge_stage
V47 x47 y47 dc 0 sin(0 0.7 9.15e+08)
Rref47 y47 0 1g
Rload47 vh47 0 24900
Cload47 vh47 0 2.008e-12
X48 x48 y48 0 vh48 bridge_stage
V48 x48 y48 dc 0 sin(0 0.7 9.15e+08)
Rref48 y48 0 1g
Rload48 vh48 0 26710
Cload48 vh48 0 1.872e-12
X49 x49 y49 0 vh49 bridge_stage
V49 x49 y49 dc 0 sin(0 0.7 9.15e+08)
Rref49 y49 0 1g
Rload49 vh49 0 28640
Cload49 vh49 0 1.746e-12
X50 x50 y50 0 vh50 bridge_stage
V50 x50 y50 dc 0 sin(0 0.7 9.15e+08)
Rref50 y50 0 1g
Rload50 vh50 0 30710
Cload50 vh50 0 1.628e-12
X51 x51 y51 0 vh51 bridge_stage
V51 x51 y51 dc 0 sin(0 0.7 9.15e+08)
Rref51 y51 0 1g
Rload51 vh51 0 32940
Cload51 vh51 0 1.518e-12
X52 x52 y52 0 vh52 bridge_stage
V52 x52 y52 dc 0 sin(0 0.7 9.15e+08)
Rref52 y52 0 1g
Rload52 vh52 0 35320
Cload52 vh52 0 1.416e-12
X53 x53 y53 0 vh53 bridge_stage
V53 x53 y53 dc 0 sin(0 0.7 9.15e+08)
Rref53 y53 0 1g
Rload53 vh53 0 37880
Cload53 vh53 0 1.32e-12
X54 x54 y54 0 vh54 bridge_stage
V54 x54 y54 dc 0 sin(0 0.7 9.15e+08)
Rref54 y54 0 1g
Rload54 vh54 0 40620
Cload54 vh54 0 1.231e-12
X55 x55 y55 0 vh55 bridge_stage
V55 x55 y55 dc 0 sin(0 0.7 9.15e+08)
Rref55 y55 0 1g
Rload55 vh55 0 43560
Cload55 vh55 0 1.148e-12
X56 x56 y56 0 vh56 bridge_stage
V56 x56 y56 dc 0 sin(0 0.7 9.15e+08)
Rref56 y56 0 1g
Rload56 vh56 0 46710
Cload56 vh56 0 1.07e-12
X57 x57 y57 0 vh57 bridge_stage
V57 x57 y57 dc 0 sin(0 0.7 9.15e+08)
Rref57 y57 0 1g
Rload57 vh57 0 50100
Cload57 vh57 0 9.98e-13
X58 x58 y58 0 vh58 bridge_stage
V58 x58 y58 dc 0 sin(0 0.7 9.15e+08)
Rref58 y58 0 1g
Rload58 vh58 0 53720
Cload58 vh58 0 9.308e-13
X59 x59 y59 0 vh59 bridge_stage
V59 x59 y59 dc 0 sin(0 0.7 9.15e+08)
Rref59 y59 0 1g
Rload59 vh59 0 57610
Cload59 vh59 0 8.679e-13
X60 x60 y60 0 vh60 bridge_stage
V60 x60 y60 dc 0 sin(0 0.7 9.15e+08)
Rref60 y60 0 1g
Rload60 vh60 0 61780
Cload60 vh60 0 8.093e-13
X61 x61 y61 0 vh61 bridge_stage
V61 x61 y61 dc 0 sin(0 0.7 9.15e+08)
Rref61 y61 0 1g
Rload61 vh61 0 66260
Cload61 vh61 0 7.546e-13
X62 x62 y62 0 vh62 bridge_stage
V62 x62 y62 dc 0 sin(0 0.7 9.15e+08)
Rref62 y62 0 1g
Rload62 vh62 0 71050
Cload62 vh62 0 7.037e-13
X63 x63 y63 0 vh63 bridge_stage
V63 x63 y63 dc 0 sin(0 0.7 9.15e+08)
Rref63 y63 0 1g
Rload63 vh63 0 76200
Cload63 vh63 0 6.562e-13
X64 x64 y64 0 vh64 bridge_stage
V64 x64 y64 dc 0 sin(0 0.7 9.15e+08)
Rref64 y64 0 1g
Rload64 vh64 0 81710
Cload64 vh64 0 6.119e-13
X65 x65 y65 0 vh65 bridge_stage
V65 x65 y65 dc 0 sin(0 0.7 9.15e+08)
Rref65 y65 0 1g
Rload65 vh65 0 87630
Cload65 vh65 0 5.706e-13
X66 x66 y66 0 vh66 bridge_stage
V66 x66 y66 dc 0 sin(0 0.7 9.15e+08)
Rref66 y66 0 1g
Rload66 vh66 0 93970
Cload66 vh66 0 5.321e-13
X67 x67 y67 0 vh67 bridge_stage
V67 x67 y67 dc 0 sin(0 0.7 9.15e+08)
Rref67 y67 0 1g
Rload67 vh67 0 100800
Cload67 vh67 0 4.96e-13
X68 x68 y68 0 vh68 bridge_stage
V68 x68 y68 dc 0 sin(0 0.7 9.15e+08)
Rref68 y68 0 1g
Rload68 vh68 0 108100
Cload68 vh68 0 4.625e-13
X69 x69 y69 0 vh69 bridge_stage
V69 x69 y69 dc 0 sin(0 0.7 9.15e+08)
Rref69 y69 0 1g
Rload69 vh69 0 115900
Cload69 vh69 0 4.314e-13
X70 x70 y70 0 vh70 bridge_stage
V70 x70 y70 dc 0 sin(0 0.7 9.15e+08)
Rref70 y70 0 1g
Rload70 vh70 0 124300
Cload70 vh70 0 4.023e-13
X71 x71 y71 0 vh71 bridge_stage
V71 x71 y71 dc 0 sin(0 0.7 9.15e+08)
Rref71 y71 0 1g
Rload71 vh71 0 133300
Cload71 vh71 0 3.751e-13
X72 x72 y72 0 vh72 bridge_stage
V72 x72 y72 dc 0 sin(0 0.7 9.15e+08)
Rref72 y72 0 1g
Rload72 vh72 0 142900
Cload72 vh72 0 3.499e-13
X73 x73 y73 0 vh73 bridge_stage
V73 x73 y73 dc 0 sin(0 0.7 9.15e+08)
Rref73 y73 0 1g
Rload73 vh73 0 153300
Cload73 vh73 0 3.262e-13
X74 x74 y74 0 vh74 bridge_stage
V74 x74 y74 dc 0 sin(0 0.7 9.15e+08)
Rref74 y74 0 1g
Rload74 vh74 0 164400
Cload74 vh74 0 3.041e-13
X75 x75 y75 0 vh75 bridge_stage
V75 x75 y75 dc 0 sin(0 0.7 9.15e+08)
Rref75 y75 0 1g
Rload75 vh75 0 176300
Cload75 vh75 0 2.836e-13
X76 x76 y76 0 vh76 bridge_stage
V76 x76 y76 dc 0 sin(0 0.7 9.15e+08)
Rref76 y76 0 1g
Rload76 vh76 0 189000
Cload76 vh76 0 2.646e-13
X77 x77 y77 0 vh77 bridge_stage
V77 x77 y77 dc 0 sin(0 0.7 9.15e+08)
Rref77 y77 0 1g
Rload77 vh77 0 202700
Cload77 vh77 0 2.467e-13
X78 x78 y78 0 vh78 bridge_stage
V78 x78 y78 dc 0 sin(0 0.7 9.15e+08)
Rref78 y78 0 1g
Rload78 vh78 0 217400
Cload78 vh78 0 2.3e-13
X79 x79 y79 0 vh79 bridge_stage
V79 x79 y79 dc 0 sin(0 0.7 9.15e+08)
Rref79 y79 0 1g
Rload79 vh79 0 233100
Cload79 vh79 0 2.145e-13
X80 x80 y80 0 vh80 bridge_stage
V80 x80 y80 dc 0 sin(0 0.7 9.15e+08)
Rref80 y80 0 1g
Rload80 vh80 0 250000
Cload80 vh80 0 2e-13

* Start every output near its settled value
.ic v(vh1)=0.42 v(vh2)=0.42 v(vh3)=0.42 v(vh4)=0.42 v(vh5)=0.42 v(vh6)=0.42 v(vh7)=0.42 v(vh8)=0.42 v(vh9)=0.42 v(vh10)=0.42 v(vh11)=0.42 v(vh12)=0.42 v(vh13)=0.42 v(vh14)=0.42 v(vh15)=0.42 v(vh16)=0.42 v(vh17)=0.42 v(vh18)=0.42 v(vh19)=0.42 v(vh20)=0.42 v(vh21)=0.42 v(vh22)=0.42 v(vh23)=0.42 v(vh24)=0.42 v(vh25)=0.42 v(vh26)=0.42 v(vh27)=0.42 v(vh28)=0.42 v(vh29)=0.42 v(vh30)=0.42 v(vh31)=0.42 v(vh32)=0.42 v(vh33)=0.42 v(vh34)=0.42 v(vh35)=0.42 v(vh36)=0.42 v(vh37)=0.42 v(vh38)=0.42 v(vh39)=0.42 v(vh40)=0.42 v(vh41)=0.42 v(vh42)=0.42 v(vh43)=0.42 v(vh44)=0.42 v(vh45)=0.42 v(vh46)=0.42 v(vh47)=0.42 v(vh48)=0.42 v(vh49)=0.42 v(vh50)=0.42 v(vh51)=0.42 v(vh52)=0.42 v(vh53)=0.42 v(vh54)=0.42 v(vh55)=0.42 v(vh56)=0.42 v(vh57)=0.42 v(vh58)=0.42 v(vh59)=0.42 v(vh60)=0.42 v(vh61)=0.42 v(vh62)=0.42 v(vh63)=0.42 v(vh64)=0.42 v(vh65)=0.42 v(vh66)=0.42 v(vh67)=0.42 v(vh68)=0.42 v(vh69)=0.42 v(vh70)=0.42 v(vh71)=0.42 v(vh72)=0.42 v(vh73)=0.42 v(vh74)=0.42 v(vh75)=0.42 v(vh76)=0.42 v(vh77)=0.42 v(vh78)=0.42 v(vh79)=0.42 v(vh80)=0.42

.control
set wr_singlescale
set wr_vecnames
dc Vyt 1 0 -0.005
wrdata bridge_threshold.txt i(vxt)
tran 2.7e-11 6e-07 1e-07
wrdata bridge_ladder.txt v(vh1) v(vh2) v(vh3) v(vh4) v(vh5) v(vh6) v(vh7) v(vh8) v(vh9) v(vh10) v(vh11) v(vh12) v(vh13) v(vh14) v(vh15) v(vh16) v(vh17) v(vh18) v(vh19) v(vh20) v(vh21) v(vh22) v(vh23) v(vh24) v(vh25) v(vh26) v(vh27) v(vh28) v(vh29) v(vh30) v(vh31) v(vh32) v(vh33) v(vh34) v(vh35) v(vh36) v(vh37) v(vh38) v(vh39) v(vh40) v(vh41) v(vh42) v(vh43) v(vh44) v(vh45) v(vh46) v(vh47) v(vh48) v(vh49) v(vh50) v(vh51) v(vh52) v(vh53) v(vh54) v(vh55) v(vh56) v(vh57) v(vh58) v(vh59) v(vh60) v(vh61) v(vh62) v(vh63) v(vh64) v(vh65) v(vh66) v(vh67) v(vh68) v(vh69) v(vh70) v(vh71) v(vh72) v(vh73) v(vh74) v(vh75) v(vh76) v(vh77) v(vh78) v(vh79) v(vh80)
.endc
.end
