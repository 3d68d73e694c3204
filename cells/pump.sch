v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=dump}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=dgate}
C {ipin.sym} -400 20 0 0 {name=p9 lab=vbp}
C {opin.sym} -400 60 0 0 {name=p10 lab=vrep}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p12 lab=vss}
T {nmos sources} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 w=36u l=0.8u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {50 uA in, 500 uA at mid-window} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=32u l=0.8u ng=8 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=sdn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {dn, 8.9 times icp} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 w=32u l=0.8u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=srn}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {replica at 0.4 for matching} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 w=32u l=0.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=vbf}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {bias of the fixed up part} 40 340 0 0 0.2 0.2 {}
T {pmos sources} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M5 w=52u l=0.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 0 {name=l17 lab=vbf}
C {lab_pin.sym} 300 -200 0 0 {name=l18 lab=vbf}
C {lab_pin.sym} 340 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l20 lab=vdd}
T {fixed part 0.69 of dn} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M6 w=36u l=0.5u ng=6 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l21 lab=sup}
C {lab_pin.sym} 300 0 0 0 {name=l22 lab=vbf}
C {lab_pin.sym} 340 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l24 lab=vdd}
T {up fixed part, 350 uA} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M7 w=16u l=0.5u ng=4 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l25 lab=sup}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 340 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=vdd}
T {up trim, amp limited} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M8 w=36u l=0.5u ng=6 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 0 {name=l29 lab=srp}
C {lab_pin.sym} 300 400 0 0 {name=l30 lab=vbf}
C {lab_pin.sym} 340 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l32 lab=vdd}
T {replica of M6 at 0.4} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M9 w=16u l=0.5u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l33 lab=srp}
C {lab_pin.sym} 300 600 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 340 570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l36 lab=vdd}
T {replica of M7 at 0.4} 360 540 0 0 0.2 0.2 {}
T {steering switches} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M10 w=2.4u l=0.13u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 620 -200 0 0 {name=l38 lab=upb}
C {lab_pin.sym} 660 -230 0 0 {name=l39 lab=sup}
C {lab_pin.sym} 660 -200 0 0 {name=l40 lab=vdd}
T {drop under 0.1 V} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M11 w=2.4u l=0.13u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l41 lab=dump}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=up}
C {lab_pin.sym} 660 -30 0 0 {name=l43 lab=sup}
C {lab_pin.sym} 660 0 0 0 {name=l44 lab=vdd}
T {equal to M10} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M12 w=2.4u l=0.13u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 620 200 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 660 230 0 0 {name=l47 lab=sdn}
C {lab_pin.sym} 660 200 0 0 {name=l48 lab=vss}
T {gate load equal to the pmos pair} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M13 w=2.4u l=0.13u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l49 lab=dump}
C {lab_pin.sym} 620 400 0 0 {name=l50 lab=dnb}
C {lab_pin.sym} 660 430 0 0 {name=l51 lab=sdn}
C {lab_pin.sym} 660 400 0 0 {name=l52 lab=vss}
T {equal to M12} 680 340 0 0 0.2 0.2 {}
T {replica switches} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M14 w=2.4u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 0 {name=l53 lab=vrep}
C {lab_pin.sym} 940 -200 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 980 -230 0 0 {name=l55 lab=srp}
C {lab_pin.sym} 980 -200 0 0 {name=l56 lab=vdd}
T {always on} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M15 w=2.4u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l57 lab=vrep}
C {lab_pin.sym} 940 0 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l59 lab=srn}
C {lab_pin.sym} 980 0 0 0 {name=l60 lab=vss}
T {replica of M12 at 0.4} 1000 -60 0 0 0.2 0.2 {}
T {dump output stage} 1260 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=M16 w=128u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l201 lab=dump}
C {lab_pin.sym} 1260 -200 0 0 {name=l202 lab=ngate}
C {lab_pin.sym} 1300 -170 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1300 -200 0 0 {name=l204 lab=vss}
T {sinks all of up while dn runs, wide for gm at the idle current} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M17 w=256u l=0.13u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l205 lab=dump}
C {lab_pin.sym} 1260 0 0 0 {name=l206 lab=pgate}
C {lab_pin.sym} 1300 -30 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l208 lab=vdd}
T {sources all of dn while up runs, wide for gm at the idle current} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=M18 w=60u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l210 lab=dgate}
C {lab_pin.sym} 1300 170 0 0 {name=l211 lab=pgate}
C {lab_pin.sym} 1300 200 0 0 {name=l212 lab=pgate}
T {level shift from dgate, wide and short so dgate stays off ground at ss cold} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=M19 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l213 lab=pgate}
C {lab_pin.sym} 1260 400 0 0 {name=l214 lab=nfloat}
C {lab_pin.sym} 1300 430 0 0 {name=l215 lab=ngate}
C {lab_pin.sym} 1300 400 0 0 {name=l216 lab=vss}
T {floating pair} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=M20 w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l217 lab=ngate}
C {lab_pin.sym} 1260 600 0 0 {name=l218 lab=pfloat}
C {lab_pin.sym} 1300 570 0 0 {name=l219 lab=pgate}
C {lab_pin.sym} 1300 600 0 0 {name=l220 lab=vdd}
T {floating pair} 1320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=M21 w=54u l=0.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 830 0 0 {name=l221 lab=pgate}
C {lab_pin.sym} 1260 800 0 0 {name=l222 lab=vbf}
C {lab_pin.sym} 1300 770 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1300 800 0 0 {name=l224 lab=vdd}
T {pair and follower current} 1320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=M22 w=14.4u l=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l225 lab=ngate}
C {lab_pin.sym} 1260 1000 0 0 {name=l226 lab=ibias}
C {lab_pin.sym} 1300 1030 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1300 1000 0 0 {name=l228 lab=vss}
T {pair current} 1320 940 0 0 0.2 0.2 {}
T {idle current references} 2240 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -200 0 0 {name=M23 w=18u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -170 0 0 {name=l229 lab=nfloat}
C {lab_pin.sym} 2240 -200 0 0 {name=l230 lab=vbf}
C {lab_pin.sym} 2280 -230 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2280 -200 0 0 {name=l232 lab=vdd}
T {nmos stack current} 2300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 0 0 0 {name=M24 w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 0 {name=l233 lab=nfloat}
C {lab_pin.sym} 2240 0 0 0 {name=l234 lab=nfloat}
C {lab_pin.sym} 2280 30 0 0 {name=l235 lab=nstack}
C {lab_pin.sym} 2280 0 0 0 {name=l236 lab=vss}
T {twice M19, sets the idle with M25} 2300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 200 0 0 {name=M25 w=5.12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l237 lab=nstack}
C {lab_pin.sym} 2240 200 0 0 {name=l238 lab=nstack}
C {lab_pin.sym} 2280 230 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2280 200 0 0 {name=l240 lab=vss}
T {M16 at 1/25, sets its idle current} 2300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 400 0 0 {name=M26 w=10.24u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 430 0 0 {name=l241 lab=pstack}
C {lab_pin.sym} 2240 400 0 0 {name=l242 lab=pstack}
C {lab_pin.sym} 2280 370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=l244 lab=vdd}
T {M17 at 1/25, sets its idle current} 2300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 600 0 0 {name=M27 w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 630 0 0 {name=l245 lab=pfloat}
C {lab_pin.sym} 2240 600 0 0 {name=l246 lab=pfloat}
C {lab_pin.sym} 2280 570 0 0 {name=l247 lab=pstack}
C {lab_pin.sym} 2280 600 0 0 {name=l248 lab=vdd}
T {twice M20, sets the idle with M26} 2300 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 800 0 0 {name=M28 w=14.4u l=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 770 0 0 {name=l249 lab=pfloat}
C {lab_pin.sym} 2240 800 0 0 {name=l250 lab=ibias}
C {lab_pin.sym} 2280 830 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2280 800 0 0 {name=l252 lab=vss}
T {pmos stack current} 2300 740 0 0 0.2 0.2 {}
T {compensation} 1580 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C1 w=42u l=42u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 1600 -170 0 0 {name=l70 lab=vrep}
T {miller across the trim stage} 1640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l71 lab=dump}
C {lab_pin.sym} 1600 30 0 0 {name=l72 lab=vss}
T {holds dump while steering} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C3 w=30u l=30u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l73 lab=dgate}
C {lab_pin.sym} 1600 230 0 0 {name=l74 lab=dump}
T {miller across the output stage} 1640 140 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 400 0 0 {name=Cw1 gnd=vss value=10f m=1}
C {lab_pin.sym} 1600 390 0 0 {name=l75 lab=sup}
T {wide source net} 1640 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 600 0 0 {name=Cw2 gnd=vss value=10f m=1}
C {lab_pin.sym} 1600 590 0 0 {name=l76 lab=sdn}
C {devices/parax_cap.sym} 1600 800 0 0 {name=Cw3 gnd=vss value=5f m=1}
C {lab_pin.sym} 1600 790 0 0 {name=l77 lab=vctrl}
C {devices/parax_cap.sym} 1600 1000 0 0 {name=Cw4 gnd=vss value=5f m=1}
C {lab_pin.sym} 1600 990 0 0 {name=l78 lab=dump}
C {devices/parax_cap.sym} 1600 1200 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1600 1190 0 0 {name=l79 lab=vrep}
C {devices/parax_cap.sym} 1920 -200 0 0 {name=Cw6 gnd=vss value=5f m=1}
C {lab_pin.sym} 1920 -210 0 0 {name=l80 lab=vbp}
C {devices/parax_cap.sym} 1920 0 0 0 {name=Cw7 gnd=vss value=5f m=1}
C {lab_pin.sym} 1920 -10 0 0 {name=l81 lab=vbf}
C {devices/parax_cap.sym} 1920 200 0 0 {name=Cw8 gnd=vss value=2f m=1}
C {lab_pin.sym} 1920 190 0 0 {name=l82 lab=srp}
C {devices/parax_cap.sym} 1920 400 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 1920 390 0 0 {name=l83 lab=srn}
C {devices/parax_cap.sym} 1920 600 0 0 {name=Cw10 gnd=vss value=5f m=1}
C {lab_pin.sym} 1920 590 0 0 {name=l84 lab=ibias}
C {devices/parax_cap.sym} 1920 800 0 0 {name=Cw11 gnd=vss value=2f m=1}
C {lab_pin.sym} 1920 790 0 0 {name=l85 lab=dgate}
C {devices/parax_cap.sym} 2560 -200 0 0 {name=Cw12 gnd=vss value=5f m=1}
C {lab_pin.sym} 2560 -210 0 0 {name=l253 lab=ngate}
C {devices/parax_cap.sym} 2560 0 0 0 {name=Cw13 gnd=vss value=5f m=1}
C {lab_pin.sym} 2560 -10 0 0 {name=l254 lab=pgate}
C {devices/parax_cap.sym} 2560 200 0 0 {name=Cw14 gnd=vss value=2f m=1}
C {lab_pin.sym} 2560 190 0 0 {name=l255 lab=nfloat}
C {devices/parax_cap.sym} 2560 400 0 0 {name=Cw15 gnd=vss value=2f m=1}
C {lab_pin.sym} 2560 390 0 0 {name=l256 lab=pfloat}
C {devices/parax_cap.sym} 2560 600 0 0 {name=Cw16 gnd=vss value=1f m=1}
C {lab_pin.sym} 2560 590 0 0 {name=l257 lab=nstack}
C {devices/parax_cap.sym} 2560 800 0 0 {name=Cw17 gnd=vss value=1f m=1}
C {lab_pin.sym} 2560 790 0 0 {name=l258 lab=pstack}
