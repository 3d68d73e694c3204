v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=itail}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {cross-coupled pair} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 w=128u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {start-up margin 1.3 at ss, 125 c, code 31} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=128u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {diode for 100 uA in} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M4 w=2u l=0.5u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=tailg}
C {lab_pin.sym} 340 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l16 lab=vss}
T {21x unit, swing 0.47 V at ff, -40 c} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R1 w=0.5e-6 l=39.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=itail}
C {lab_pin.sym} 320 230 0 0 {name=l18 lab=tailg}
T {tail gate noise filter} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=C1 w=25.77u l=25.77u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l19 lab=tailg}
C {lab_pin.sym} 320 430 0 0 {name=l20 lab=vss}
T {1 pF, corner 8 MHz} 360 340 0 0 0.2 0.2 {}
T {wire loads} 620 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 640 -200 0 0 {name=Cw1 gnd=vss value=8f m=1}
C {lab_pin.sym} 640 -210 0 0 {name=l21 lab=outp}
T {tank run, 40 um} 680 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 0 0 0 {name=Cw2 gnd=vss value=8f m=1}
C {lab_pin.sym} 640 -10 0 0 {name=l22 lab=outn}
T {tank run, 40 um} 680 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 200 0 0 {name=Cw3 gnd=vss value=3f m=1}
C {lab_pin.sym} 640 190 0 0 {name=l23 lab=tail}
T {common source} 680 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 400 0 0 {name=Cw4 gnd=vss value=3f m=1}
C {lab_pin.sym} 640 390 0 0 {name=l24 lab=itail}
T {bias input} 680 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 640 600 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 640 590 0 0 {name=l25 lab=tailg}
T {tail gate} 680 540 0 0 0.2 0.2 {}
