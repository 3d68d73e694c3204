v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
T {input inverter} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {fanout of 2, sharp edge at mid} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {near equal rise and fall} 40 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 200 0 0 {name=Cw1 gnd=vss value=2f m=1}
C {lab_pin.sym} 0 190 0 0 {name=l9 lab=in}
T {input wire} 40 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 400 0 0 {name=Cw2 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 390 0 0 {name=l10 lab=mid}
T {inside gate} 40 340 0 0 0.2 0.2 {}
T {output inverter} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M3 w=24u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l11 lab=out}
C {lab_pin.sym} 300 -200 0 0 {name=l12 lab=mid}
C {lab_pin.sym} 340 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l14 lab=vdd}
T {30 fF in 35 ps at ss} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M4 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l15 lab=out}
C {lab_pin.sym} 300 0 0 0 {name=l16 lab=mid}
C {lab_pin.sym} 340 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l18 lab=vss}
T {pmos 2.4x for equal edges} 360 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 200 0 0 {name=Cw3 gnd=vss value=3f m=1}
C {lab_pin.sym} 320 190 0 0 {name=l19 lab=out}
T {to the branch point} 360 140 0 0 0.2 0.2 {}
