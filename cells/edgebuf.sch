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
T {third inverter} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=m2}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {fanout of 2, sharp edge at mid} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=m2}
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
T {input inverter} -1000 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 -200 0 0 {name=M5 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -960 -170 0 0 {name=l20 lab=m1}
C {lab_pin.sym} -1000 -200 0 0 {name=l21 lab=in}
C {lab_pin.sym} -960 -230 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -960 -200 0 0 {name=l23 lab=vdd}
T {small input, so the divider's edge stays sharp} -940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 0 0 0 {name=M6 w=1.25u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -960 -30 0 0 {name=l24 lab=m1}
C {lab_pin.sym} -1000 0 0 0 {name=l25 lab=in}
C {lab_pin.sym} -960 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -960 0 0 0 {name=l27 lab=vss}
T {four stages regenerate a slow edge to the same rise as a fast one} -940 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -980 400 0 0 {name=Cw4 gnd=vss value=1f m=1}
C {lab_pin.sym} -980 390 0 0 {name=l28 lab=m1}
T {second inverter} -640 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -200 0 0 {name=M7 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -170 0 0 {name=l29 lab=m2}
C {lab_pin.sym} -640 -200 0 0 {name=l30 lab=m1}
C {lab_pin.sym} -600 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -600 -200 0 0 {name=l32 lab=vdd}
T {taper of 2} -580 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 0 0 0 {name=M8 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -30 0 0 {name=l33 lab=m2}
C {lab_pin.sym} -640 0 0 0 {name=l34 lab=m1}
C {lab_pin.sym} -600 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -600 0 0 0 {name=l36 lab=vss}
T {rise near fall} -580 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -620 400 0 0 {name=Cw5 gnd=vss value=1f m=1}
C {lab_pin.sym} -620 390 0 0 {name=l37 lab=m2}
