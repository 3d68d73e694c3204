v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -300 0 0 {name=p1 lab=ibias_div}
C {opin.sym} -400 -260 0 0 {name=p2 lab=ibias_c2c}
C {opin.sym} -400 -220 0 0 {name=p3 lab=ibias_out}
C {opin.sym} -400 -180 0 0 {name=p4 lab=ibias_win}
C {opin.sym} -400 -140 0 0 {name=p5 lab=ibias_rep}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ibias_dump}
C {opin.sym} -400 -60 0 0 {name=p7 lab=ibias_vr}
C {opin.sym} -400 -20 0 0 {name=p8 lab=icp}
C {opin.sym} -400 20 0 0 {name=p9 lab=itail}
C {opin.sym} -400 60 0 0 {name=p10 lab=vpre}
C {opin.sym} -400 100 0 0 {name=p11 lab=vcm}
C {opin.sym} -400 140 0 0 {name=p12 lab=vwin_hi}
C {opin.sym} -400 180 0 0 {name=p13 lab=vwin_lo}
C {iopin.sym} -400 220 0 0 {name=p14 lab=vr_fb}
C {ipin.sym} -400 260 0 0 {name=p15 lab=vr_gate}
C {ipin.sym} -400 300 0 0 {name=p16 lab=en}
C {iopin.sym} -400 340 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 380 0 0 {name=p18 lab=vss}
T {enable} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {enb for the pull-downs} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {minimum} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=vp}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
T {beta mirrors off at en low} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=vn}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {nmos line low at en low} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l17 lab=vrp}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 570 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=vdd}
T {v/r mirrors off at en low} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=vr_gate}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {follower off at en low} 40 740 0 0 0.2 0.2 {}
T {beta multiplier} 300 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M7 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l25 lab=vn}
C {lab_pin.sym} 300 -200 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 340 -170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l28 lab=vss}
T {10 uA core} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M8 w=10u l=1u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 300 0 0 0 {name=l30 lab=vn}
C {lab_pin.sym} 340 30 0 0 {name=l31 lab=vs}
C {lab_pin.sym} 340 0 0 0 {name=l32 lab=vss}
T {k of 8} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R1 w=1e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l33 lab=vs}
C {lab_pin.sym} 320 230 0 0 {name=l34 lab=vss}
T {n vt ln8 over r} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M9 w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 430 0 0 {name=l35 lab=vn}
C {lab_pin.sym} 300 400 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 340 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=vdd}
T {10 uA unit} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M10 w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l39 lab=vp}
C {lab_pin.sym} 300 600 0 0 {name=l40 lab=vp}
C {lab_pin.sym} 340 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l42 lab=vdd}
T {matched to M9} 360 540 0 0 0.2 0.2 {}
T {start-up} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M11 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 0 {name=l43 lab=su}
C {lab_pin.sym} 620 -200 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 660 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 660 -200 0 0 {name=l46 lab=vdd}
T {weak pull-up} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M12 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l47 lab=su}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vn}
C {lab_pin.sym} 660 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l50 lab=vss}
T {releases once vn is up} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M13 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l51 lab=vp}
C {lab_pin.sym} 620 200 0 0 {name=l52 lab=su}
C {lab_pin.sym} 660 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l54 lab=vss}
T {kicks the pmos line} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l55 lab=su}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 660 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l58 lab=vss}
T {no kick at en low} 680 340 0 0 0.2 0.2 {}
T {v over r branch} 940 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=M15 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l59 lab=vrp}
C {lab_pin.sym} 940 -200 0 0 {name=l60 lab=vr_gate}
C {lab_pin.sym} 980 -170 0 0 {name=l61 lab=vr_fb}
C {lab_pin.sym} 980 -200 0 0 {name=l62 lab=vss}
T {follower, amp sets vr_fb} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=1e-6 l=45.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l63 lab=vr_fb}
C {lab_pin.sym} 960 30 0 0 {name=l64 lab=vss}
T {12k, 25 uA at 0.25 vdd} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M16 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l65 lab=vrp}
C {lab_pin.sym} 940 200 0 0 {name=l66 lab=vrp}
C {lab_pin.sym} 980 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l68 lab=vdd}
T {25 uA unit} 1000 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=C1 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l69 lab=vr_gate}
C {lab_pin.sym} 960 430 0 0 {name=l70 lab=vss}
T {1 pF, dominant pole of the v/r loop} 1000 340 0 0 0.2 0.2 {}
T {v over r outputs} 1260 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=M17 w=20u l=1u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 0 {name=l71 lab=icp}
C {lab_pin.sym} 1260 -200 0 0 {name=l72 lab=vrp}
C {lab_pin.sym} 1300 -230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1300 -200 0 0 {name=l74 lab=vdd}
T {50 uA} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M18 w=20u l=1u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l75 lab=itail}
C {lab_pin.sym} 1260 0 0 0 {name=l76 lab=vrp}
C {lab_pin.sym} 1300 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l78 lab=vdd}
T {100 uA} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=M19 w=20u l=1u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l79 lab=ibias_div}
C {lab_pin.sym} 1260 200 0 0 {name=l80 lab=vrp}
C {lab_pin.sym} 1300 170 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1300 200 0 0 {name=l82 lab=vdd}
T {100 uA, the beta spread put cmldiv2 in triode} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=M21 w=20u l=1u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l83 lab=ibias_out}
C {lab_pin.sym} 1260 400 0 0 {name=l84 lab=vrp}
C {lab_pin.sym} 1300 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1300 400 0 0 {name=l86 lab=vdd}
T {100 uA, the beta spread moved the outbuf duty} 1320 340 0 0 0.2 0.2 {}
T {converter, window and amplifier currents} 1580 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M20 w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l87 lab=ibias_c2c}
C {lab_pin.sym} 1580 -200 0 0 {name=l88 lab=vrp}
C {lab_pin.sym} 1620 -230 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l90 lab=vdd}
T {20 uA, 0.8 of the v/r unit} 1640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M22 w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l91 lab=ibias_win}
C {lab_pin.sym} 1580 0 0 0 {name=l92 lab=vrp}
C {lab_pin.sym} 1620 -30 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l94 lab=vdd}
T {10 uA, 0.4 of the v/r unit} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M23 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l95 lab=ibias_rep}
C {lab_pin.sym} 1580 200 0 0 {name=l96 lab=vrp}
C {lab_pin.sym} 1620 170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l98 lab=vdd}
T {2.5 uA, slow replica loop} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M24 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l99 lab=ibias_dump}
C {lab_pin.sym} 1580 400 0 0 {name=l100 lab=vrp}
C {lab_pin.sym} 1620 370 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l102 lab=vdd}
T {5 uA, dump amp} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M25 w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l103 lab=ibias_vr}
C {lab_pin.sym} 1580 600 0 0 {name=l104 lab=vp}
C {lab_pin.sym} 1620 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l106 lab=vdd}
T {10 uA, v/r amp, from the beta core that starts the branch} 1640 540 0 0 0.2 0.2 {}
T {reference string} 1900 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1920 -200 0 0 {name=R3 w=1e-6 l=57.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -230 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1920 -170 0 0 {name=l108 lab=vwin_hi}
T {0.25 of vdd, 15k} 1960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R4 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l109 lab=vwin_hi}
C {lab_pin.sym} 1920 30 0 0 {name=l110 lab=vcm}
T {0.10} 1960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=R5 w=1e-6 l=34.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 170 0 0 {name=l111 lab=vcm}
C {lab_pin.sym} 1920 230 0 0 {name=l112 lab=vpre}
T {0.15} 1960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 400 0 0 {name=R6 w=1e-6 l=57.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 370 0 0 {name=l113 lab=vpre}
C {lab_pin.sym} 1920 430 0 0 {name=l114 lab=vwin_lo}
T {0.25} 1960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 600 0 0 {name=R7 w=1e-6 l=57.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 570 0 0 {name=l115 lab=vwin_lo}
C {lab_pin.sym} 1920 630 0 0 {name=l116 lab=vb}
T {0.25} 1960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=M26 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 770 0 0 {name=l117 lab=vb}
C {lab_pin.sym} 1900 800 0 0 {name=l118 lab=en}
C {lab_pin.sym} 1940 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1940 800 0 0 {name=l120 lab=vss}
T {string off at en low} 1960 740 0 0 0.2 0.2 {}
T {wire loads} 2220 -340 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 2240 -200 0 0 {name=Cw1 gnd=vss value=20f m=1}
C {lab_pin.sym} 2240 -210 0 0 {name=l121 lab=vp}
C {devices/parax_cap.sym} 2240 0 0 0 {name=Cw2 gnd=vss value=5f m=1}
C {lab_pin.sym} 2240 -10 0 0 {name=l122 lab=vn}
C {devices/parax_cap.sym} 2240 200 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 2240 190 0 0 {name=l123 lab=vs}
C {devices/parax_cap.sym} 2240 400 0 0 {name=Cw4 gnd=vss value=1f m=1}
C {lab_pin.sym} 2240 390 0 0 {name=l124 lab=su}
C {devices/parax_cap.sym} 2240 600 0 0 {name=Cw5 gnd=vss value=3f m=1}
C {lab_pin.sym} 2240 590 0 0 {name=l125 lab=enb}
C {devices/parax_cap.sym} 2240 800 0 0 {name=Cw6 gnd=vss value=10f m=1}
C {lab_pin.sym} 2240 790 0 0 {name=l126 lab=vrp}
C {devices/parax_cap.sym} 2240 1000 0 0 {name=Cw7 gnd=vss value=3f m=1}
C {lab_pin.sym} 2240 990 0 0 {name=l127 lab=vr_fb}
C {devices/parax_cap.sym} 2240 1200 0 0 {name=Cw8 gnd=vss value=3f m=1}
C {lab_pin.sym} 2240 1190 0 0 {name=l128 lab=vr_gate}
C {devices/parax_cap.sym} 2560 -200 0 0 {name=Cw9 gnd=vss value=2f m=1}
C {lab_pin.sym} 2560 -210 0 0 {name=l129 lab=vb}
C {devices/parax_cap.sym} 2560 0 0 0 {name=Cw10 gnd=vss value=5f m=1}
C {lab_pin.sym} 2560 -10 0 0 {name=l130 lab=vwin_hi}
C {devices/parax_cap.sym} 2560 200 0 0 {name=Cw11 gnd=vss value=5f m=1}
C {lab_pin.sym} 2560 190 0 0 {name=l131 lab=vcm}
C {devices/parax_cap.sym} 2560 400 0 0 {name=Cw12 gnd=vss value=5f m=1}
C {lab_pin.sym} 2560 390 0 0 {name=l132 lab=vpre}
C {devices/parax_cap.sym} 2560 600 0 0 {name=Cw13 gnd=vss value=5f m=1}
C {lab_pin.sym} 2560 590 0 0 {name=l133 lab=vwin_lo}
