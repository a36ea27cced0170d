v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -130 -400 -700 -400 {}
N -70 -400 0 -400 {}
N -700 -460 -700 -400 {}
N -700 -400 -700 -70 {}
N -550 -90 -550 -70 {}
N -550 -70 -550 -50 {}
N -490 -90 -490 -70 {}
N -490 -70 -490 -50 {}
N -550 -70 -700 -70 {}
N -490 -70 -350 -70 {}
N -350 -30 -350 -40 {}
N -350 -40 -350 -70 {}
N -160 130 -160 150 {}
N -160 150 -160 170 {}
N -100 130 -100 150 {}
N -100 150 -100 170 {}
N -350 30 -350 60 {}
N -350 60 -350 150 {}
N -350 150 -160 150 {}
N -100 150 0 150 {}
N -400 -180 -350 -180 {}
N -350 -180 -300 -180 {}
N -400 -120 -350 -120 {}
N -350 -120 -300 -120 {}
N -350 -120 -350 -70 {}
N -350 -180 -350 -300 {}
N -400 190 -350 190 {}
N -350 190 -300 190 {}
N -400 250 -350 250 {}
N -350 250 -300 250 {}
N -350 150 -350 190 {}
N -350 250 -350 300 {}
N -210 -40 -350 -40 {}
N -210 60 -350 60 {}
N -780 -550 -700 -550 {}
N -700 -550 -700 -460 {}
N 130 -400 700 -400 {}
N 70 -400 0 -400 {}
N 700 -460 700 -400 {}
N 700 -400 700 -70 {}
N 490 -90 490 -70 {}
N 490 -70 490 -50 {}
N 550 -90 550 -70 {}
N 550 -70 550 -50 {}
N 550 -70 700 -70 {}
N 490 -70 350 -70 {}
N 350 -30 350 -40 {}
N 350 -40 350 -70 {}
N 100 130 100 150 {}
N 100 150 100 170 {}
N 160 130 160 150 {}
N 160 150 160 170 {}
N 350 30 350 60 {}
N 350 60 350 150 {}
N 350 150 160 150 {}
N 100 150 0 150 {}
N 300 -180 350 -180 {}
N 350 -180 400 -180 {}
N 300 -120 350 -120 {}
N 350 -120 400 -120 {}
N 350 -120 350 -70 {}
N 350 -180 350 -300 {}
N 300 190 350 190 {}
N 350 190 400 190 {}
N 300 250 350 250 {}
N 350 250 400 250 {}
N 350 150 350 190 {}
N 350 250 350 300 {}
N 210 -40 350 -40 {}
N 210 60 350 60 {}
N 780 -550 700 -550 {}
N 700 -550 700 -460 {}
N 0 -400 0 150 {}
N 0 150 0 410 {}
N 0 410 0 520 {}
N 100 410 0 410 {}
N -900 -300 -350 -300 {}
N -350 -300 350 -300 {}
N 350 -300 900 -300 {}
N -900 300 -350 300 {}
N -350 300 350 300 {}
N 350 300 900 300 {}
C {iopin.sym} -1100 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1100 -460 0 0 {name=p7 lab=VSS}
C {ipin.sym} -700 -460 0 0 {name=p1 lab=OUTP}
C {ipin.sym} 700 -460 0 1 {name=p2 lab=OUTN}
C {opin.sym} 0 520 0 0 {name=p3 lab=CMC}
C {ipin.sym} -900 -300 0 0 {name=p4 lab=VCM}
C {ipin.sym} -900 300 0 0 {name=p5 lab=VBCM}
C {ipin.sym} -1100 -420 0 0 {name=p8 lab=P1}
C {ipin.sym} -1100 -380 0 0 {name=p9 lab=P1B}
C {ipin.sym} -1100 -340 0 0 {name=p10 lab=P2}
C {ipin.sym} -1100 -300 0 0 {name=p11 lab=P2B}
C {ipin.sym} -1100 -260 0 0 {name=p12 lab=PK}
C {ipin.sym} -1100 -220 0 0 {name=p13 lab=PKB}
C {sg13g2_pr/cap_cmim.sym} -100 -400 3 0 {name=CSA model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -350 0 0 0 {name=CRA model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -110 1 0 {name=MA1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -30 3 0 {name=MA1P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -90 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -520 -50 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -520 -130 0 0 {name=l3 lab=P1}
C {lab_pin.sym} -520 -10 0 0 {name=l4 lab=P1B}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 110 1 0 {name=MA2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -130 190 3 0 {name=MA2P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 130 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -130 170 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -130 90 0 0 {name=l7 lab=P1}
C {lab_pin.sym} -130 210 0 0 {name=l8 lab=P1B}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -150 0 0 {name=MA3N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -150 0 1 {name=MA3P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -150 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -300 -150 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -440 -150 0 0 {name=l11 lab=P2}
C {lab_pin.sym} -260 -150 0 1 {name=l12 lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 220 0 0 {name=MA4N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 220 0 1 {name=MA4P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 220 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -300 220 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -440 220 0 0 {name=l15 lab=P2}
C {lab_pin.sym} -260 220 0 1 {name=l16 lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} -230 -10 0 0 {name=MKR1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -230 90 0 0 {name=MKR2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -210 -10 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -250 -10 0 0 {name=l18 lab=PK}
C {lab_pin.sym} -210 20 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} -210 90 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -250 90 0 0 {name=l21 lab=PK}
C {lab_pin.sym} -210 120 0 0 {name=l22 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -520 0 1 {name=MKO1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -520 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -740 -520 0 1 {name=l24 lab=PK}
C {lab_pin.sym} -780 -490 0 0 {name=l25 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 100 -400 1 0 {name=CSB model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=CRB model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -110 1 0 {name=MB1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -30 3 0 {name=MB1P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 520 -50 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 520 -130 0 0 {name=l28 lab=P1}
C {lab_pin.sym} 520 -10 0 0 {name=l29 lab=P1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 110 1 0 {name=MB2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 190 3 0 {name=MB2P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 130 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 130 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 130 90 0 0 {name=l32 lab=P1}
C {lab_pin.sym} 130 210 0 0 {name=l33 lab=P1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 0 {name=MB3N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -150 0 1 {name=MB3P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -150 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 400 -150 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 260 -150 0 0 {name=l36 lab=P2}
C {lab_pin.sym} 440 -150 0 1 {name=l37 lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 220 0 0 {name=MB4N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 1 {name=MB4P l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 400 220 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 260 220 0 0 {name=l40 lab=P2}
C {lab_pin.sym} 440 220 0 1 {name=l41 lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -10 0 1 {name=MKR3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 90 0 1 {name=MKR4 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 -10 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 250 -10 0 1 {name=l43 lab=PK}
C {lab_pin.sym} 210 20 0 1 {name=l44 lab=VCM}
C {lab_pin.sym} 210 90 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 250 90 0 1 {name=l46 lab=PK}
C {lab_pin.sym} 210 120 0 1 {name=l47 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -520 0 0 {name=MKO2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -520 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 740 -520 0 0 {name=l49 lab=PK}
C {lab_pin.sym} 780 -490 0 1 {name=l50 lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 440 0 0 {name=MKC l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 440 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 60 440 0 0 {name=l52 lab=PK}
C {lab_pin.sym} 100 470 0 1 {name=l53 lab=VCM}
T {sense 0.1 pF a side, about the CMC gate load} -560 -450 0 0 0.12 0.12 {}
T {refresh equal to sense, so a rail-to-VCM error recovers within 7 cycles} -560 -430 0 0 0.12 0.12 {}
T {phase 1 refresh, off the settling phase} -640 -150 0 0 0.12 0.12 {}
T {phase 2 precharge to VCM and VBCM} -600 -250 0 0 0.12 0.12 {}
T {minimum length parks, held on in power-down} -900 400 0 0 0.12 0.12 {}
