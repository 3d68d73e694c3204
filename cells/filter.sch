v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {no C2 is drawn: the control node's own 0.55 pF (varactors, pump op-amp inputs) is the C2} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=vpre}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pre_en}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=pre_enb}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {loop filter} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=vz}
T {19.5k for 4 MHz with the measured kvco and icp} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=73e-6 l=73e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=vz}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
T {8.0 pF, zero a factor 3.9 below fc} 40 -60 0 0 0.2 0.2 {}
T {preset gate} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 300 -200 0 0 {name=l6 lab=pre_en}
C {lab_pin.sym} 340 -170 0 0 {name=l7 lab=vpre}
C {lab_pin.sym} 340 -200 0 0 {name=l8 lab=vss}
T {about 2k, small leakage} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=pre_enb}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=vpre}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
T {well on vdd, so no junction opens above vpre} 360 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 200 0 0 {name=Cw1 gnd=vss value=10f m=1}
C {lab_pin.sym} 320 190 0 0 {name=l13 lab=vz}
T {across the capacitor} 360 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 400 0 0 {name=Cw2 gnd=vss value=5f m=1}
C {lab_pin.sym} 320 390 0 0 {name=l14 lab=vpre}
