v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref_in}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=sig_in}
C {opin.sym} -400 -220 0 0 {name=p3 lab=ref_out}
C {opin.sym} -400 -180 0 0 {name=p4 lab=sig_out}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=sel1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=sel0}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 20 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 60 0 0 {name=p10 lab=trim0}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p12 lab=vss}
T {ref path} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=nr}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {resets the loaded node within a half period} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=nr}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {pulls the loaded node on the measured edge} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 w=3.4u l=0.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=ref_out}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=nr}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
T {tap rise into two cell inputs, long to cut idle leakage at 125 C with the gate area of 4u/0.13u} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=ref_out}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=nr}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {tap fall, resets the next cells} 40 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 600 0 0 {name=C1 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 590 0 0 {name=l17 lab=nr}
T {node with its loads} 40 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 800 0 0 {name=C2 gnd=vss value=3f m=1}
C {lab_pin.sym} 0 790 0 0 {name=l18 lab=ref_out}
T {route to the next cells} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M5 w=0.47u l=0.13u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l19 lab=rsel1}
C {lab_pin.sym} -20 1000 0 0 {name=l20 lab=nr}
C {lab_pin.sym} 20 1030 0 0 {name=l21 lab=rsel1}
C {lab_pin.sym} 20 1000 0 0 {name=l22 lab=vss}
T {four steps of load} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M6 w=0.3u l=0.13u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l23 lab=rsel1}
C {lab_pin.sym} -20 1200 0 0 {name=l24 lab=sel1}
C {lab_pin.sym} 20 1230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l26 lab=vss}
T {switch per unit, low r against the load} 40 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 -200 0 0 {name=C3 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 320 -210 0 0 {name=l27 lab=rsel1}
T {local} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l28 lab=rx1}
C {lab_pin.sym} 300 0 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 340 30 0 0 {name=l30 lab=rx1}
C {lab_pin.sym} 340 0 0 0 {name=l31 lab=vss}
T {matches trim code 8} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M8 w=0.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l32 lab=rx1}
C {lab_pin.sym} 300 200 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 340 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l35 lab=vss}
T {switch per unit, low r against the load} 360 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 400 0 0 {name=C4 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 320 390 0 0 {name=l36 lab=rx1}
T {local} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M9 w=0.5u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l37 lab=rx2}
C {lab_pin.sym} 300 600 0 0 {name=l38 lab=nr}
C {lab_pin.sym} 340 630 0 0 {name=l39 lab=rx2}
C {lab_pin.sym} 340 600 0 0 {name=l40 lab=vss}
T {off, matches trim bit} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M10 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l41 lab=rx2}
C {lab_pin.sym} 300 800 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 340 830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l44 lab=vss}
T {switch per unit, low r against the load} 360 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 1000 0 0 {name=C5 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 320 990 0 0 {name=l45 lab=rx2}
T {local} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l46 lab=rx3}
C {lab_pin.sym} 300 1200 0 0 {name=l47 lab=nr}
C {lab_pin.sym} 340 1230 0 0 {name=l48 lab=rx3}
C {lab_pin.sym} 340 1200 0 0 {name=l49 lab=vss}
T {off, matches trim bit} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M12 w=0.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l50 lab=rx3}
C {lab_pin.sym} 620 -200 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 660 -170 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 660 -200 0 0 {name=l53 lab=vss}
T {switch per unit, low r against the load} 680 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 0 0 0 {name=C6 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 640 -10 0 0 {name=l54 lab=rx3}
T {local} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l55 lab=rx4}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=nr}
C {lab_pin.sym} 660 230 0 0 {name=l57 lab=rx4}
C {lab_pin.sym} 660 200 0 0 {name=l58 lab=vss}
T {off, matches trim bit} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M14 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l59 lab=rx4}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 660 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l62 lab=vss}
T {switch per unit, low r against the load} 680 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 600 0 0 {name=C7 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 640 590 0 0 {name=l63 lab=rx4}
T {local} 680 540 0 0 0.2 0.2 {}
T {sig path} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M15 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l64 lab=ns}
C {lab_pin.sym} 940 -200 0 0 {name=l65 lab=sig_in}
C {lab_pin.sym} 980 -230 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l67 lab=vdd}
T {resets the loaded node within a half period} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M16 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l68 lab=ns}
C {lab_pin.sym} 940 0 0 0 {name=l69 lab=sig_in}
C {lab_pin.sym} 980 30 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l71 lab=vss}
T {pulls the loaded node on the measured edge} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M17 w=3.4u l=0.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l72 lab=sig_out}
C {lab_pin.sym} 940 200 0 0 {name=l73 lab=ns}
C {lab_pin.sym} 980 170 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l75 lab=vdd}
T {tap rise into two cell inputs, long to cut idle leakage at 125 C with the gate area of 4u/0.13u} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M18 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l76 lab=sig_out}
C {lab_pin.sym} 940 400 0 0 {name=l77 lab=ns}
C {lab_pin.sym} 980 430 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l79 lab=vss}
T {tap fall, resets the next cells} 1000 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 600 0 0 {name=C11 gnd=vss value=2f m=1}
C {lab_pin.sym} 960 590 0 0 {name=l80 lab=ns}
T {node with its loads} 1000 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 800 0 0 {name=C12 gnd=vss value=3f m=1}
C {lab_pin.sym} 960 790 0 0 {name=l81 lab=sig_out}
T {route to the next cells} 1000 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=M19 w=0.47u l=0.13u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l82 lab=ssel0}
C {lab_pin.sym} 940 1000 0 0 {name=l83 lab=ns}
C {lab_pin.sym} 980 1030 0 0 {name=l84 lab=ssel0}
C {lab_pin.sym} 980 1000 0 0 {name=l85 lab=vss}
T {four steps of load} 1000 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=M20 w=0.3u l=0.13u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l86 lab=ssel0}
C {lab_pin.sym} 940 1200 0 0 {name=l87 lab=sel0}
C {lab_pin.sym} 980 1230 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l89 lab=vss}
T {switch per unit, low r against the load} 1000 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 -200 0 0 {name=C13 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1280 -210 0 0 {name=l90 lab=ssel0}
T {local} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M21 w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l91 lab=strim3}
C {lab_pin.sym} 1260 0 0 0 {name=l92 lab=ns}
C {lab_pin.sym} 1300 30 0 0 {name=l93 lab=strim3}
C {lab_pin.sym} 1300 0 0 0 {name=l94 lab=vss}
T {trim bit 3, 0.2 step unit} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M22 w=0.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l95 lab=strim3}
C {lab_pin.sym} 1260 200 0 0 {name=l96 lab=trim3}
C {lab_pin.sym} 1300 230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l98 lab=vss}
T {switch per unit, low r against the load} 1320 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 400 0 0 {name=C14 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1280 390 0 0 {name=l99 lab=strim3}
T {local} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=M23 w=0.5u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l100 lab=strim2}
C {lab_pin.sym} 1260 600 0 0 {name=l101 lab=ns}
C {lab_pin.sym} 1300 630 0 0 {name=l102 lab=strim2}
C {lab_pin.sym} 1300 600 0 0 {name=l103 lab=vss}
T {trim bit 2, 0.2 step unit} 1320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=M24 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l104 lab=strim2}
C {lab_pin.sym} 1260 800 0 0 {name=l105 lab=trim2}
C {lab_pin.sym} 1300 830 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l107 lab=vss}
T {switch per unit, low r against the load} 1320 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1000 0 0 {name=C15 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1280 990 0 0 {name=l108 lab=strim2}
T {local} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=M25 w=0.5u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l109 lab=strim1}
C {lab_pin.sym} 1260 1200 0 0 {name=l110 lab=ns}
C {lab_pin.sym} 1300 1230 0 0 {name=l111 lab=strim1}
C {lab_pin.sym} 1300 1200 0 0 {name=l112 lab=vss}
T {trim bit 1, 0.2 step unit} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M26 w=0.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l113 lab=strim1}
C {lab_pin.sym} 1580 -200 0 0 {name=l114 lab=trim1}
C {lab_pin.sym} 1620 -170 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l116 lab=vss}
T {switch per unit, low r against the load} 1640 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 0 0 0 {name=C16 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1600 -10 0 0 {name=l117 lab=strim1}
T {local} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M27 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l118 lab=strim0}
C {lab_pin.sym} 1580 200 0 0 {name=l119 lab=ns}
C {lab_pin.sym} 1620 230 0 0 {name=l120 lab=strim0}
C {lab_pin.sym} 1620 200 0 0 {name=l121 lab=vss}
T {trim bit 0, 0.2 step unit} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M28 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l122 lab=strim0}
C {lab_pin.sym} 1580 400 0 0 {name=l123 lab=trim0}
C {lab_pin.sym} 1620 430 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l125 lab=vss}
T {switch per unit, low r against the load} 1640 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 600 0 0 {name=C17 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l126 lab=strim0}
T {local} 1640 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 800 0 0 {name=C30 gnd=vss value=1f m=1}
C {lab_pin.sym} 1600 790 0 0 {name=l127 lab=sel1}
T {static code line} 1640 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 1000 0 0 {name=C31 gnd=vss value=1f m=1}
C {lab_pin.sym} 1600 990 0 0 {name=l128 lab=sel0}
T {static code line} 1640 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 1200 0 0 {name=C32 gnd=vss value=1f m=1}
C {lab_pin.sym} 1600 1190 0 0 {name=l129 lab=trim3}
T {static code line} 1640 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 -200 0 0 {name=C33 gnd=vss value=1f m=1}
C {lab_pin.sym} 1920 -210 0 0 {name=l130 lab=trim2}
T {static code line} 1960 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 0 0 0 {name=C34 gnd=vss value=1f m=1}
C {lab_pin.sym} 1920 -10 0 0 {name=l131 lab=trim1}
T {static code line} 1960 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 200 0 0 {name=C35 gnd=vss value=1f m=1}
C {lab_pin.sym} 1920 190 0 0 {name=l132 lab=trim0}
T {static code line} 1960 140 0 0 0.2 0.2 {}
