v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {bias and tail} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {10 uA in} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {tail 1:1, about 0.1 V saturation} 40 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 200 0 0 {name=Cw1 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 190 0 0 {name=l9 lab=tail}
T {input pair} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M3 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 300 -200 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 340 -170 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 340 -200 0 0 {name=l13 lab=vss}
T {weak inversion for 0.25 vdd at ff} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M4 w=40u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 300 0 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l17 lab=vss}
T {matched to M3} 360 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 200 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 320 190 0 0 {name=l18 lab=inp}
C {devices/parax_cap.sym} 320 400 0 0 {name=Cw3 gnd=vss value=3f m=1}
C {lab_pin.sym} 320 390 0 0 {name=l19 lab=inn}
T {loads} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M5 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=l20 lab=d1}
C {lab_pin.sym} 620 -200 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 660 -230 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 660 -200 0 0 {name=l23 lab=vdd}
T {low vsg keeps 0.75 vdd in range} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M6 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l24 lab=d2}
C {lab_pin.sym} 620 0 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 660 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l27 lab=vdd}
T {matched to M5} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M7 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l28 lab=out}
C {lab_pin.sym} 620 200 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 660 170 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l31 lab=vdd}
T {small gates keep the mirror pole high} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M8 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l32 lab=n3}
C {lab_pin.sym} 620 400 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 660 370 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l35 lab=vdd}
T {matched to M7} 680 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 600 0 0 {name=Cw4 gnd=vss value=3f m=1}
C {lab_pin.sym} 640 590 0 0 {name=l36 lab=d1}
C {devices/parax_cap.sym} 640 800 0 0 {name=Cw5 gnd=vss value=3f m=1}
C {lab_pin.sym} 640 790 0 0 {name=l37 lab=d2}
T {output mirror} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=M9 w=3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 940 -200 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 980 -170 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 980 -200 0 0 {name=l41 lab=vss}
T {long l, nmos ro is poor} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M10 w=3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l42 lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l43 lab=n3}
C {lab_pin.sym} 980 30 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l45 lab=vss}
T {matched to M9} 1000 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 200 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 960 190 0 0 {name=l46 lab=n3}
C {devices/parax_cap.sym} 960 400 0 0 {name=Cw7 gnd=vss value=3f m=1}
C {lab_pin.sym} 960 390 0 0 {name=l47 lab=out}
