v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=X1P}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=X1N}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=VCM}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VGP}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=VGN}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=OUTN}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=P1}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=P1D}
C {ipin.sym} -600 20 0 0 {name=p15 lab=P1DB}
C {ipin.sym} -600 50 0 0 {name=p16 lab=P2}
C {ipin.sym} -600 80 0 0 {name=p17 lab=P2DP}
C {ipin.sym} -600 110 0 0 {name=p18 lab=P2DPB}
C {ipin.sym} -600 140 0 0 {name=p19 lab=P2DN}
C {ipin.sym} -600 170 0 0 {name=p20 lab=P2DNB}
C {ipin.sym} -600 200 0 0 {name=p21 lab=R}
C {ipin.sym} -600 230 0 0 {name=p22 lab=RB}
C {ipin.sym} -600 260 0 0 {name=p23 lab=PK}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=AP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BP}
T {Cs2 0.125 pF} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CI1P model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VGN}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=OUTP}
T {Ci2 unit, four make 0.5 pF} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CI2P model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=VGN}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CI3P model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l7 lab=VGN}
C {lab_pin.sym} 960 30 0 1 {name=l8 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CI4P model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 lab=VGN}
C {lab_pin.sym} 1280 30 0 1 {name=l10 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MIPN l=0.5u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 lab=AP}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=P1D}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=X1P}
C {lab_pin.sym} 1620 0 0 1 {name=l14 lab=VSS}
T {carries x1, 3 kohm over VCM +- 0.35 V} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MIPP l=0.5u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l15 lab=AP}
C {lab_pin.sym} 1900 0 0 0 {name=l16 lab=P1DB}
C {lab_pin.sym} 1940 -30 0 1 {name=l17 lab=X1P}
C {lab_pin.sym} 1940 0 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MRPP l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l19 lab=AP}
C {lab_pin.sym} 2220 0 0 0 {name=l20 lab=P2DPB}
C {lab_pin.sym} 2260 -30 0 1 {name=l21 lab=VREFP}
C {lab_pin.sym} 2260 0 0 1 {name=l22 lab=VDD}
T {pmos only, quarter load of sc1} 2300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRNP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=AP}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=P2DN}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VREFN}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=VSS}
T {nmos only, VREFN is low} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MKAP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l27 lab=AP}
C {lab_pin.sym} 300 200 0 0 {name=l28 lab=PK}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 340 200 0 1 {name=l30 lab=VSS}
T {parks at VCM in power-down} 380 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l31 lab=BP}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=P1}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=VCMI}
C {lab_pin.sym} 660 200 0 1 {name=l34 lab=VSS}
T {min length works at VCMI} 700 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l35 lab=BP}
C {lab_pin.sym} 940 200 0 0 {name=l36 lab=P2}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=VGN}
C {lab_pin.sym} 980 200 0 1 {name=l38 lab=VSS}
T {virtual-ground switch} 1020 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MKBP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l39 lab=BP}
C {lab_pin.sym} 1260 200 0 0 {name=l40 lab=PK}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=VCM}
C {lab_pin.sym} 1300 200 0 1 {name=l42 lab=VSS}
T {parks at VCM in power-down} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l43 lab=VGN}
C {lab_pin.sym} 1580 200 0 0 {name=l44 lab=R}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=VCMI}
C {lab_pin.sym} 1620 200 0 1 {name=l46 lab=VSS}
T {reset ties the OTA input to VCMI} 1660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MKVP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l47 lab=VGN}
C {lab_pin.sym} 1900 200 0 0 {name=l48 lab=PK}
C {lab_pin.sym} 1940 230 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} 1940 200 0 1 {name=l50 lab=VSS}
T {parks at VCM in power-down} 1980 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2240 200 0 0 {name=CSN model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 170 0 1 {name=l51 lab=AN}
C {lab_pin.sym} 2240 230 0 1 {name=l52 lab=BN}
T {Cs2 0.125 pF} 2300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CI1N model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l53 lab=VGP}
C {lab_pin.sym} 0 430 0 1 {name=l54 lab=OUTN}
T {Ci2 unit, four make 0.5 pF} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CI2N model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l55 lab=VGP}
C {lab_pin.sym} 320 430 0 1 {name=l56 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=CI3N model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l57 lab=VGP}
C {lab_pin.sym} 640 430 0 1 {name=l58 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=CI4N model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 1 {name=l59 lab=VGP}
C {lab_pin.sym} 960 430 0 1 {name=l60 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MINN l=0.5u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l61 lab=AN}
C {lab_pin.sym} 1260 400 0 0 {name=l62 lab=P1D}
C {lab_pin.sym} 1300 430 0 1 {name=l63 lab=X1N}
C {lab_pin.sym} 1300 400 0 1 {name=l64 lab=VSS}
T {carries x1, 3 kohm over VCM +- 0.35 V} 1340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MINP l=0.5u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l65 lab=AN}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=P1DB}
C {lab_pin.sym} 1620 370 0 1 {name=l67 lab=X1N}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=MRPN l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 430 0 1 {name=l69 lab=AN}
C {lab_pin.sym} 1900 400 0 0 {name=l70 lab=P2DNB}
C {lab_pin.sym} 1940 370 0 1 {name=l71 lab=VREFP}
C {lab_pin.sym} 1940 400 0 1 {name=l72 lab=VDD}
T {pmos only, quarter load of sc1} 1980 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 400 0 0 {name=MRNN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 370 0 1 {name=l73 lab=AN}
C {lab_pin.sym} 2220 400 0 0 {name=l74 lab=P2DP}
C {lab_pin.sym} 2260 430 0 1 {name=l75 lab=VREFN}
C {lab_pin.sym} 2260 400 0 1 {name=l76 lab=VSS}
T {nmos only, VREFN is low} 2300 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MKAN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l77 lab=AN}
C {lab_pin.sym} -20 600 0 0 {name=l78 lab=PK}
C {lab_pin.sym} 20 630 0 1 {name=l79 lab=VCM}
C {lab_pin.sym} 20 600 0 1 {name=l80 lab=VSS}
T {parks at VCM in power-down} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MB1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l81 lab=BN}
C {lab_pin.sym} 300 600 0 0 {name=l82 lab=P1}
C {lab_pin.sym} 340 630 0 1 {name=l83 lab=VCMI}
C {lab_pin.sym} 340 600 0 1 {name=l84 lab=VSS}
T {min length works at VCMI} 380 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l85 lab=BN}
C {lab_pin.sym} 620 600 0 0 {name=l86 lab=P2}
C {lab_pin.sym} 660 630 0 1 {name=l87 lab=VGP}
C {lab_pin.sym} 660 600 0 1 {name=l88 lab=VSS}
T {virtual-ground switch} 700 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MKBN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l89 lab=BN}
C {lab_pin.sym} 940 600 0 0 {name=l90 lab=PK}
C {lab_pin.sym} 980 630 0 1 {name=l91 lab=VCM}
C {lab_pin.sym} 980 600 0 1 {name=l92 lab=VSS}
T {parks at VCM in power-down} 1020 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l93 lab=VGP}
C {lab_pin.sym} 1260 600 0 0 {name=l94 lab=R}
C {lab_pin.sym} 1300 630 0 1 {name=l95 lab=VCMI}
C {lab_pin.sym} 1300 600 0 1 {name=l96 lab=VSS}
T {reset ties the OTA input to VCMI} 1340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MKVN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l97 lab=VGP}
C {lab_pin.sym} 1580 600 0 0 {name=l98 lab=PK}
C {lab_pin.sym} 1620 630 0 1 {name=l99 lab=VCM}
C {lab_pin.sym} 1620 600 0 1 {name=l100 lab=VSS}
T {parks at VCM in power-down} 1660 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=MRON l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l101 lab=OUTP}
C {lab_pin.sym} 1900 600 0 0 {name=l102 lab=R}
C {lab_pin.sym} 1940 630 0 1 {name=l103 lab=OUTN}
C {lab_pin.sym} 1940 600 0 1 {name=l104 lab=VSS}
T {reset shorts the outputs} 1980 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 600 0 0 {name=MROP l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 630 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 2220 600 0 0 {name=l106 lab=RB}
C {lab_pin.sym} 2260 570 0 1 {name=l107 lab=OUTN}
C {lab_pin.sym} 2260 600 0 1 {name=l108 lab=VDD}
