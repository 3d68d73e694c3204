v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
T {dummy cell input} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {same gate as a cell's first stage} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {same gate as a cell's first stage} 40 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 200 0 0 {name=Cw1 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 190 0 0 {name=l9 lab=out}
T {inside the gate} 40 140 0 0 0.2 0.2 {}
