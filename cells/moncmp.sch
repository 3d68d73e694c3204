v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=b}
C {opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {opin.sym} -400 -180 0 0 {name=p4 lab=qb}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=off2}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=off1}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=off0}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
T {precharge while both inputs are low} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=ps}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {series pair, same as the sb side} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=s}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=ps}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {cut by a at once, no fight} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=psb}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
T {series pair, same as the s side} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M4 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l13 lab=sb}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=b}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=psb}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vdd}
T {cut by b at once, no fight} 40 340 0 0 0.2 0.2 {}
T {latch, the first rising input pulls its side low} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l17 lab=s}
C {lab_pin.sym} 300 -200 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 340 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l20 lab=vdd}
T {holds the losing side high} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 300 0 0 0 {name=l22 lab=s}
C {lab_pin.sym} 340 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l24 lab=vdd}
T {holds the losing side high} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l25 lab=s}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=sb}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=vss}
T {cross pair} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 300 400 0 0 {name=l30 lab=s}
C {lab_pin.sym} 340 430 0 0 {name=l31 lab=xb}
C {lab_pin.sym} 340 400 0 0 {name=l32 lab=vss}
T {cross pair} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l33 lab=xa}
C {lab_pin.sym} 300 600 0 0 {name=l34 lab=a}
C {lab_pin.sym} 340 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l36 lab=vss}
T {input, load equal to a cell input} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 300 800 0 0 {name=l38 lab=b}
C {lab_pin.sym} 340 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l40 lab=vss}
T {input, load equal to a cell input} 360 740 0 0 0.2 0.2 {}
T {offset trim: loads on sb by code, code 4 on s} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M11 w=1.5u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l41 lab=sx0}
C {lab_pin.sym} 620 -200 0 0 {name=l42 lab=s}
C {lab_pin.sym} 660 -170 0 0 {name=l43 lab=sx0}
C {lab_pin.sym} 660 -200 0 0 {name=l44 lab=vss}
T {matches code 4, half-step unit} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M12 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l45 lab=sx0}
C {lab_pin.sym} 620 0 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 660 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l48 lab=vss}
T {switch per unit} 680 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 200 0 0 {name=C10 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 640 190 0 0 {name=l49 lab=sx0}
T {local} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M13 w=1.5u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l50 lab=sx1}
C {lab_pin.sym} 620 400 0 0 {name=l51 lab=s}
C {lab_pin.sym} 660 430 0 0 {name=l52 lab=sx1}
C {lab_pin.sym} 660 400 0 0 {name=l53 lab=vss}
T {off, matches bit 1, half-step unit} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=M14 w=0.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l54 lab=sx1}
C {lab_pin.sym} 620 600 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 660 630 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l57 lab=vss}
T {switch per unit} 680 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 800 0 0 {name=C11 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 640 790 0 0 {name=l58 lab=sx1}
T {local} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=M15 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l59 lab=sx2}
C {lab_pin.sym} 620 1000 0 0 {name=l60 lab=s}
C {lab_pin.sym} 660 1030 0 0 {name=l61 lab=sx2}
C {lab_pin.sym} 660 1000 0 0 {name=l62 lab=vss}
T {off, matches bit 0, half-step unit} 680 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=M16 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l63 lab=sx2}
C {lab_pin.sym} 620 1200 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 660 1230 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 660 1200 0 0 {name=l66 lab=vss}
T {switch per unit} 680 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 -200 0 0 {name=C12 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 960 -210 0 0 {name=l67 lab=sx2}
T {local} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M17 w=1.5u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l68 lab=sboff2}
C {lab_pin.sym} 940 0 0 0 {name=l69 lab=sb}
C {lab_pin.sym} 980 30 0 0 {name=l70 lab=sboff2}
C {lab_pin.sym} 980 0 0 0 {name=l71 lab=vss}
T {bit 2, half-step unit} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M18 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l72 lab=sboff2}
C {lab_pin.sym} 940 200 0 0 {name=l73 lab=off2}
C {lab_pin.sym} 980 230 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l75 lab=vss}
T {switch per unit} 1000 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 400 0 0 {name=C13 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 960 390 0 0 {name=l76 lab=sboff2}
T {local} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M19 w=1.5u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l77 lab=sboff1}
C {lab_pin.sym} 940 600 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 980 630 0 0 {name=l79 lab=sboff1}
C {lab_pin.sym} 980 600 0 0 {name=l80 lab=vss}
T {bit 1, half-step unit} 1000 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M20 w=0.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l81 lab=sboff1}
C {lab_pin.sym} 940 800 0 0 {name=l82 lab=off1}
C {lab_pin.sym} 980 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l84 lab=vss}
T {switch per unit} 1000 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 1000 0 0 {name=C14 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 960 990 0 0 {name=l85 lab=sboff1}
T {local} 1000 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=M21 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l86 lab=sboff0}
C {lab_pin.sym} 940 1200 0 0 {name=l87 lab=sb}
C {lab_pin.sym} 980 1230 0 0 {name=l88 lab=sboff0}
C {lab_pin.sym} 980 1200 0 0 {name=l89 lab=vss}
T {bit 0, half-step unit} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=M22 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l90 lab=sboff0}
C {lab_pin.sym} 1260 -200 0 0 {name=l91 lab=off0}
C {lab_pin.sym} 1300 -170 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1300 -200 0 0 {name=l93 lab=vss}
T {switch per unit} 1320 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 0 0 0 {name=C15 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1280 -10 0 0 {name=l94 lab=sboff0}
T {local} 1320 -60 0 0 0.2 0.2 {}
T {sr latch holds the result through precharge} 1580 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M23 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l95 lab=q}
C {lab_pin.sym} 1580 -200 0 0 {name=l96 lab=s}
C {lab_pin.sym} 1620 -230 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l98 lab=vdd}
T {nand2} 1640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M24 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l99 lab=q}
C {lab_pin.sym} 1580 0 0 0 {name=l100 lab=qb}
C {lab_pin.sym} 1620 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l102 lab=vdd}
T {nand2} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M25 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l103 lab=q}
C {lab_pin.sym} 1580 200 0 0 {name=l104 lab=s}
C {lab_pin.sym} 1620 230 0 0 {name=l105 lab=ya}
C {lab_pin.sym} 1620 200 0 0 {name=l106 lab=vss}
T {nand2, result side on top} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M26 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l107 lab=ya}
C {lab_pin.sym} 1580 400 0 0 {name=l108 lab=qb}
C {lab_pin.sym} 1620 430 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l110 lab=vss}
T {nand2} 1640 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 600 0 0 {name=C20 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l111 lab=ya}
T {inside the gate} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M27 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l112 lab=qb}
C {lab_pin.sym} 1580 800 0 0 {name=l113 lab=sb}
C {lab_pin.sym} 1620 770 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l115 lab=vdd}
T {nand2} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M28 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l116 lab=qb}
C {lab_pin.sym} 1580 1000 0 0 {name=l117 lab=q}
C {lab_pin.sym} 1620 970 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1620 1000 0 0 {name=l119 lab=vdd}
T {nand2} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M29 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l120 lab=qb}
C {lab_pin.sym} 1580 1200 0 0 {name=l121 lab=sb}
C {lab_pin.sym} 1620 1230 0 0 {name=l122 lab=yb}
C {lab_pin.sym} 1620 1200 0 0 {name=l123 lab=vss}
T {nand2, result side on top} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -200 0 0 {name=M30 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -230 0 0 {name=l124 lab=yb}
C {lab_pin.sym} 1900 -200 0 0 {name=l125 lab=q}
C {lab_pin.sym} 1940 -170 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1940 -200 0 0 {name=l127 lab=vss}
T {nand2} 1960 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 0 0 0 {name=C21 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1920 -10 0 0 {name=l128 lab=yb}
T {inside the gate} 1960 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 200 0 0 {name=C30 gnd=vss value=2f m=1}
C {lab_pin.sym} 1920 190 0 0 {name=l129 lab=s}
T {latch node} 1960 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 400 0 0 {name=C31 gnd=vss value=2f m=1}
C {lab_pin.sym} 1920 390 0 0 {name=l130 lab=sb}
T {latch node} 1960 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 600 0 0 {name=C32 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1920 590 0 0 {name=l131 lab=ps}
T {inside the stack} 1960 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 800 0 0 {name=C33 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1920 790 0 0 {name=l132 lab=psb}
T {inside the stack} 1960 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 1000 0 0 {name=C34 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1920 990 0 0 {name=l133 lab=xa}
T {inside the stack} 1960 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 1200 0 0 {name=C35 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1920 1190 0 0 {name=l134 lab=xb}
T {inside the stack} 1960 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2240 -200 0 0 {name=C36 gnd=vss value=2f m=1}
C {lab_pin.sym} 2240 -210 0 0 {name=l135 lab=q}
T {to the output} 2280 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2240 0 0 0 {name=C37 gnd=vss value=1f m=1}
C {lab_pin.sym} 2240 -10 0 0 {name=l136 lab=qb}
T {inside the cell} 2280 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2240 200 0 0 {name=C38 gnd=vss value=1f m=1}
C {lab_pin.sym} 2240 190 0 0 {name=l137 lab=off2}
T {static code line} 2280 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2240 400 0 0 {name=C39 gnd=vss value=1f m=1}
C {lab_pin.sym} 2240 390 0 0 {name=l138 lab=off1}
T {static code line} 2280 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2240 600 0 0 {name=C40 gnd=vss value=1f m=1}
C {lab_pin.sym} 2240 590 0 0 {name=l139 lab=off0}
T {static code line} 2280 540 0 0 0.2 0.2 {}
