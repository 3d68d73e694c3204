v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
T {clock coupling from the tank} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=ckp}
T {150 fF, finding 6} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=ckn}
T {150 fF, finding 6} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=0.5e-6 l=29.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=ckp}
T {15k gate bias} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R2 w=0.5e-6 l=29.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=ckn}
T {15k gate bias} 40 340 0 0 0.2 0.2 {}
T {tail mirror} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M1 w=25u l=0.5u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 300 -200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 340 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l12 lab=vss}
T {two units take the 100 uA in, long against the tail's low vds} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 w=25u l=0.5u ng=4 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l13 lab=tm}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 340 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l16 lab=vss}
T {5 units, 250 uA per latch} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M3 w=25u l=0.5u ng=4 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l17 lab=ts}
C {lab_pin.sym} 300 200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 340 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l20 lab=vss}
T {5 units, 250 uA per latch} 360 140 0 0 0.2 0.2 {}
T {master latch} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=MM1 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l21 lab=mt}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=ckn}
C {lab_pin.sym} 660 -170 0 0 {name=l23 lab=tm}
C {lab_pin.sym} 660 -200 0 0 {name=l24 lab=vss}
T {wide for low vgs, tail headroom at vcm} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MM2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l25 lab=mh}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=ckp}
C {lab_pin.sym} 660 30 0 0 {name=l27 lab=tm}
C {lab_pin.sym} 660 0 0 0 {name=l28 lab=vss}
T {wide for low vgs, tail headroom at vcm} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MM3 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l29 lab=mn}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 660 230 0 0 {name=l31 lab=mt}
C {lab_pin.sym} 660 200 0 0 {name=l32 lab=vss}
T {wide for clock vds margin} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MM4 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l33 lab=mp}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 660 430 0 0 {name=l35 lab=mt}
C {lab_pin.sym} 660 400 0 0 {name=l36 lab=vss}
T {wide for clock vds margin} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MM5 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l37 lab=mn}
C {lab_pin.sym} 620 600 0 0 {name=l38 lab=mp}
C {lab_pin.sym} 660 630 0 0 {name=l39 lab=mh}
C {lab_pin.sym} 660 600 0 0 {name=l40 lab=vss}
T {regenerates at 125 c} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MM6 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 770 0 0 {name=l41 lab=mp}
C {lab_pin.sym} 620 800 0 0 {name=l42 lab=mn}
C {lab_pin.sym} 660 830 0 0 {name=l43 lab=mh}
C {lab_pin.sym} 660 800 0 0 {name=l44 lab=vss}
T {regenerates at 125 c} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=RM1 w=1e-6 l=5.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 640 1030 0 0 {name=l46 lab=mp}
T {1600 ohm, 0.4 V at 250 uA; 2.7k lost the swing at 1.6 GHz} 680 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1200 0 0 {name=RM2 w=1e-6 l=5.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 640 1230 0 0 {name=l48 lab=mn}
T {1600 ohm, 0.4 V at 250 uA; 2.7k lost the swing at 1.6 GHz} 680 1140 0 0 0.2 0.2 {}
T {slave latch} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=MS1 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l49 lab=st}
C {lab_pin.sym} 940 -200 0 0 {name=l50 lab=ckp}
C {lab_pin.sym} 980 -170 0 0 {name=l51 lab=ts}
C {lab_pin.sym} 980 -200 0 0 {name=l52 lab=vss}
T {wide for low vgs, tail headroom at vcm} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MS2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l53 lab=sh}
C {lab_pin.sym} 940 0 0 0 {name=l54 lab=ckn}
C {lab_pin.sym} 980 30 0 0 {name=l55 lab=ts}
C {lab_pin.sym} 980 0 0 0 {name=l56 lab=vss}
T {wide for low vgs, tail headroom at vcm} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MS3 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 940 200 0 0 {name=l58 lab=mp}
C {lab_pin.sym} 980 230 0 0 {name=l59 lab=st}
C {lab_pin.sym} 980 200 0 0 {name=l60 lab=vss}
T {wide for clock vds margin} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MS4 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 940 400 0 0 {name=l62 lab=mn}
C {lab_pin.sym} 980 430 0 0 {name=l63 lab=st}
C {lab_pin.sym} 980 400 0 0 {name=l64 lab=vss}
T {wide for clock vds margin} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MS5 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 940 600 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 980 630 0 0 {name=l67 lab=sh}
C {lab_pin.sym} 980 600 0 0 {name=l68 lab=vss}
T {regenerates at 125 c} 1000 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MS6 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 940 800 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 980 830 0 0 {name=l71 lab=sh}
C {lab_pin.sym} 980 800 0 0 {name=l72 lab=vss}
T {regenerates at 125 c} 1000 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1000 0 0 {name=RS1 w=1e-6 l=5.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 970 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 960 1030 0 0 {name=l74 lab=outp}
T {1600 ohm, 0.4 V at 250 uA; 2.7k lost the swing at 1.6 GHz} 1000 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=RS2 w=1e-6 l=5.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 960 1230 0 0 {name=l76 lab=outn}
T {1600 ohm, 0.4 V at 250 uA; 2.7k lost the swing at 1.6 GHz} 1000 1140 0 0 0.2 0.2 {}
T {wire loads} 1260 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1280 -200 0 0 {name=Cw1 gnd=vss value=4f m=1}
C {lab_pin.sym} 1280 -210 0 0 {name=l77 lab=ckp}
T {clock gate run} 1320 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 0 0 0 {name=Cw2 gnd=vss value=4f m=1}
C {lab_pin.sym} 1280 -10 0 0 {name=l78 lab=ckn}
T {clock gate run} 1320 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 200 0 0 {name=Cw3 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 190 0 0 {name=l79 lab=inp}
T {tap from the tank} 1320 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 400 0 0 {name=Cw4 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 390 0 0 {name=l80 lab=inn}
T {tap from the tank} 1320 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 600 0 0 {name=Cw5 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 590 0 0 {name=l81 lab=mp}
T {latch to latch} 1320 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 800 0 0 {name=Cw6 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 790 0 0 {name=l82 lab=mn}
T {latch to latch} 1320 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1000 0 0 {name=Cw7 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 990 0 0 {name=l83 lab=outp}
T {latch to latch} 1320 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1280 1200 0 0 {name=Cw8 gnd=vss value=3f m=1}
C {lab_pin.sym} 1280 1190 0 0 {name=l84 lab=outn}
T {latch to latch} 1320 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 -200 0 0 {name=Cw9 gnd=vss value=1f m=1}
C {lab_pin.sym} 1600 -210 0 0 {name=l85 lab=mt}
T {inside the latch} 1640 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 0 0 0 {name=Cw10 gnd=vss value=1f m=1}
C {lab_pin.sym} 1600 -10 0 0 {name=l86 lab=mh}
T {inside the latch} 1640 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 200 0 0 {name=Cw11 gnd=vss value=1f m=1}
C {lab_pin.sym} 1600 190 0 0 {name=l87 lab=st}
T {inside the latch} 1640 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 400 0 0 {name=Cw12 gnd=vss value=1f m=1}
C {lab_pin.sym} 1600 390 0 0 {name=l88 lab=sh}
T {inside the latch} 1640 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 600 0 0 {name=Cw13 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l89 lab=tm}
T {tail} 1640 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 800 0 0 {name=Cw14 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 790 0 0 {name=l90 lab=ts}
T {tail} 1640 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 1000 0 0 {name=Cw15 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 990 0 0 {name=l91 lab=ibias}
T {bias input} 1640 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 1200 0 0 {name=Cw16 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 1190 0 0 {name=l92 lab=vcm}
T {bias input} 1640 1140 0 0 0.2 0.2 {}
