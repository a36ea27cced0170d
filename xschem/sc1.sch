v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=VCM}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VGP}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=VGN}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=OUTN}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=X2P}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=X2N}
C {ipin.sym} -600 20 0 0 {name=p15 lab=P1}
C {ipin.sym} -600 50 0 0 {name=p16 lab=P1D}
C {ipin.sym} -600 80 0 0 {name=p17 lab=P1DB}
C {ipin.sym} -600 110 0 0 {name=p18 lab=P1DI}
C {ipin.sym} -600 140 0 0 {name=p19 lab=P1DIB}
C {ipin.sym} -600 170 0 0 {name=p20 lab=P1DM}
C {ipin.sym} -600 200 0 0 {name=p21 lab=P1DMB}
C {ipin.sym} -600 230 0 0 {name=p22 lab=P1DZ}
C {ipin.sym} -600 260 0 0 {name=p23 lab=P1DZB}
C {ipin.sym} -600 290 0 0 {name=p24 lab=P1DH}
C {ipin.sym} -600 320 0 0 {name=p25 lab=P1DHB}
C {ipin.sym} -600 350 0 0 {name=p26 lab=P2}
C {ipin.sym} -600 380 0 0 {name=p27 lab=P2D}
C {ipin.sym} -600 410 0 0 {name=p28 lab=P2DB}
C {ipin.sym} -600 440 0 0 {name=p29 lab=P2DP}
C {ipin.sym} -600 470 0 0 {name=p30 lab=P2DPB}
C {ipin.sym} -600 500 0 0 {name=p31 lab=P2DN}
C {ipin.sym} -600 530 0 0 {name=p32 lab=P2DNB}
C {ipin.sym} -600 560 0 0 {name=p33 lab=R}
C {ipin.sym} -600 590 0 0 {name=p34 lab=RB}
C {ipin.sym} -600 620 0 0 {name=p35 lab=PK}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CU1P model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A1P}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BP}
T {Cs1 unit 0.25 pF} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CU2P model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=A2P}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=BP}
T {Cs1 unit 0.25 pF} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CI1P model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=VGN}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=OUTP}
T {Ci1 unit, four make 1 pF} 700 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CI2P model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l7 lab=VGN}
C {lab_pin.sym} 960 30 0 1 {name=l8 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CI3P model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 lab=VGN}
C {lab_pin.sym} 1280 30 0 1 {name=l10 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CI4P model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l11 lab=VGN}
C {lab_pin.sym} 1600 30 0 1 {name=l12 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=CGP model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l13 lab=GAP}
C {lab_pin.sym} 1920 30 0 1 {name=l14 lab=GBP}
T {Cg 3.2 fF, resonator g = 3.2e-3} 1980 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MI1PN l=0.5u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l15 lab=A1P}
C {lab_pin.sym} 2220 0 0 0 {name=l16 lab=P1DI}
C {lab_pin.sym} 2260 30 0 1 {name=l17 lab=INP}
C {lab_pin.sym} 2260 0 0 1 {name=l18 lab=VSS}
T {1.5 kohm over VCM +- 0.25 V at slow_cold, 1 um fingers} 2300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MI1PP l=0.5u w=23u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=A1P}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=P1DIB}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=INP}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MI2PN l=0.5u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l23 lab=A2P}
C {lab_pin.sym} 300 200 0 0 {name=l24 lab=P1DI}
C {lab_pin.sym} 340 230 0 1 {name=l25 lab=INP}
C {lab_pin.sym} 340 200 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MI2PP l=0.5u w=23u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l27 lab=A2P}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=P1DIB}
C {lab_pin.sym} 660 170 0 1 {name=l29 lab=INP}
C {lab_pin.sym} 660 200 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MZ1PN l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l31 lab=A1P}
C {lab_pin.sym} 940 200 0 0 {name=l32 lab=P1DZ}
C {lab_pin.sym} 980 230 0 1 {name=l33 lab=VCM}
C {lab_pin.sym} 980 200 0 1 {name=l34 lab=VSS}
T {zero-input test sample} 1020 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MZ1PP l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l35 lab=A1P}
C {lab_pin.sym} 1260 200 0 0 {name=l36 lab=P1DZB}
C {lab_pin.sym} 1300 170 0 1 {name=l37 lab=VCM}
C {lab_pin.sym} 1300 200 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MZ2PN l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l39 lab=A2P}
C {lab_pin.sym} 1580 200 0 0 {name=l40 lab=P1DM}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=VCM}
C {lab_pin.sym} 1620 200 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=MZ2PP l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l43 lab=A2P}
C {lab_pin.sym} 1900 200 0 0 {name=l44 lab=P1DMB}
C {lab_pin.sym} 1940 170 0 1 {name=l45 lab=VCM}
C {lab_pin.sym} 1940 200 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=MH1P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l47 lab=A1P}
C {lab_pin.sym} 2220 200 0 0 {name=l48 lab=P1DHB}
C {lab_pin.sym} 2260 170 0 1 {name=l49 lab=VREFP}
C {lab_pin.sym} 2260 200 0 1 {name=l50 lab=VDD}
T {half-scale test sample of VREFP} 2300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MRP1P l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=A1P}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=P2DPB}
C {lab_pin.sym} 20 370 0 1 {name=l53 lab=VREFP}
C {lab_pin.sym} 20 400 0 1 {name=l54 lab=VDD}
T {pmos only, VREFP is high, 1.5 kohm} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MRN1P l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l55 lab=A1P}
C {lab_pin.sym} 300 400 0 0 {name=l56 lab=P2DN}
C {lab_pin.sym} 340 430 0 1 {name=l57 lab=VREFN}
C {lab_pin.sym} 340 400 0 1 {name=l58 lab=VSS}
T {nmos only, VREFN is low} 380 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MKA1P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l59 lab=A1P}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=PK}
C {lab_pin.sym} 660 430 0 1 {name=l61 lab=VCM}
C {lab_pin.sym} 660 400 0 1 {name=l62 lab=VSS}
T {parks at VCM in power-down} 700 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MRP2P l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l63 lab=A2P}
C {lab_pin.sym} 940 400 0 0 {name=l64 lab=P2DPB}
C {lab_pin.sym} 980 370 0 1 {name=l65 lab=VREFP}
C {lab_pin.sym} 980 400 0 1 {name=l66 lab=VDD}
T {pmos only, VREFP is high, 1.5 kohm} 1020 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MRN2P l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l67 lab=A2P}
C {lab_pin.sym} 1260 400 0 0 {name=l68 lab=P2DN}
C {lab_pin.sym} 1300 430 0 1 {name=l69 lab=VREFN}
C {lab_pin.sym} 1300 400 0 1 {name=l70 lab=VSS}
T {nmos only, VREFN is low} 1340 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MKA2P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l71 lab=A2P}
C {lab_pin.sym} 1580 400 0 0 {name=l72 lab=PK}
C {lab_pin.sym} 1620 430 0 1 {name=l73 lab=VCM}
C {lab_pin.sym} 1620 400 0 1 {name=l74 lab=VSS}
T {parks at VCM in power-down} 1660 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=MB1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l75 lab=BP}
C {lab_pin.sym} 1900 400 0 0 {name=l76 lab=P1}
C {lab_pin.sym} 1940 430 0 1 {name=l77 lab=VCMI}
C {lab_pin.sym} 1940 400 0 1 {name=l78 lab=VSS}
T {min length works at VCMI} 1980 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 400 0 0 {name=MB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 370 0 1 {name=l79 lab=BP}
C {lab_pin.sym} 2220 400 0 0 {name=l80 lab=P2}
C {lab_pin.sym} 2260 430 0 1 {name=l81 lab=VGN}
C {lab_pin.sym} 2260 400 0 1 {name=l82 lab=VSS}
T {virtual-ground switch} 2300 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MKBP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l83 lab=BP}
C {lab_pin.sym} -20 600 0 0 {name=l84 lab=PK}
C {lab_pin.sym} 20 630 0 1 {name=l85 lab=VCM}
C {lab_pin.sym} 20 600 0 1 {name=l86 lab=VSS}
T {parks at VCM in power-down} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MG1PN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l87 lab=GAP}
C {lab_pin.sym} 300 600 0 0 {name=l88 lab=P1D}
C {lab_pin.sym} 340 630 0 1 {name=l89 lab=X2P}
C {lab_pin.sym} 340 600 0 1 {name=l90 lab=VSS}
T {3 fF, smallest useful switch} 380 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MG1PP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l91 lab=GAP}
C {lab_pin.sym} 620 600 0 0 {name=l92 lab=P1DB}
C {lab_pin.sym} 660 570 0 1 {name=l93 lab=X2P}
C {lab_pin.sym} 660 600 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MG2PN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l95 lab=GAP}
C {lab_pin.sym} 940 600 0 0 {name=l96 lab=P2D}
C {lab_pin.sym} 980 630 0 1 {name=l97 lab=VCM}
C {lab_pin.sym} 980 600 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MG2PP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l99 lab=GAP}
C {lab_pin.sym} 1260 600 0 0 {name=l100 lab=P2DB}
C {lab_pin.sym} 1300 570 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 1300 600 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MG3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l103 lab=GBP}
C {lab_pin.sym} 1580 600 0 0 {name=l104 lab=P1}
C {lab_pin.sym} 1620 630 0 1 {name=l105 lab=VCMI}
C {lab_pin.sym} 1620 600 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=MG4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l107 lab=GBP}
C {lab_pin.sym} 1900 600 0 0 {name=l108 lab=P2}
C {lab_pin.sym} 1940 630 0 1 {name=l109 lab=VGP}
C {lab_pin.sym} 1940 600 0 1 {name=l110 lab=VSS}
T {cross-coupled: x1 minus g x2} 1980 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 0 {name=MKG1P l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 570 0 1 {name=l111 lab=GAP}
C {lab_pin.sym} 2220 600 0 0 {name=l112 lab=PK}
C {lab_pin.sym} 2260 630 0 1 {name=l113 lab=VCM}
C {lab_pin.sym} 2260 600 0 1 {name=l114 lab=VSS}
T {parks at VCM in power-down} 2300 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MKG2P l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l115 lab=GBP}
C {lab_pin.sym} -20 800 0 0 {name=l116 lab=PK}
C {lab_pin.sym} 20 830 0 1 {name=l117 lab=VCM}
C {lab_pin.sym} 20 800 0 1 {name=l118 lab=VSS}
T {parks at VCM in power-down} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l119 lab=VGN}
C {lab_pin.sym} 300 800 0 0 {name=l120 lab=R}
C {lab_pin.sym} 340 830 0 1 {name=l121 lab=VCMI}
C {lab_pin.sym} 340 800 0 1 {name=l122 lab=VSS}
T {reset ties the OTA input to VCMI} 380 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MKVP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l123 lab=VGN}
C {lab_pin.sym} 620 800 0 0 {name=l124 lab=PK}
C {lab_pin.sym} 660 830 0 1 {name=l125 lab=VCM}
C {lab_pin.sym} 660 800 0 1 {name=l126 lab=VSS}
T {parks at VCM in power-down} 700 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 800 0 0 {name=CU1N model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 770 0 1 {name=l127 lab=A1N}
C {lab_pin.sym} 960 830 0 1 {name=l128 lab=BN}
T {Cs1 unit 0.25 pF} 1020 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 800 0 0 {name=CU2N model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l129 lab=A2N}
C {lab_pin.sym} 1280 830 0 1 {name=l130 lab=BN}
T {Cs1 unit 0.25 pF} 1340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=CI1N model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l131 lab=VGP}
C {lab_pin.sym} 1600 830 0 1 {name=l132 lab=OUTN}
T {Ci1 unit, four make 1 pF} 1660 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 800 0 0 {name=CI2N model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l133 lab=VGP}
C {lab_pin.sym} 1920 830 0 1 {name=l134 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 2240 800 0 0 {name=CI3N model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 770 0 1 {name=l135 lab=VGP}
C {lab_pin.sym} 2240 830 0 1 {name=l136 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CI4N model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l137 lab=VGP}
C {lab_pin.sym} 0 1030 0 1 {name=l138 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 320 1000 0 0 {name=CGN model=cap_cmim w=1.41e-6 l=1.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l139 lab=GAN}
C {lab_pin.sym} 320 1030 0 1 {name=l140 lab=GBN}
T {Cg 3.2 fF, resonator g = 3.2e-3} 380 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MI1NN l=0.5u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l141 lab=A1N}
C {lab_pin.sym} 620 1000 0 0 {name=l142 lab=P1DI}
C {lab_pin.sym} 660 1030 0 1 {name=l143 lab=INN}
C {lab_pin.sym} 660 1000 0 1 {name=l144 lab=VSS}
T {1.5 kohm over VCM +- 0.25 V at slow_cold, 1 um fingers} 700 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MI1NP l=0.5u w=23u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1030 0 1 {name=l145 lab=A1N}
C {lab_pin.sym} 940 1000 0 0 {name=l146 lab=P1DIB}
C {lab_pin.sym} 980 970 0 1 {name=l147 lab=INN}
C {lab_pin.sym} 980 1000 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=MI2NN l=0.5u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l149 lab=A2N}
C {lab_pin.sym} 1260 1000 0 0 {name=l150 lab=P1DI}
C {lab_pin.sym} 1300 1030 0 1 {name=l151 lab=INN}
C {lab_pin.sym} 1300 1000 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MI2NP l=0.5u w=23u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l153 lab=A2N}
C {lab_pin.sym} 1580 1000 0 0 {name=l154 lab=P1DIB}
C {lab_pin.sym} 1620 970 0 1 {name=l155 lab=INN}
C {lab_pin.sym} 1620 1000 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=MZ1NN l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l157 lab=A1N}
C {lab_pin.sym} 1900 1000 0 0 {name=l158 lab=P1DZ}
C {lab_pin.sym} 1940 1030 0 1 {name=l159 lab=VCM}
C {lab_pin.sym} 1940 1000 0 1 {name=l160 lab=VSS}
T {zero-input test sample} 1980 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1000 0 0 {name=MZ1NP l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1030 0 1 {name=l161 lab=A1N}
C {lab_pin.sym} 2220 1000 0 0 {name=l162 lab=P1DZB}
C {lab_pin.sym} 2260 970 0 1 {name=l163 lab=VCM}
C {lab_pin.sym} 2260 1000 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MZ2NN l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l165 lab=A2N}
C {lab_pin.sym} -20 1200 0 0 {name=l166 lab=P1DM}
C {lab_pin.sym} 20 1230 0 1 {name=l167 lab=VCM}
C {lab_pin.sym} 20 1200 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MZ2NP l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l169 lab=A2N}
C {lab_pin.sym} 300 1200 0 0 {name=l170 lab=P1DMB}
C {lab_pin.sym} 340 1170 0 1 {name=l171 lab=VCM}
C {lab_pin.sym} 340 1200 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MH1N l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l173 lab=A1N}
C {lab_pin.sym} 620 1200 0 0 {name=l174 lab=P1DH}
C {lab_pin.sym} 660 1230 0 1 {name=l175 lab=VREFN}
C {lab_pin.sym} 660 1200 0 1 {name=l176 lab=VSS}
T {half-scale test sample of VREFN} 700 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MRP1N l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 1 {name=l177 lab=A1N}
C {lab_pin.sym} 940 1200 0 0 {name=l178 lab=P2DNB}
C {lab_pin.sym} 980 1170 0 1 {name=l179 lab=VREFP}
C {lab_pin.sym} 980 1200 0 1 {name=l180 lab=VDD}
T {pmos only, VREFP is high, 1.5 kohm} 1020 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MRN1N l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l181 lab=A1N}
C {lab_pin.sym} 1260 1200 0 0 {name=l182 lab=P2DP}
C {lab_pin.sym} 1300 1230 0 1 {name=l183 lab=VREFN}
C {lab_pin.sym} 1300 1200 0 1 {name=l184 lab=VSS}
T {nmos only, VREFN is low} 1340 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MKA1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l185 lab=A1N}
C {lab_pin.sym} 1580 1200 0 0 {name=l186 lab=PK}
C {lab_pin.sym} 1620 1230 0 1 {name=l187 lab=VCM}
C {lab_pin.sym} 1620 1200 0 1 {name=l188 lab=VSS}
T {parks at VCM in power-down} 1660 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=MRP2N l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1230 0 1 {name=l189 lab=A2N}
C {lab_pin.sym} 1900 1200 0 0 {name=l190 lab=P2DNB}
C {lab_pin.sym} 1940 1170 0 1 {name=l191 lab=VREFP}
C {lab_pin.sym} 1940 1200 0 1 {name=l192 lab=VDD}
T {pmos only, VREFP is high, 1.5 kohm} 1980 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=MRN2N l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1170 0 1 {name=l193 lab=A2N}
C {lab_pin.sym} 2220 1200 0 0 {name=l194 lab=P2DP}
C {lab_pin.sym} 2260 1230 0 1 {name=l195 lab=VREFN}
C {lab_pin.sym} 2260 1200 0 1 {name=l196 lab=VSS}
T {nmos only, VREFN is low} 2300 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MKA2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l197 lab=A2N}
C {lab_pin.sym} -20 1400 0 0 {name=l198 lab=PK}
C {lab_pin.sym} 20 1430 0 1 {name=l199 lab=VCM}
C {lab_pin.sym} 20 1400 0 1 {name=l200 lab=VSS}
T {parks at VCM in power-down} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MB1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1370 0 1 {name=l201 lab=BN}
C {lab_pin.sym} 300 1400 0 0 {name=l202 lab=P1}
C {lab_pin.sym} 340 1430 0 1 {name=l203 lab=VCMI}
C {lab_pin.sym} 340 1400 0 1 {name=l204 lab=VSS}
T {min length works at VCMI} 380 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MB2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l205 lab=BN}
C {lab_pin.sym} 620 1400 0 0 {name=l206 lab=P2}
C {lab_pin.sym} 660 1430 0 1 {name=l207 lab=VGP}
C {lab_pin.sym} 660 1400 0 1 {name=l208 lab=VSS}
T {virtual-ground switch} 700 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MKBN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l209 lab=BN}
C {lab_pin.sym} 940 1400 0 0 {name=l210 lab=PK}
C {lab_pin.sym} 980 1430 0 1 {name=l211 lab=VCM}
C {lab_pin.sym} 980 1400 0 1 {name=l212 lab=VSS}
T {parks at VCM in power-down} 1020 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1400 0 0 {name=MG1NN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l213 lab=GAN}
C {lab_pin.sym} 1260 1400 0 0 {name=l214 lab=P1D}
C {lab_pin.sym} 1300 1430 0 1 {name=l215 lab=X2N}
C {lab_pin.sym} 1300 1400 0 1 {name=l216 lab=VSS}
T {3 fF, smallest useful switch} 1340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MG1NP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l217 lab=GAN}
C {lab_pin.sym} 1580 1400 0 0 {name=l218 lab=P1DB}
C {lab_pin.sym} 1620 1370 0 1 {name=l219 lab=X2N}
C {lab_pin.sym} 1620 1400 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1400 0 0 {name=MG2NN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1370 0 1 {name=l221 lab=GAN}
C {lab_pin.sym} 1900 1400 0 0 {name=l222 lab=P2D}
C {lab_pin.sym} 1940 1430 0 1 {name=l223 lab=VCM}
C {lab_pin.sym} 1940 1400 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1400 0 0 {name=MG2NP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1430 0 1 {name=l225 lab=GAN}
C {lab_pin.sym} 2220 1400 0 0 {name=l226 lab=P2DB}
C {lab_pin.sym} 2260 1370 0 1 {name=l227 lab=VCM}
C {lab_pin.sym} 2260 1400 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MG3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l229 lab=GBN}
C {lab_pin.sym} -20 1600 0 0 {name=l230 lab=P1}
C {lab_pin.sym} 20 1630 0 1 {name=l231 lab=VCMI}
C {lab_pin.sym} 20 1600 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1600 0 0 {name=MG4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l233 lab=GBN}
C {lab_pin.sym} 300 1600 0 0 {name=l234 lab=P2}
C {lab_pin.sym} 340 1630 0 1 {name=l235 lab=VGN}
C {lab_pin.sym} 340 1600 0 1 {name=l236 lab=VSS}
T {cross-coupled: x1 minus g x2} 380 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1600 0 0 {name=MKG1N l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l237 lab=GAN}
C {lab_pin.sym} 620 1600 0 0 {name=l238 lab=PK}
C {lab_pin.sym} 660 1630 0 1 {name=l239 lab=VCM}
C {lab_pin.sym} 660 1600 0 1 {name=l240 lab=VSS}
T {parks at VCM in power-down} 700 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MKG2N l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l241 lab=GBN}
C {lab_pin.sym} 940 1600 0 0 {name=l242 lab=PK}
C {lab_pin.sym} 980 1630 0 1 {name=l243 lab=VCM}
C {lab_pin.sym} 980 1600 0 1 {name=l244 lab=VSS}
T {parks at VCM in power-down} 1020 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1600 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l245 lab=VGP}
C {lab_pin.sym} 1260 1600 0 0 {name=l246 lab=R}
C {lab_pin.sym} 1300 1630 0 1 {name=l247 lab=VCMI}
C {lab_pin.sym} 1300 1600 0 1 {name=l248 lab=VSS}
T {reset ties the OTA input to VCMI} 1340 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MKVN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l249 lab=VGP}
C {lab_pin.sym} 1580 1600 0 0 {name=l250 lab=PK}
C {lab_pin.sym} 1620 1630 0 1 {name=l251 lab=VCM}
C {lab_pin.sym} 1620 1600 0 1 {name=l252 lab=VSS}
T {parks at VCM in power-down} 1660 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1600 0 0 {name=MRON l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l253 lab=OUTP}
C {lab_pin.sym} 1900 1600 0 0 {name=l254 lab=R}
C {lab_pin.sym} 1940 1630 0 1 {name=l255 lab=OUTN}
C {lab_pin.sym} 1940 1600 0 1 {name=l256 lab=VSS}
T {reset shorts the outputs, CMFB holds VCM} 1980 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1600 0 0 {name=MROP l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1630 0 1 {name=l257 lab=OUTP}
C {lab_pin.sym} 2220 1600 0 0 {name=l258 lab=RB}
C {lab_pin.sym} 2260 1570 0 1 {name=l259 lab=OUTN}
C {lab_pin.sym} 2260 1600 0 1 {name=l260 lab=VDD}
