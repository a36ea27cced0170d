v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=STROBE}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=PD}
C {opin.sym} -400 -520 0 0 {name=p8 lab=D}
C {opin.sym} -400 -480 0 0 {name=p9 lab=DB}
C {opin.sym} -400 -440 0 0 {name=p10 lab=DOUT}
T {strobe high evaluates, low precharges; the tail is also held off by reset and power-down} -400 -1000 0 0 0.3 0.3 {}
T {both latch outputs see identical inverters, so the sr latch state cannot bias a small decision} -400 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=foot}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {min length, strobe switch} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=foot}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=preb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {min length, off in power-down and reset} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {0.3u for mid-rail conduction at slow_cold} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {0.3u for mid-rail conduction at slow_cold} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=latp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=latn}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {latch, min length for speed} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=latn}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=latp}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {latch, min length for speed} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=latn}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=latp}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {latch, min length for speed} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=latp}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=latn}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=VDD}
T {latch, min length for speed} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=STROBE}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=latp}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=VDD}
T {precharge, min length} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=STROBE}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=latn}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=VDD}
T {precharge, min length} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=STROBE}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=xp}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=VDD}
T {precharge, min length} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=STROBE}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=VDD}
T {precharge, min length} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=preb}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {min length logic} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=preb}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=VSS}
T {min length logic} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=preb_s0}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=RST}
C {lab_pin.sym} 820 430 0 1 {name=l59 lab=preb}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=VDD}
T {min length logic} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=preb_s0}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=VDD}
T {min length logic} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=preb}
C {lab_pin.sym} 1620 430 0 1 {name=l67 lab=pre}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=VDD}
T {min length logic} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=pre}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=preb}
C {lab_pin.sym} 2020 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=VSS}
T {min length logic} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=latp}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=set}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VDD}
T {low threshold, min length} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=set}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=latp}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=VSS}
T {low threshold, min length} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=latn}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=reset}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=VDD}
T {low threshold, min length} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=reset}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=latn}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=VSS}
T {low threshold, min length} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=DB}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=set}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=VSS}
T {min length logic} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=DB}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=D}
C {lab_pin.sym} 2020 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=VSS}
T {min length logic} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=DB}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=pre}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VSS}
T {min length logic} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=DB_s0}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=set}
C {lab_pin.sym} 420 830 0 1 {name=l103 lab=DB}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=VDD}
T {min length logic} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=DB_s1}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=D}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=DB_s0}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=VDD}
T {min length logic} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=pre}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=DB_s1}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=VDD}
T {min length logic} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MP15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=reset}
C {lab_pin.sym} 1620 830 0 1 {name=l115 lab=d1}
C {lab_pin.sym} 1620 800 0 1 {name=l116 lab=VDD}
T {min length logic} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MP16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=d1}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=DB}
C {lab_pin.sym} 2020 830 0 1 {name=l119 lab=D}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=VDD}
T {min length logic} 2060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=preb}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=D}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
T {min length logic} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=D}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=reset}
C {lab_pin.sym} 420 1030 0 1 {name=l127 lab=d2}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=VSS}
T {min length logic} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=D}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=DB}
C {lab_pin.sym} 820 1030 0 1 {name=l131 lab=d2}
C {lab_pin.sym} 820 1000 0 1 {name=l132 lab=VSS}
T {min length logic} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l133 lab=d2}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=preb}
C {lab_pin.sym} 1220 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=VSS}
T {min length logic} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MP18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=D}
C {lab_pin.sym} 1620 1030 0 1 {name=l139 lab=dbuf}
C {lab_pin.sym} 1620 1000 0 1 {name=l140 lab=VDD}
T {min length logic} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MN18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l141 lab=dbuf}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=D}
C {lab_pin.sym} 2020 1030 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 lab=VSS}
T {min length logic} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=dbuf}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=DOUT}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=VDD}
T {100 fF in under 1 ns} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l149 lab=DOUT}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=dbuf}
C {lab_pin.sym} 420 1230 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l152 lab=VSS}
T {100 fF in under 1 ns} 460 1140 0 0 0.2 0.2 {}
