v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {push-pull first stage on ibias, then an ac-coupled self-biased inverter and a buffer} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {first stage: both gates ac-coupled from inn} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=inn}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=gn}
T {54 ff against about 10 ff on gn} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=gn}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=ibias}
T {about 50k, gn rests at the diode voltage} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 w=7e-6 l=7e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=gp}
T {74 ff against about 20 ff on gp} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R2 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=o}
T {about 50k, m1 a diode at dc} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=vss}
T {takes ibias, 20 ua} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M2 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l13 lab=o}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 20 770 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l16 lab=vdd}
T {carries the current of m3} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l17 lab=o}
C {lab_pin.sym} -20 1000 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 20 1030 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l20 lab=vss}
T {3x m1, 60 ua at every corner} 40 940 0 0 0.2 0.2 {}
T {second stage: recentred on its own threshold} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=C3 w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l21 lab=o}
C {lab_pin.sym} 320 -170 0 0 {name=l22 lab=g2}
T {54 ff} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R3 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l23 lab=g2}
C {lab_pin.sym} 320 30 0 0 {name=l24 lab=o2}
T {about 50k} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l25 lab=o2}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=g2}
C {lab_pin.sym} 340 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=vdd}
T {self-biased at its threshold} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 300 400 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 340 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 400 0 0 {name=l32 lab=vss}
T {p/n 2:1 like m6/m7} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M6 w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l33 lab=out}
C {lab_pin.sym} 300 600 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 340 570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l36 lab=vdd}
T {drives tspc2 clk, about 9 ff} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M7 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l37 lab=out}
C {lab_pin.sym} 300 800 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 340 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l40 lab=vss}
T {half of m6, equal edges} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1000 0 0 {name=C4 w=4.3e-6 l=4.3e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 320 1030 0 0 {name=l42 lab=vss}
T {dummy, matches the 31 ff on inn} 360 940 0 0 0.2 0.2 {}
T {wire estimates} 620 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 640 -200 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 640 -210 0 0 {name=l43 lab=inp}
C {devices/parax_cap.sym} 640 0 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 640 -10 0 0 {name=l44 lab=inn}
C {devices/parax_cap.sym} 640 200 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 640 190 0 0 {name=l45 lab=gn}
C {devices/parax_cap.sym} 640 400 0 0 {name=Cw4 gnd=vss value=2f m=1}
C {lab_pin.sym} 640 390 0 0 {name=l46 lab=gp}
C {devices/parax_cap.sym} 640 600 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 640 590 0 0 {name=l47 lab=o}
C {devices/parax_cap.sym} 640 800 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 640 790 0 0 {name=l48 lab=g2}
C {devices/parax_cap.sym} 640 1000 0 0 {name=Cw7 gnd=vss value=2f m=1}
C {lab_pin.sym} 640 990 0 0 {name=l49 lab=o2}
C {devices/parax_cap.sym} 640 1200 0 0 {name=Cw8 gnd=vss value=3f m=1}
C {lab_pin.sym} 640 1190 0 0 {name=l50 lab=out}
C {devices/parax_cap.sym} 960 -200 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 960 -210 0 0 {name=l51 lab=ibias}
