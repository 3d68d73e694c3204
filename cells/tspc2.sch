v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
T {stage 1: p-latch} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {in series with m2, same size} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {2-stack pulls a up in half a cycle} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=q}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {small, keeps the load on q light} 40 140 0 0 0.2 0.2 {}
T {stage 2: precharge} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l13 lab=b}
C {lab_pin.sym} 300 -200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 340 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l16 lab=vdd}
T {precharges b in half a 1.9 ghz cycle} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 300 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 340 30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 340 0 0 0 {name=l20 lab=vss}
T {2-stack discharges fast} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 300 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 340 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l24 lab=vss}
T {2-stack discharges fast} 360 140 0 0 0.2 0.2 {}
T {stage 3: n-latch} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M7 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=l25 lab=q}
C {lab_pin.sym} 620 -200 0 0 {name=l26 lab=b}
C {lab_pin.sym} 660 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 660 -200 0 0 {name=l28 lab=vdd}
T {drives q, feedback and buffer} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M8 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l29 lab=q}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 660 30 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 660 0 0 0 {name=l32 lab=vss}
T {2-stack discharges fast} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M9 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 660 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l36 lab=vss}
T {2-stack discharges fast} 680 140 0 0 0.2 0.2 {}
T {output buffers} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 940 -200 0 0 {name=l38 lab=q}
C {lab_pin.sym} 980 -230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l40 lab=vdd}
T {small, isolates q} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l41 lab=outb}
C {lab_pin.sym} 940 0 0 0 {name=l42 lab=q}
C {lab_pin.sym} 980 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=vss}
T {0.6 of m10, equal edges} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=out}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=outb}
C {lab_pin.sym} 980 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=vdd}
T {drives next clk, about 6 ff} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M13 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l49 lab=out}
C {lab_pin.sym} 940 400 0 0 {name=l50 lab=outb}
C {lab_pin.sym} 980 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l52 lab=vss}
T {0.6 of m12, equal edges} 1000 340 0 0 0.2 0.2 {}
T {wire estimates} 1260 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1280 -200 0 0 {name=Cw1 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 -210 0 0 {name=l53 lab=n1}
C {devices/parax_cap.sym} 1280 0 0 0 {name=Cw2 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 -10 0 0 {name=l54 lab=a}
C {devices/parax_cap.sym} 1280 200 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 190 0 0 {name=l55 lab=b}
C {devices/parax_cap.sym} 1280 400 0 0 {name=Cw4 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 390 0 0 {name=l56 lab=n2}
C {devices/parax_cap.sym} 1280 600 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 590 0 0 {name=l57 lab=q}
C {devices/parax_cap.sym} 1280 800 0 0 {name=Cw6 gnd=vss value=1f m=1}
C {lab_pin.sym} 1280 790 0 0 {name=l58 lab=n3}
C {devices/parax_cap.sym} 1280 1000 0 0 {name=Cw7 gnd=vss value=2f m=1}
C {lab_pin.sym} 1280 990 0 0 {name=l59 lab=outb}
C {devices/parax_cap.sym} 1280 1200 0 0 {name=Cw8 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 1190 0 0 {name=l60 lab=out}
C {devices/parax_cap.sym} 1600 -200 0 0 {name=Cw9 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 -210 0 0 {name=l61 lab=clk}
