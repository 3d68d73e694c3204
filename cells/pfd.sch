v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=rst}
C {opin.sym} -400 -180 0 0 {name=p4 lab=up}
C {opin.sym} -400 -140 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -100 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -60 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
T {ref flip-flop} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mr1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=ar}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=rsti}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {precharge while input low} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mr2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=xr}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=ar}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {off once the edge arrives} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mr3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=xr}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=rsti}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {clears x on reset} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mr4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l13 lab=yr}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vdd}
T {precharges y, not timing critical} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mr5 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=yr}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=xr}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=br}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=vss}
T {fast edge on y} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mr6 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=br}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {equal to the stack above} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mr7 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l25 lab=yr}
C {lab_pin.sym} -20 1000 0 0 {name=l26 lab=xr}
C {lab_pin.sym} 20 970 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l28 lab=vdd}
T {y high while reset} 40 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 1200 0 0 {name=Cwr1 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 1190 0 0 {name=l29 lab=xr}
C {devices/parax_cap.sym} 320 -200 0 0 {name=Cwr2 gnd=vss value=3f m=1}
C {lab_pin.sym} 320 -210 0 0 {name=l30 lab=yr}
T {fb flip-flop} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=Mf1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=l31 lab=af}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=rsti}
C {lab_pin.sym} 660 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 660 -200 0 0 {name=l34 lab=vdd}
T {precharge while input low} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=Mf2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l35 lab=xf}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=fb}
C {lab_pin.sym} 660 -30 0 0 {name=l37 lab=af}
C {lab_pin.sym} 660 0 0 0 {name=l38 lab=vdd}
T {off once the edge arrives} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=Mf3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l39 lab=xf}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=rsti}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l42 lab=vss}
T {clears x on reset} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=Mf4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l43 lab=yf}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=fb}
C {lab_pin.sym} 660 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l46 lab=vdd}
T {precharges y, not timing critical} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=Mf5 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l47 lab=yf}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=xf}
C {lab_pin.sym} 660 630 0 0 {name=l49 lab=bf}
C {lab_pin.sym} 660 600 0 0 {name=l50 lab=vss}
T {fast edge on y} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=Mf6 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l51 lab=bf}
C {lab_pin.sym} 620 800 0 0 {name=l52 lab=fb}
C {lab_pin.sym} 660 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l54 lab=vss}
T {equal to the stack above} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=Mf7 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1030 0 0 {name=l55 lab=yf}
C {lab_pin.sym} 620 1000 0 0 {name=l56 lab=xf}
C {lab_pin.sym} 660 970 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 660 1000 0 0 {name=l58 lab=vdd}
T {y high while reset} 680 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 1200 0 0 {name=Cwf1 gnd=vss value=1f m=1}
C {lab_pin.sym} 640 1190 0 0 {name=l59 lab=xf}
C {devices/parax_cap.sym} 960 -200 0 0 {name=Cwf2 gnd=vss value=3f m=1}
C {lab_pin.sym} 960 -210 0 0 {name=l60 lab=yf}
T {up drivers} 1260 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=Mr8 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 0 {name=l61 lab=qr}
C {lab_pin.sym} 1260 -200 0 0 {name=l62 lab=yr}
C {lab_pin.sym} 1300 -230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1300 -200 0 0 {name=l64 lab=vdd}
T {one stage on the q side} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=Mr9 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l65 lab=qr}
C {lab_pin.sym} 1260 0 0 0 {name=l66 lab=yr}
C {lab_pin.sym} 1300 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l68 lab=vss}
T {near equal edges} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=Mr10 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l69 lab=pr}
C {lab_pin.sym} 1260 200 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1300 230 0 0 {name=l71 lab=yr}
C {lab_pin.sym} 1300 200 0 0 {name=l72 lab=vss}
T {pass gate, delay equal to the inverter} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=Mr11 w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l73 lab=pr}
C {lab_pin.sym} 1260 400 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1300 370 0 0 {name=l75 lab=yr}
C {lab_pin.sym} 1300 400 0 0 {name=l76 lab=vdd}
T {sets the matching delay} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=Mr12 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l77 lab=up}
C {lab_pin.sym} 1260 600 0 0 {name=l78 lab=pr}
C {lab_pin.sym} 1300 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1300 600 0 0 {name=l80 lab=vdd}
T {drives one switch gate} 1320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=Mr13 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l81 lab=up}
C {lab_pin.sym} 1260 800 0 0 {name=l82 lab=pr}
C {lab_pin.sym} 1300 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l84 lab=vss}
T {same ratio as the pmos} 1320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1000 0 0 {name=Mr14 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1030 0 0 {name=l85 lab=upb}
C {lab_pin.sym} 1260 1000 0 0 {name=l86 lab=qr}
C {lab_pin.sym} 1300 970 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1300 1000 0 0 {name=l88 lab=vdd}
T {equal to the other output} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=Mr15 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l89 lab=upb}
C {lab_pin.sym} 1260 1200 0 0 {name=l90 lab=qr}
C {lab_pin.sym} 1300 1230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1300 1200 0 0 {name=l92 lab=vss}
T {equal to the other output} 1320 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 -200 0 0 {name=Cwr3 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 -210 0 0 {name=l93 lab=qr}
C {devices/parax_cap.sym} 1600 0 0 0 {name=Cwr4 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 -10 0 0 {name=l94 lab=pr}
C {devices/parax_cap.sym} 1600 200 0 0 {name=Cwr5 gnd=vss value=5f m=1}
C {lab_pin.sym} 1600 190 0 0 {name=l95 lab=up}
T {to the pump switches} 1640 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 400 0 0 {name=Cwr6 gnd=vss value=5f m=1}
C {lab_pin.sym} 1600 390 0 0 {name=l96 lab=upb}
T {dn drivers} 1900 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -200 0 0 {name=Mf8 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -170 0 0 {name=l97 lab=qf}
C {lab_pin.sym} 1900 -200 0 0 {name=l98 lab=yf}
C {lab_pin.sym} 1940 -230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1940 -200 0 0 {name=l100 lab=vdd}
T {one stage on the q side} 1960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=Mf9 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l101 lab=qf}
C {lab_pin.sym} 1900 0 0 0 {name=l102 lab=yf}
C {lab_pin.sym} 1940 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l104 lab=vss}
T {near equal edges} 1960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=Mf10 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l105 lab=pf}
C {lab_pin.sym} 1900 200 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1940 230 0 0 {name=l107 lab=yf}
C {lab_pin.sym} 1940 200 0 0 {name=l108 lab=vss}
T {pass gate, delay equal to the inverter} 1960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=Mf11 w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 430 0 0 {name=l109 lab=pf}
C {lab_pin.sym} 1900 400 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1940 370 0 0 {name=l111 lab=yf}
C {lab_pin.sym} 1940 400 0 0 {name=l112 lab=vdd}
T {sets the matching delay} 1960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=Mf12 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 630 0 0 {name=l113 lab=dn}
C {lab_pin.sym} 1900 600 0 0 {name=l114 lab=pf}
C {lab_pin.sym} 1940 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1940 600 0 0 {name=l116 lab=vdd}
T {smaller, centres the static phase error} 1960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=Mf13 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 1900 800 0 0 {name=l118 lab=pf}
C {lab_pin.sym} 1940 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1940 800 0 0 {name=l120 lab=vss}
T {same ratio as the pmos} 1960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1000 0 0 {name=Mf14 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1030 0 0 {name=l121 lab=dnb}
C {lab_pin.sym} 1900 1000 0 0 {name=l122 lab=qf}
C {lab_pin.sym} 1940 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1940 1000 0 0 {name=l124 lab=vdd}
T {equal to the other output} 1960 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1200 0 0 {name=Mf15 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 0 {name=l125 lab=dnb}
C {lab_pin.sym} 1900 1200 0 0 {name=l126 lab=qf}
C {lab_pin.sym} 1940 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1940 1200 0 0 {name=l128 lab=vss}
T {equal to the other output} 1960 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2240 -200 0 0 {name=Cwf3 gnd=vss value=2f m=1}
C {lab_pin.sym} 2240 -210 0 0 {name=l129 lab=qf}
C {devices/parax_cap.sym} 2240 0 0 0 {name=Cwf4 gnd=vss value=2f m=1}
C {lab_pin.sym} 2240 -10 0 0 {name=l130 lab=pf}
C {devices/parax_cap.sym} 2240 200 0 0 {name=Cwf5 gnd=vss value=5f m=1}
C {lab_pin.sym} 2240 190 0 0 {name=l131 lab=dn}
T {to the pump switches} 2280 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2240 400 0 0 {name=Cwf6 gnd=vss value=5f m=1}
C {lab_pin.sym} 2240 390 0 0 {name=l132 lab=dnb}
T {reset} 2540 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -200 0 0 {name=Mg1 w=2.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -170 0 0 {name=l133 lab=g1}
C {lab_pin.sym} 2540 -200 0 0 {name=l134 lab=yr}
C {lab_pin.sym} 2580 -230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l136 lab=vdd}
T {rsti = (both outputs high) or rst} 2600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=Mg2 w=2.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 30 0 0 {name=l137 lab=rsti}
C {lab_pin.sym} 2540 0 0 0 {name=l138 lab=yf}
C {lab_pin.sym} 2580 -30 0 0 {name=l139 lab=g1}
C {lab_pin.sym} 2580 0 0 0 {name=l140 lab=vdd}
T {series width sets the reset delay} 2600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 200 0 0 {name=Mg3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 230 0 0 {name=l141 lab=rsti}
C {lab_pin.sym} 2540 200 0 0 {name=l142 lab=rstb}
C {lab_pin.sym} 2580 170 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=l144 lab=vdd}
T {holds reset, not timing critical} 2600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 400 0 0 {name=Mg4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 370 0 0 {name=l145 lab=rsti}
C {lab_pin.sym} 2540 400 0 0 {name=l146 lab=yr}
C {lab_pin.sym} 2580 430 0 0 {name=l147 lab=g2}
C {lab_pin.sym} 2580 400 0 0 {name=l148 lab=vss}
T {releases reset fast} 2600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 600 0 0 {name=Mg5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 570 0 0 {name=l149 lab=rsti}
C {lab_pin.sym} 2540 600 0 0 {name=l150 lab=yf}
C {lab_pin.sym} 2580 630 0 0 {name=l151 lab=g2}
C {lab_pin.sym} 2580 600 0 0 {name=l152 lab=vss}
T {equal to Mg4} 2600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 800 0 0 {name=Mg6 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 770 0 0 {name=l153 lab=g2}
C {lab_pin.sym} 2540 800 0 0 {name=l154 lab=rstb}
C {lab_pin.sym} 2580 830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2580 800 0 0 {name=l156 lab=vss}
T {2x, in series} 2600 740 0 0 0.2 0.2 {}
T {external reset} 2860 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -200 0 0 {name=Mg7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -170 0 0 {name=l157 lab=rstb}
C {lab_pin.sym} 2860 -200 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 2900 -230 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2900 -200 0 0 {name=l160 lab=vdd}
T {not timing critical} 2920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=Mg8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l161 lab=rstb}
C {lab_pin.sym} 2860 0 0 0 {name=l162 lab=rst}
C {lab_pin.sym} 2900 30 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2900 0 0 0 {name=l164 lab=vss}
T {minimum} 2920 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2880 200 0 0 {name=Cw1 gnd=vss value=4f m=1}
C {lab_pin.sym} 2880 190 0 0 {name=l165 lab=rsti}
T {runs to both flip-flops} 2920 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2880 400 0 0 {name=Cw2 gnd=vss value=1f m=1}
C {lab_pin.sym} 2880 390 0 0 {name=l166 lab=rstb}
C {devices/parax_cap.sym} 2880 600 0 0 {name=Cw3 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 2880 590 0 0 {name=l167 lab=g1}
C {devices/parax_cap.sym} 2880 800 0 0 {name=Cw4 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 2880 790 0 0 {name=l168 lab=g2}
