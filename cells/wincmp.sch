v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {two window comparators, each with about 20 mv of hysteresis} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=vwin_hi}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vwin_lo}
C {opin.sym} -400 -180 0 0 {name=p4 lab=above}
C {opin.sym} -400 -140 0 0 {name=p5 lab=below}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
T {input bias} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {takes ibias, long for matching} 40 -260 0 0 0.2 0.2 {}
T {above: vctrl > vwin_hi} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l5 lab=dh}
C {lab_pin.sym} 300 -200 0 0 {name=l6 lab=dh}
C {lab_pin.sym} 340 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l8 lab=vdd}
T {wide, keeps m4 out of triode} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M3 w=3.31u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=oh}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=dh}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
T {0.83 of m2 centres the hysteresis} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l13 lab=dh}
C {lab_pin.sym} 300 200 0 0 {name=l14 lab=vwin_hi}
C {lab_pin.sym} 340 230 0 0 {name=l15 lab=tailh}
C {lab_pin.sym} 340 200 0 0 {name=l16 lab=vss}
T {pair, 0.5 um2 limits vctrl load} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M5 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l17 lab=oh}
C {lab_pin.sym} 300 400 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 340 430 0 0 {name=l19 lab=tailh}
C {lab_pin.sym} 340 400 0 0 {name=l20 lab=vss}
T {matched to m4} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M6 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l21 lab=tailh}
C {lab_pin.sym} 300 600 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 340 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l24 lab=vss}
T {10 ua tail} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M7 w=0.59u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l25 lab=dh}
C {lab_pin.sym} 300 800 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 340 830 0 0 {name=l27 lab=above}
C {lab_pin.sym} 340 800 0 0 {name=l28 lab=vss}
T {about 3 ua out of dh while above is low} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1030 0 0 {name=l29 lab=above}
C {lab_pin.sym} 300 1000 0 0 {name=l30 lab=oh}
C {lab_pin.sym} 340 970 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 340 1000 0 0 {name=l32 lab=vdd}
T {oh swings 0.45 v to vdd, so a high threshold} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=M9 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l33 lab=above}
C {lab_pin.sym} 300 1200 0 0 {name=l34 lab=oh}
C {lab_pin.sym} 340 1230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 340 1200 0 0 {name=l36 lab=vss}
T {weak, sets the high threshold with m8} 360 1140 0 0 0.2 0.2 {}
T {below: vctrl < vwin_lo} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M10 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 620 -200 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 660 -170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 660 -200 0 0 {name=l40 lab=vss}
T {pmos bias, 10 ua} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M11 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 660 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l44 lab=vdd}
T {diode of the tail mirror, long for matching} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M12 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l45 lab=taill}
C {lab_pin.sym} 620 200 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 660 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l48 lab=vdd}
T {10 ua tail} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M13 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l49 lab=dl}
C {lab_pin.sym} 620 400 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 660 370 0 0 {name=l51 lab=taill}
C {lab_pin.sym} 660 400 0 0 {name=l52 lab=vdd}
T {pair, 2x nmos pair for equal gm} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M14 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l53 lab=ol}
C {lab_pin.sym} 620 600 0 0 {name=l54 lab=vwin_lo}
C {lab_pin.sym} 660 570 0 0 {name=l55 lab=taill}
C {lab_pin.sym} 660 600 0 0 {name=l56 lab=vdd}
T {matched to m13} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=M15 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l57 lab=dl}
C {lab_pin.sym} 620 800 0 0 {name=l58 lab=dl}
C {lab_pin.sym} 660 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l60 lab=vss}
T {diode load of the pair} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=M16 w=1.07u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l61 lab=ol}
C {lab_pin.sym} 620 1000 0 0 {name=l62 lab=dl}
C {lab_pin.sym} 660 1030 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 660 1000 0 0 {name=l64 lab=vss}
T {ratio 15/14 of m15 centres the hysteresis} 680 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=M17 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l65 lab=dl}
C {lab_pin.sym} 620 1200 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 660 1230 0 0 {name=l67 lab=below}
C {lab_pin.sym} 660 1200 0 0 {name=l68 lab=vss}
T {1.5 ua out of dl while below is low} 680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M18 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l69 lab=below}
C {lab_pin.sym} 940 -200 0 0 {name=l70 lab=ol}
C {lab_pin.sym} 980 -230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l72 lab=vdd}
T {ol swings 0 to 0.8 v, so a low threshold} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M19 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l73 lab=below}
C {lab_pin.sym} 940 0 0 0 {name=l74 lab=ol}
C {lab_pin.sym} 980 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l76 lab=vss}
T {strong, sets the low threshold with m18} 1000 -60 0 0 0.2 0.2 {}
T {wire estimates} 1260 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1280 -200 0 0 {name=Cw1 gnd=vss value=5f m=1}
C {lab_pin.sym} 1280 -210 0 0 {name=l77 lab=vctrl}
C {devices/parax_cap.sym} 1280 0 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 -10 0 0 {name=l78 lab=vwin_hi}
C {devices/parax_cap.sym} 1280 200 0 0 {name=Cw3 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 190 0 0 {name=l79 lab=vwin_lo}
C {devices/parax_cap.sym} 1280 400 0 0 {name=Cw4 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 390 0 0 {name=l80 lab=dh}
C {devices/parax_cap.sym} 1280 600 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 590 0 0 {name=l81 lab=oh}
C {devices/parax_cap.sym} 1280 800 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 790 0 0 {name=l82 lab=tailh}
C {devices/parax_cap.sym} 1280 1000 0 0 {name=Cw7 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 990 0 0 {name=l83 lab=pb}
C {devices/parax_cap.sym} 1280 1200 0 0 {name=Cw8 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 1190 0 0 {name=l84 lab=taill}
C {devices/parax_cap.sym} 1600 -200 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 -210 0 0 {name=l85 lab=dl}
C {devices/parax_cap.sym} 1600 0 0 0 {name=Cw10 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 -10 0 0 {name=l86 lab=ol}
C {devices/parax_cap.sym} 1600 200 0 0 {name=Cw11 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 190 0 0 {name=l87 lab=above}
C {devices/parax_cap.sym} 1600 400 0 0 {name=Cw12 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 390 0 0 {name=l88 lab=below}
C {devices/parax_cap.sym} 1600 600 0 0 {name=Cw13 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l89 lab=ibias}
