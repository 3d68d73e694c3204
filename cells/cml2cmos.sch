v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {nmos pair on a mirror of ibias, then an ac-coupled self-biased inverter and a buffer} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {tail} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {takes ibias, 20 uA} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=2u l=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {10 units, 200 uA keeps 0.5 V on o at 2.2 GHz, ss -40 C} 40 -60 0 0 0.2 0.2 {}
T {differential stage: both phases} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M3 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l9 lab=d}
C {lab_pin.sym} 300 -200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 340 -170 0 0 {name=l11 lab=t}
C {lab_pin.sym} 340 -200 0 0 {name=l12 lab=vss}
T {about 10 fF on each cmldiv2 output} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M4 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l13 lab=o}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l15 lab=t}
C {lab_pin.sym} 340 0 0 0 {name=l16 lab=vss}
T {equal to m3, equal load on both phases} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M5 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l17 lab=d}
C {lab_pin.sym} 300 200 0 0 {name=l18 lab=d}
C {lab_pin.sym} 340 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l20 lab=vdd}
T {small mirror, pole far above 2 GHz} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M6 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 0 {name=l21 lab=o}
C {lab_pin.sym} 300 400 0 0 {name=l22 lab=d}
C {lab_pin.sym} 340 370 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l24 lab=vdd}
T {o swings from the tail node to near vdd} 360 340 0 0 0.2 0.2 {}
T {recentred on the inverter threshold} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 640 -200 0 0 {name=C1 w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 640 -230 0 0 {name=l25 lab=o}
C {lab_pin.sym} 640 -170 0 0 {name=l26 lab=g}
T {54 fF against about 15 fF on g} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l27 lab=g}
C {lab_pin.sym} 640 30 0 0 {name=l28 lab=o2}
T {about 50k, 2.7 ns with c1} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M7 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=g}
C {lab_pin.sym} 660 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l32 lab=vdd}
T {wide: both devices near threshold at ss, -40 C} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=g}
C {lab_pin.sym} 660 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l36 lab=vss}
T {p/n 2:1 like m9/m10} 680 340 0 0 0.2 0.2 {}
T {buffer} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l37 lab=out}
C {lab_pin.sym} 940 -200 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 980 -230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l40 lab=vdd}
T {drives tspc2 clk, about 9 fF} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l41 lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l42 lab=o2}
C {lab_pin.sym} 980 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=vss}
T {half of m9, equal edges} 1000 -60 0 0 0.2 0.2 {}
T {wire estimates} 1260 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1280 -200 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 -210 0 0 {name=l45 lab=inp}
C {devices/parax_cap.sym} 1280 0 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 -10 0 0 {name=l46 lab=inn}
C {devices/parax_cap.sym} 1280 200 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 190 0 0 {name=l47 lab=t}
C {devices/parax_cap.sym} 1280 400 0 0 {name=Cw4 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 390 0 0 {name=l48 lab=d}
C {devices/parax_cap.sym} 1280 600 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 590 0 0 {name=l49 lab=o}
C {devices/parax_cap.sym} 1280 800 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 790 0 0 {name=l50 lab=g}
C {devices/parax_cap.sym} 1280 1000 0 0 {name=Cw7 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 990 0 0 {name=l51 lab=o2}
C {devices/parax_cap.sym} 1280 1200 0 0 {name=Cw8 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 1190 0 0 {name=l52 lab=out}
C {devices/parax_cap.sym} 1600 -200 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 -210 0 0 {name=l53 lab=ibias}
