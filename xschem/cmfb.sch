v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=OUTN}
C {opin.sym} -600 -280 0 0 {name=p5 lab=CMC}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=VCM}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=VBCM}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=P1}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=P1B}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=P2}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=P2B}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=PK}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=PKB}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSA model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=CMC}
T {sense 0.1 pF, about the CMC gate load} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CSB model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=CMC}
T {sense 0.1 pF} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CRA model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=RA1}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=RA2}
T {refresh equal to sense} 700 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CRB model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l7 lab=RB1}
C {lab_pin.sym} 960 30 0 1 {name=l8 lab=RB2}
T {refresh equal to sense} 1020 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MA1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l9 lab=RA1}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=P1}
C {lab_pin.sym} 1300 30 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 1300 0 0 1 {name=l12 lab=VSS}
T {refresh in phase 1, off the settling phase} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MA1P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=RA1}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=P1B}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MA2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=RA2}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=CMC}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MA2P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=RA2}
C {lab_pin.sym} 300 200 0 0 {name=l22 lab=P1B}
C {lab_pin.sym} 340 170 0 1 {name=l23 lab=CMC}
C {lab_pin.sym} 340 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MB1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l25 lab=RB1}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 660 230 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 660 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MB1P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=RB1}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=P1B}
C {lab_pin.sym} 980 170 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 980 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MB2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l33 lab=RB2}
C {lab_pin.sym} 1260 200 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 1300 230 0 1 {name=l35 lab=CMC}
C {lab_pin.sym} 1300 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MB2P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l37 lab=RB2}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=P1B}
C {lab_pin.sym} 1620 170 0 1 {name=l39 lab=CMC}
C {lab_pin.sym} 1620 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MA3N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=RA1}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=P2}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=VCM}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
T {precharge to VCM minus VBCM} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MA3P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l45 lab=RA1}
C {lab_pin.sym} 300 400 0 0 {name=l46 lab=P2B}
C {lab_pin.sym} 340 370 0 1 {name=l47 lab=VCM}
C {lab_pin.sym} 340 400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MA4N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l49 lab=RA2}
C {lab_pin.sym} 620 400 0 0 {name=l50 lab=P2}
C {lab_pin.sym} 660 430 0 1 {name=l51 lab=VBCM}
C {lab_pin.sym} 660 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MA4P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l53 lab=RA2}
C {lab_pin.sym} 940 400 0 0 {name=l54 lab=P2B}
C {lab_pin.sym} 980 370 0 1 {name=l55 lab=VBCM}
C {lab_pin.sym} 980 400 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MB3N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l57 lab=RB1}
C {lab_pin.sym} 1260 400 0 0 {name=l58 lab=P2}
C {lab_pin.sym} 1300 430 0 1 {name=l59 lab=VCM}
C {lab_pin.sym} 1300 400 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MB3P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l61 lab=RB1}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=P2B}
C {lab_pin.sym} 1620 370 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 1620 400 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MB4N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=RB2}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=VBCM}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MB4P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l69 lab=RB2}
C {lab_pin.sym} 300 600 0 0 {name=l70 lab=P2B}
C {lab_pin.sym} 340 570 0 1 {name=l71 lab=VBCM}
C {lab_pin.sym} 340 600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MKO1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 620 600 0 0 {name=l74 lab=PK}
C {lab_pin.sym} 660 630 0 1 {name=l75 lab=VCM}
C {lab_pin.sym} 660 600 0 1 {name=l76 lab=VSS}
T {parks at VCM in power-down} 700 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MKO2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 940 600 0 0 {name=l78 lab=PK}
C {lab_pin.sym} 980 630 0 1 {name=l79 lab=VCM}
C {lab_pin.sym} 980 600 0 1 {name=l80 lab=VSS}
T {parks at VCM in power-down} 1020 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MKC l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l81 lab=CMC}
C {lab_pin.sym} 1260 600 0 0 {name=l82 lab=PK}
C {lab_pin.sym} 1300 630 0 1 {name=l83 lab=VCM}
C {lab_pin.sym} 1300 600 0 1 {name=l84 lab=VSS}
T {parks at VCM in power-down} 1340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MKR1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l85 lab=RA1}
C {lab_pin.sym} 1580 600 0 0 {name=l86 lab=PK}
C {lab_pin.sym} 1620 630 0 1 {name=l87 lab=VCM}
C {lab_pin.sym} 1620 600 0 1 {name=l88 lab=VSS}
T {parks at VCM in power-down} 1660 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MKR2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l89 lab=RA2}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=PK}
C {lab_pin.sym} 20 830 0 1 {name=l91 lab=VCM}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=VSS}
T {parks at VCM in power-down} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MKR3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l93 lab=RB1}
C {lab_pin.sym} 300 800 0 0 {name=l94 lab=PK}
C {lab_pin.sym} 340 830 0 1 {name=l95 lab=VCM}
C {lab_pin.sym} 340 800 0 1 {name=l96 lab=VSS}
T {parks at VCM in power-down} 380 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MKR4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l97 lab=RB2}
C {lab_pin.sym} 620 800 0 0 {name=l98 lab=PK}
C {lab_pin.sym} 660 830 0 1 {name=l99 lab=VCM}
C {lab_pin.sym} 660 800 0 1 {name=l100 lab=VSS}
T {parks at VCM in power-down} 700 840 0 0 0.15 0.15 {}
