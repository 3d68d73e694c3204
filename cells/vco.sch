v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=itail}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=band4}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=band0}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vss}
T {cross-coupled pair} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 w=384u l=0.13u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {2.5 uA/um at code 0, margin over 2 at ss, 125 c, code 31} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=384u l=0.13u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {matched to m1} 40 -60 0 0 0.2 0.2 {}
T {tail mirror} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l9 lab=itail}
C {lab_pin.sym} 300 -200 0 0 {name=l10 lab=itail}
C {lab_pin.sym} 340 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l12 lab=vss}
T {diode for 100 uA in, one unit} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M4 w=2u l=0.5u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=tailg}
C {lab_pin.sym} 340 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l16 lab=vss}
T {19 units at code 0, swing 0.45 V at ff, -40 c} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R1 w=0.5e-6 l=39.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=itail}
C {lab_pin.sym} 320 230 0 0 {name=l18 lab=tailg}
T {tail gate noise filter} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=C1 w=25.77u l=25.77u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l19 lab=tailg}
C {lab_pin.sym} 320 430 0 0 {name=l20 lab=vss}
T {1 pF, corner 8 MHz} 360 340 0 0 0.2 0.2 {}
T {band segments, 0.27 unit a code} 620 -340 0 0 0.3 0.3 {}
T {band switches} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M5 w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l21 lab=seg0}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=tailg}
C {lab_pin.sym} 660 -170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 660 -200 0 0 {name=l24 lab=vss}
T {one 0.6 um finger, 27 uA at tt} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 940 -200 0 0 {name=l26 lab=band0}
C {lab_pin.sym} 980 -170 0 0 {name=l27 lab=seg0}
C {lab_pin.sym} 980 -200 0 0 {name=l28 lab=vss}
T {switch, cascodes its segment at 0.5 V} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M7 w=0.6u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l29 lab=seg1}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=tailg}
C {lab_pin.sym} 660 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l32 lab=vss}
T {two fingers for band1} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l34 lab=band1}
C {lab_pin.sym} 980 30 0 0 {name=l35 lab=seg1}
C {lab_pin.sym} 980 0 0 0 {name=l36 lab=vss}
T {switch, cascodes its segment at 0.5 V} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M9 w=0.6u l=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l37 lab=seg2}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=tailg}
C {lab_pin.sym} 660 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l40 lab=vss}
T {four fingers for band2} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M10 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 940 200 0 0 {name=l42 lab=band2}
C {lab_pin.sym} 980 230 0 0 {name=l43 lab=seg2}
C {lab_pin.sym} 980 200 0 0 {name=l44 lab=vss}
T {switch, cascodes its segment at 0.5 V} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M11 w=0.6u l=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l45 lab=seg3}
C {lab_pin.sym} 620 400 0 0 {name=l46 lab=tailg}
C {lab_pin.sym} 660 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l48 lab=vss}
T {eight fingers for band3} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M12 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 940 400 0 0 {name=l50 lab=band3}
C {lab_pin.sym} 980 430 0 0 {name=l51 lab=seg3}
C {lab_pin.sym} 980 400 0 0 {name=l52 lab=vss}
T {switch, cascodes its segment at 0.5 V} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=M13 w=0.6u l=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l53 lab=seg4}
C {lab_pin.sym} 620 600 0 0 {name=l54 lab=tailg}
C {lab_pin.sym} 660 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l56 lab=vss}
T {16 fingers for band4, 27.3 units in all at code 31} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=M14 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 940 600 0 0 {name=l58 lab=band4}
C {lab_pin.sym} 980 630 0 0 {name=l59 lab=seg4}
C {lab_pin.sym} 980 600 0 0 {name=l60 lab=vss}
T {switch, cascodes its segment at 0.5 V} 1000 540 0 0 0.2 0.2 {}
T {wire loads} 1260 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1280 -200 0 0 {name=Cw1 gnd=vss value=10f m=1}
C {lab_pin.sym} 1280 -210 0 0 {name=l61 lab=outp}
T {tank run, 50 um} 1320 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 0 0 0 {name=Cw2 gnd=vss value=10f m=1}
C {lab_pin.sym} 1280 -10 0 0 {name=l62 lab=outn}
T {tank run, 50 um} 1320 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 200 0 0 {name=Cw3 gnd=vss value=6f m=1}
C {lab_pin.sym} 1280 190 0 0 {name=l63 lab=tail}
T {common source and switches} 1320 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 400 0 0 {name=Cw4 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 390 0 0 {name=l64 lab=itail}
T {bias input} 1320 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 600 0 0 {name=Cw5 gnd=vss value=4f m=1}
C {lab_pin.sym} 1280 590 0 0 {name=l65 lab=tailg}
T {tail gate to the segments} 1320 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 800 0 0 {name=Cw6 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 790 0 0 {name=l66 lab=seg0}
T {segment drain} 1320 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1000 0 0 {name=Cw7 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 990 0 0 {name=l67 lab=seg1}
T {segment drain} 1320 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1200 0 0 {name=Cw8 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 1190 0 0 {name=l68 lab=seg2}
T {segment drain} 1320 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1400 0 0 {name=Cw9 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 1390 0 0 {name=l69 lab=seg3}
T {segment drain} 1320 1340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1600 0 0 {name=Cw10 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 1590 0 0 {name=l70 lab=seg4}
T {segment drain} 1320 1540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1800 0 0 {name=Cw11 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 1790 0 0 {name=l71 lab=band0}
T {band line} 1320 1740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 2000 0 0 {name=Cw12 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 1990 0 0 {name=l72 lab=band1}
T {band line} 1320 1940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 2200 0 0 {name=Cw13 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 2190 0 0 {name=l73 lab=band2}
T {band line} 1320 2140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 2400 0 0 {name=Cw14 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 2390 0 0 {name=l74 lab=band3}
T {band line} 1320 2340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 2600 0 0 {name=Cw15 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 2590 0 0 {name=l75 lab=band4}
T {band line} 1320 2540 0 0 0.2 0.2 {}
