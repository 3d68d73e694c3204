v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=cal}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=en}
C {opin.sym} -400 -140 0 0 {name=p5 lab=ref_out}
C {opin.sym} -400 -100 0 0 {name=p6 lab=sig_out}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
T {input gates, equal load on ref and fb, held high when en is low} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=rn}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {precharges the node, no en device} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=rn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=rf}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {stack of two, 1u equivalent} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=rf}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {foot, off when idle} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l13 lab=fn}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vdd}
T {precharges the node, no en device} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=fn}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=ff}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=vss}
T {stack of two, 1u equivalent} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=ff}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {foot, off when idle} 40 740 0 0 0.2 0.2 {}
T {calibration mux and its matched dummy} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M7 w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l25 lab=calb}
C {lab_pin.sym} 300 -200 0 0 {name=l26 lab=cal}
C {lab_pin.sym} 340 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l28 lab=vdd}
T {holds calb stiff against the pass kick} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M8 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l29 lab=calb}
C {lab_pin.sym} 300 0 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 340 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l32 lab=vss}
T {long, its channel decouples cal when high} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l33 lab=fn}
C {lab_pin.sym} 300 200 0 0 {name=l34 lab=calb}
C {lab_pin.sym} 340 230 0 0 {name=l35 lab=sn}
C {lab_pin.sym} 340 200 0 0 {name=l36 lab=vss}
T {fb in normal use} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l37 lab=rn}
C {lab_pin.sym} 300 400 0 0 {name=l38 lab=cal_gate}
C {lab_pin.sym} 340 430 0 0 {name=l39 lab=sn}
C {lab_pin.sym} 340 400 0 0 {name=l40 lab=vss}
T {ref in calibration} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M11 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l41 lab=rn}
C {lab_pin.sym} 300 600 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 340 630 0 0 {name=l43 lab=dn}
C {lab_pin.sym} 340 600 0 0 {name=l44 lab=vss}
T {always on, matches the sig pass} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=M12 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l45 lab=fn}
C {lab_pin.sym} 300 800 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 340 830 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 340 800 0 0 {name=l48 lab=vss}
T {always off, matches the sig dummy} 360 740 0 0 0.2 0.2 {}
T {keepers restore the high level that the passes lose} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M13 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 620 -200 0 0 {name=l50 lab=sig_out}
C {lab_pin.sym} 660 -230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 660 -200 0 0 {name=l52 lab=vdd}
T {weak keeper} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M14 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l53 lab=dn}
C {lab_pin.sym} 620 0 0 0 {name=l54 lab=ref_out}
C {lab_pin.sym} 660 -30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l56 lab=vdd}
T {weak keeper} 680 -60 0 0 0.2 0.2 {}
T {output inverters} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M15 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l57 lab=sig_out}
C {lab_pin.sym} 940 -200 0 0 {name=l58 lab=sn}
C {lab_pin.sym} 980 -230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l60 lab=vdd}
T {tap rise into one cell input} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l61 lab=sig_out}
C {lab_pin.sym} 940 0 0 0 {name=l62 lab=sn}
C {lab_pin.sym} 980 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l64 lab=vss}
T {holds the output low when idle} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M17 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l65 lab=ref_out}
C {lab_pin.sym} 940 200 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 980 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l68 lab=vdd}
T {tap rise into one cell input} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l69 lab=ref_out}
C {lab_pin.sym} 940 400 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 980 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l72 lab=vss}
T {holds the output low when idle} 1000 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 600 0 0 {name=C1 gnd=vss value=3f m=1}
C {lab_pin.sym} 960 590 0 0 {name=l73 lab=rn}
T {to both passes} 1000 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 800 0 0 {name=C2 gnd=vss value=3f m=1}
C {lab_pin.sym} 960 790 0 0 {name=l74 lab=fn}
T {to both passes} 1000 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 1000 0 0 {name=C3 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 960 990 0 0 {name=l75 lab=rf}
T {inside the stack} 1000 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 960 1200 0 0 {name=C4 gnd=vss value=0.5f m=1}
C {lab_pin.sym} 960 1190 0 0 {name=l76 lab=ff}
T {inside the stack} 1000 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 -200 0 0 {name=C5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 -210 0 0 {name=l77 lab=calb}
T {to the sig passes} 1320 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 0 0 0 {name=C6 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 -10 0 0 {name=l78 lab=sn}
T {mux node} 1320 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 200 0 0 {name=C7 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 190 0 0 {name=l79 lab=dn}
T {mux node} 1320 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 400 0 0 {name=C8 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 390 0 0 {name=l80 lab=ref_out}
T {route to the first cell} 1320 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 600 0 0 {name=C9 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 590 0 0 {name=l81 lab=sig_out}
T {route to the first cell} 1320 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 800 0 0 {name=C10 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 790 0 0 {name=l82 lab=cal}
T {static control} 1320 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1000 0 0 {name=C11 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 990 0 0 {name=l83 lab=en}
T {to both feet} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=M19 w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1030 0 0 {name=l84 lab=cal_gate}
C {lab_pin.sym} 300 1000 0 0 {name=l85 lab=calb}
C {lab_pin.sym} 340 970 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 340 1000 0 0 {name=l87 lab=vdd}
T {calibration pass gate, held here as calb is, not by the cal driver} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=M20 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l88 lab=cal_gate}
C {lab_pin.sym} 300 1200 0 0 {name=l89 lab=calb}
C {lab_pin.sym} 340 1230 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 340 1200 0 0 {name=l91 lab=vss}
T {as the calb inverter's} 360 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1200 0 0 {name=C12 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 1190 0 0 {name=l92 lab=cal_gate}
T {to the calibration pass} 1320 1140 0 0 0.2 0.2 {}
