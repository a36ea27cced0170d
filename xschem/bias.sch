v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=IB1}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=IB2}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VCMI}
C {opin.sym} -400 -160 0 0 {name=p7 lab=VBCM}
T {power-down inverter and core mirror} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD inverter, min length} -60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD inverter, min length} 270 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 310 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 350 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min length header, off in power-down} 600 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 640 0 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 680 30 0 1 {name=l11 lab=vs}
C {lab_pin.sym} 680 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long for matching, L = 2u} 930 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 -30 0 1 {name=l13 lab=vs}
C {lab_pin.sym} 970 0 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 1010 30 0 1 {name=l15 lab=vp}
C {lab_pin.sym} 1010 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, 1:1 with M4} 1260 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 -30 0 1 {name=l17 lab=vs}
C {lab_pin.sym} 1300 0 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 1340 30 0 1 {name=l19 lab=vn}
C {lab_pin.sym} 1340 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, 2:1 with M4, feeds VCMI} 1590 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1670 -30 0 1 {name=l21 lab=vs}
C {lab_pin.sym} 1630 0 0 0 {name=l22 lab=vp}
C {lab_pin.sym} 1670 30 0 1 {name=l23 lab=VCMI}
C {lab_pin.sym} 1670 0 0 1 {name=l24 lab=VDD}
T {beta multiplier} -60 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M7 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, near weak inversion} -60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 320 0 1 {name=l25 lab=vn}
C {lab_pin.sym} -20 350 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 350 0 0 {name=M8 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four times M7 (K = 4)} 270 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 320 0 1 {name=l29 lab=vp}
C {lab_pin.sym} 310 350 0 0 {name=l30 lab=vn}
C {lab_pin.sym} 350 380 0 1 {name=l31 lab=nr}
C {lab_pin.sym} 350 350 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} 660 350 0 0 {name=R1 w=0.5e-6 l=29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets 5 uA in each core branch} 600 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 320 0 1 {name=l33 lab=nr}
C {lab_pin.sym} 660 380 0 1 {name=l34 lab=nf}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 350 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min length, off in power-down, wide for low drop} 930 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 320 0 1 {name=l35 lab=nf}
C {lab_pin.sym} 970 350 0 0 {name=l36 lab=pdb}
C {lab_pin.sym} 1010 380 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1010 350 0 1 {name=l38 lab=VSS}
T {output mirrors} -60 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M10 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, 2:1 with M7, 10 uA} -60 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 1 {name=l39 lab=d1}
C {lab_pin.sym} -20 700 0 0 {name=l40 lab=vn}
C {lab_pin.sym} 20 730 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 700 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min length switch, off in power-down} 270 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 670 0 1 {name=l43 lab=IB1}
C {lab_pin.sym} 310 700 0 0 {name=l44 lab=pdb}
C {lab_pin.sym} 350 730 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 350 700 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 700 0 0 {name=M12 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, 1:1 with M7, 5 uA} 600 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 670 0 1 {name=l47 lab=d2}
C {lab_pin.sym} 640 700 0 0 {name=l48 lab=vn}
C {lab_pin.sym} 680 730 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 680 700 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 700 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min length switch, off in power-down} 930 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 670 0 1 {name=l51 lab=IB2}
C {lab_pin.sym} 970 700 0 0 {name=l52 lab=pdb}
C {lab_pin.sym} 1010 730 0 1 {name=l53 lab=d2}
C {lab_pin.sym} 1010 700 0 1 {name=l54 lab=VSS}
T {VCMI and VBCM in power-down} -60 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1050 0 0 {name=M18 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode at 1.5 times the M7 density} 600 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1020 0 1 {name=l71 lab=VCMI}
C {lab_pin.sym} 640 1050 0 0 {name=l72 lab=VCMI}
C {lab_pin.sym} 680 1080 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 680 1050 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 990 1050 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {VCMI decoupling, about 2 pF} 930 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 990 1020 0 1 {name=l75 lab=VCMI}
C {lab_pin.sym} 990 1080 0 1 {name=l76 lab=VSS}
T {power-down clamps} -60 1270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min length, VCMI to VSS in power-down} -60 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 1 {name=l77 lab=VCMI}
C {lab_pin.sym} -20 1400 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 20 1430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 1400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min length, VBCM to VDD in power-down} 270 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 1370 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 310 1400 0 0 {name=l82 lab=pdb}
C {lab_pin.sym} 350 1430 0 1 {name=l83 lab=VBCM}
C {lab_pin.sym} 350 1400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min length, holds the zero-current state} 600 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1370 0 1 {name=l85 lab=vn}
C {lab_pin.sym} 640 1400 0 0 {name=l86 lab=PD}
C {lab_pin.sym} 680 1430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 680 1400 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 1400 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min length, holds the zero-current state} 930 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 1370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 970 1400 0 0 {name=l90 lab=pdb}
C {lab_pin.sym} 1010 1430 0 1 {name=l91 lab=vp}
C {lab_pin.sym} 1010 1400 0 1 {name=l92 lab=VDD}
T {start-up} -60 1620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up header, off in power-down} -60 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1720 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -20 1750 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 20 1780 0 1 {name=l95 lab=sx}
C {lab_pin.sym} 20 1750 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 1750 0 0 {name=M24 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, weak pull-up of x} 270 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 1720 0 1 {name=l97 lab=sx}
C {lab_pin.sym} 310 1750 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 350 1780 0 1 {name=l99 lab=x}
C {lab_pin.sym} 350 1750 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1750 0 0 {name=M25 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls x low once vn rises} 600 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1720 0 1 {name=l101 lab=x}
C {lab_pin.sym} 640 1750 0 0 {name=l102 lab=vn}
C {lab_pin.sym} 680 1780 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 680 1750 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 1750 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min length, x low in power-down} 930 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 1720 0 1 {name=l105 lab=x}
C {lab_pin.sym} 970 1750 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 1010 1780 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1010 1750 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1750 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min length, pulls vp low at start} 1260 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 1720 0 1 {name=l109 lab=vp}
C {lab_pin.sym} 1300 1750 0 0 {name=l110 lab=x}
C {lab_pin.sym} 1340 1780 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1340 1750 0 1 {name=l112 lab=VSS}
T {VBCM replica: one side of OTA1's common-mode path and output stage at 1:12} -60 1970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MH0R l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica tail header, 1:24 of the OTA1 header} -60 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 20 2130 0 1 {name=l115 lab=vtr}
C {lab_pin.sym} 20 2100 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 2100 0 0 {name=MTR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:24 of the OTA1 tail, one side at 1:12, gate from its own diode} 270 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 2070 0 1 {name=l117 lab=vtr}
C {lab_pin.sym} 310 2100 0 0 {name=l118 lab=vgr}
C {lab_pin.sym} 350 2130 0 1 {name=l119 lab=xr}
C {lab_pin.sym} 350 2100 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2100 0 0 {name=MCR l=1u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:12 of an OTA1 cascode} 600 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 2070 0 1 {name=l121 lab=xr}
C {lab_pin.sym} 640 2100 0 0 {name=l122 lab=vbcr}
C {lab_pin.sym} 680 2130 0 1 {name=l123 lab=zr}
C {lab_pin.sym} 680 2100 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 2100 0 0 {name=MSR l=1.5u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:12 of the two sense loads of a side} 930 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 2070 0 1 {name=l125 lab=zr}
C {lab_pin.sym} 970 2100 0 0 {name=l126 lab=xr}
C {lab_pin.sym} 1010 2130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1010 2100 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2100 0 0 {name=MH1R l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min length header, off in power-down} 1260 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 2070 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1300 2100 0 0 {name=l130 lab=PD}
C {lab_pin.sym} 1340 2130 0 1 {name=l131 lab=vbr}
C {lab_pin.sym} 1340 2100 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 2100 0 0 {name=MCBR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of the OTA1 cascode bias current} 1590 2160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1670 2070 0 1 {name=l133 lab=vbr}
C {lab_pin.sym} 1630 2100 0 0 {name=l134 lab=vgr}
C {lab_pin.sym} 1670 2130 0 1 {name=l135 lab=vbcr}
C {lab_pin.sym} 1670 2100 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2450 0 0 {name=MCDR l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of the OTA1 cascode bias diode, over MCSR as in OTA1} -60 2510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2420 0 1 {name=l137 lab=vbcr}
C {lab_pin.sym} -20 2450 0 0 {name=l138 lab=vbcr}
C {lab_pin.sym} 20 2480 0 1 {name=l139 lab=vbsr}
C {lab_pin.sym} 20 2450 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 2450 0 0 {name=M5R l=1.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:12 of an OTA1 second-stage device} 270 2510 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 2420 0 1 {name=l141 lab=VBCM}
C {lab_pin.sym} 310 2450 0 0 {name=l142 lab=xr}
C {lab_pin.sym} 350 2480 0 1 {name=l143 lab=sr}
C {lab_pin.sym} 350 2450 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2450 0 0 {name=MFR l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:12 of half the OTA1 footer} 600 2510 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 2420 0 1 {name=l145 lab=sr}
C {lab_pin.sym} 640 2450 0 0 {name=l146 lab=pdb}
C {lab_pin.sym} 680 2480 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 680 2450 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 2450 0 0 {name=MH2R l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:12 of half the OTA1 load header} 930 2510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 2420 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 970 2450 0 0 {name=l150 lab=PD}
C {lab_pin.sym} 1010 2480 0 1 {name=l151 lab=vor}
C {lab_pin.sym} 1010 2450 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2450 0 0 {name=M7R l=0.7u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode near 1:12 of an OTA1 load, so VBCM is the CMC that the loads need} 1260 2510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 2420 0 1 {name=l153 lab=vor}
C {lab_pin.sym} 1300 2450 0 0 {name=l154 lab=VBCM}
C {lab_pin.sym} 1340 2480 0 1 {name=l155 lab=VBCM}
C {lab_pin.sym} 1340 2450 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 2450 0 0 {name=MKR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the replica off in power-down} 1590 2510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1670 2420 0 1 {name=l157 lab=xr}
C {lab_pin.sym} 1630 2450 0 0 {name=l158 lab=PD}
C {lab_pin.sym} 1670 2480 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1670 2450 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MKBR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the replica off in power-down} -60 2860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2770 0 1 {name=l161 lab=vbcr}
C {lab_pin.sym} -20 2800 0 0 {name=l162 lab=PD}
C {lab_pin.sym} 20 2830 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3150 0 0 {name=MBR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the OTA1 reference diode at the same density} -60 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3120 0 1 {name=l165 lab=vbr}
C {lab_pin.sym} -20 3150 0 0 {name=l166 lab=vgr}
C {lab_pin.sym} 20 3180 0 1 {name=l167 lab=vgr}
C {lab_pin.sym} 20 3150 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 3150 0 0 {name=MIR l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of M10, 5 uA for the replica diode} 270 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 3120 0 1 {name=l169 lab=vgr}
C {lab_pin.sym} 310 3150 0 0 {name=l170 lab=vn}
C {lab_pin.sym} 350 3180 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 350 3150 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3150 0 0 {name=MUR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls the replica gates up in power-down} 600 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 3120 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 640 3150 0 0 {name=l174 lab=pdb}
C {lab_pin.sym} 680 3180 0 1 {name=l175 lab=vgr}
C {lab_pin.sym} 680 3150 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 3150 0 0 {name=MCSR l=1.5u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of the OTA1 triode copy of a sense load} 930 3210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 3120 0 1 {name=l177 lab=vbsr}
C {lab_pin.sym} 970 3150 0 0 {name=l178 lab=vbcr}
C {lab_pin.sym} 1010 3180 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1010 3150 0 1 {name=l180 lab=VSS}
