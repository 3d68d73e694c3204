v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -180 0 0 {name=p4 lab=clk_out}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {coupling from the tank} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=gp}
T {150 fF, finding 6} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=gn}
T {150 fF, finding 6} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=0.5e-6 l=29.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=gp}
T {15k gate bias} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R2 w=0.5e-6 l=29.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=gn}
T {15k gate bias} 40 340 0 0 0.2 0.2 {}
T {cml buffer} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M1 w=15u l=0.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 300 -200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 340 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l12 lab=vss}
T {diode for 100 uA in} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 w=15u l=0.3u ng=4 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l13 lab=tb}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 340 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l16 lab=vss}
T {6x unit} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M3 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l17 lab=bn}
C {lab_pin.sym} 300 200 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 340 230 0 0 {name=l19 lab=tb}
C {lab_pin.sym} 340 200 0 0 {name=l20 lab=vss}
T {full steering at 0.2 V input} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M4 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l21 lab=bp}
C {lab_pin.sym} 300 400 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 340 430 0 0 {name=l23 lab=tb}
C {lab_pin.sym} 340 400 0 0 {name=l24 lab=vss}
T {full steering at 0.2 V input} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R3 w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l26 lab=bp}
T {1200 ohm load} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 800 0 0 {name=R4 w=1e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 770 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 320 830 0 0 {name=l28 lab=bn}
T {1200 ohm load} 360 740 0 0 0.2 0.2 {}
T {cml to cmos, differential to single-ended} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M5 w=15u l=0.3u ng=4 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l29 lab=to}
C {lab_pin.sym} 620 -200 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 660 -170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 660 -200 0 0 {name=l32 lab=vss}
T {5x unit} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M6 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l33 lab=oa}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 660 30 0 0 {name=l35 lab=to}
C {lab_pin.sym} 660 0 0 0 {name=l36 lab=vss}
T {slews 1 V in 40 ps} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M7 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l37 lab=om}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=bn}
C {lab_pin.sym} 660 230 0 0 {name=l39 lab=to}
C {lab_pin.sym} 660 200 0 0 {name=l40 lab=vss}
T {slews 1 V in 40 ps} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M8 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l41 lab=om}
C {lab_pin.sym} 620 400 0 0 {name=l42 lab=om}
C {lab_pin.sym} 660 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l44 lab=vdd}
T {small mirror, pole near 20 GHz} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M9 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l45 lab=oa}
C {lab_pin.sym} 620 600 0 0 {name=l46 lab=om}
C {lab_pin.sym} 660 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l48 lab=vdd}
T {small mirror, pole near 20 GHz} 680 540 0 0 0.2 0.2 {}
T {self-biased inverter centres the threshold} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 960 -200 0 0 {name=C3 w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 -230 0 0 {name=l49 lab=oa}
C {lab_pin.sym} 960 -170 0 0 {name=l50 lab=xa}
T {ac coupling} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R5 w=0.5e-6 l=58.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l51 lab=ya}
C {lab_pin.sym} 960 30 0 0 {name=l52 lab=xa}
T {bias at the switching point} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M10 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l53 lab=ya}
C {lab_pin.sym} 940 200 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 980 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l56 lab=vss}
T {p/n 2 for mid-rail switching} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=M11 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l57 lab=ya}
C {lab_pin.sym} 940 400 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 980 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l60 lab=vdd}
T {p/n 2 for mid-rail switching} 1000 340 0 0 0.2 0.2 {}
T {drivers} 1260 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=M12 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l61 lab=za}
C {lab_pin.sym} 1260 -200 0 0 {name=l62 lab=ya}
C {lab_pin.sym} 1300 -170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1300 -200 0 0 {name=l64 lab=vss}
T {fan-out 3} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M13 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l65 lab=za}
C {lab_pin.sym} 1260 0 0 0 {name=l66 lab=ya}
C {lab_pin.sym} 1300 -30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l68 lab=vdd}
T {fan-out 3} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M14 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l69 lab=clk_out}
C {lab_pin.sym} 1260 200 0 0 {name=l70 lab=za}
C {lab_pin.sym} 1300 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l72 lab=vss}
T {100 fF at 3.2 GHz} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=M15 w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l73 lab=clk_out}
C {lab_pin.sym} 1260 400 0 0 {name=l74 lab=za}
C {lab_pin.sym} 1300 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1300 400 0 0 {name=l76 lab=vdd}
T {100 fF at 3.2 GHz} 1320 340 0 0 0.2 0.2 {}
T {wire loads} 1580 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 1600 -200 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 -210 0 0 {name=l77 lab=inp}
T {tap from the tank} 1640 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 0 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 -10 0 0 {name=l78 lab=inn}
T {tap from the tank} 1640 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 200 0 0 {name=Cw3 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 190 0 0 {name=l79 lab=gp}
T {gate run} 1640 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 400 0 0 {name=Cw4 gnd=vss value=3f m=1}
C {lab_pin.sym} 1600 390 0 0 {name=l80 lab=gn}
T {gate run} 1640 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 600 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l81 lab=tb}
T {tail} 1640 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 800 0 0 {name=Cw6 gnd=vss value=4f m=1}
C {lab_pin.sym} 1600 790 0 0 {name=l82 lab=bp}
T {buffer to converter} 1640 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 1000 0 0 {name=Cw7 gnd=vss value=4f m=1}
C {lab_pin.sym} 1600 990 0 0 {name=l83 lab=bn}
T {buffer to converter} 1640 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 1200 0 0 {name=Cw8 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 1190 0 0 {name=l84 lab=to}
T {tail} 1640 1140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 -200 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 1920 -210 0 0 {name=l85 lab=om}
T {mirror gate} 1960 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 0 0 0 {name=Cw10 gnd=vss value=3f m=1}
C {lab_pin.sym} 1920 -10 0 0 {name=l86 lab=oa}
T {converter output} 1960 -60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 200 0 0 {name=Cw11 gnd=vss value=1f m=1}
C {lab_pin.sym} 1920 190 0 0 {name=l87 lab=xa}
T {inside the gate} 1960 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 400 0 0 {name=Cw12 gnd=vss value=2f m=1}
C {lab_pin.sym} 1920 390 0 0 {name=l88 lab=ya}
T {inverter to driver} 1960 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 600 0 0 {name=Cw13 gnd=vss value=3f m=1}
C {lab_pin.sym} 1920 590 0 0 {name=l89 lab=za}
T {driver input} 1960 540 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 800 0 0 {name=Cw14 gnd=vss value=5f m=1}
C {lab_pin.sym} 1920 790 0 0 {name=l90 lab=clk_out}
T {output pin} 1960 740 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 1000 0 0 {name=Cw15 gnd=vss value=3f m=1}
C {lab_pin.sym} 1920 990 0 0 {name=l91 lab=ibias}
T {bias input} 1960 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1920 1200 0 0 {name=Cw16 gnd=vss value=3f m=1}
C {lab_pin.sym} 1920 1190 0 0 {name=l92 lab=vcm}
T {bias input} 1960 1140 0 0 0.2 0.2 {}
