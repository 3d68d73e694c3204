v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=band4}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=band0}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vss}
T {band0, 1 unit} -20 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C0P w=4.85u l=4.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=b0p}
T {36 fF unit} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0N w=4.85u l=4.85u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=b0n}
T {36 fF unit} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M0S w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=b0p}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=b0n}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {q 34 on, 5 fF off per unit} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M0P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=x0}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=band0}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {plates to ground when on} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M0U w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=x0}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=band0}
C {lab_pin.sym} 20 570 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vdd}
T {plates to vdd when off} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R0P w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l17 lab=x0}
C {lab_pin.sym} 0 830 0 0 {name=l18 lab=b0p}
T {12k, also holds the swing at code 0 within 0.5 V} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R0N w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l19 lab=x0}
C {lab_pin.sym} 0 1030 0 0 {name=l20 lab=b0n}
T {12k, also holds the swing at code 0 within 0.5 V} 40 940 0 0 0.2 0.2 {}
T {band1, 2 units} 620 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 640 -200 0 0 {name=C1P w=4.85u l=4.85u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 640 -230 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 640 -170 0 0 {name=l26 lab=b1p}
T {36 fF unit} 680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1N w=4.85u l=4.85u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 640 30 0 0 {name=l28 lab=b1n}
T {36 fF unit} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M1S w=8u l=0.13u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l29 lab=b1p}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=band1}
C {lab_pin.sym} 660 230 0 0 {name=l31 lab=b1n}
C {lab_pin.sym} 660 200 0 0 {name=l32 lab=vss}
T {q 34 on, 5 fF off per unit} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=band1}
C {lab_pin.sym} 660 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l36 lab=vss}
T {plates to ground when on} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M1U w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 620 600 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 660 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l40 lab=vdd}
T {plates to vdd when off} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 800 0 0 {name=R1P w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 770 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 640 830 0 0 {name=l42 lab=b1p}
T {12k, also holds the swing at code 0 within 0.5 V} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=R1N w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 640 1030 0 0 {name=l44 lab=b1n}
T {12k, also holds the swing at code 0 within 0.5 V} 680 940 0 0 0.2 0.2 {}
T {band2, 4 units} 1260 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -200 0 0 {name=C2P w=4.85u l=4.85u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1280 -170 0 0 {name=l50 lab=b2p}
T {36 fF unit} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C2N w=4.85u l=4.85u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1280 30 0 0 {name=l52 lab=b2n}
T {36 fF unit} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M2S w=8u l=0.13u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l53 lab=b2p}
C {lab_pin.sym} 1260 200 0 0 {name=l54 lab=band2}
C {lab_pin.sym} 1300 230 0 0 {name=l55 lab=b2n}
C {lab_pin.sym} 1300 200 0 0 {name=l56 lab=vss}
T {q 34 on, 5 fF off per unit} 1320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=M2P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l57 lab=x2}
C {lab_pin.sym} 1260 400 0 0 {name=l58 lab=band2}
C {lab_pin.sym} 1300 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1300 400 0 0 {name=l60 lab=vss}
T {plates to ground when on} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=M2U w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 1260 600 0 0 {name=l62 lab=band2}
C {lab_pin.sym} 1300 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1300 600 0 0 {name=l64 lab=vdd}
T {plates to vdd when off} 1320 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 800 0 0 {name=R2P w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 770 0 0 {name=l65 lab=x2}
C {lab_pin.sym} 1280 830 0 0 {name=l66 lab=b2p}
T {12k, also holds the swing at code 0 within 0.5 V} 1320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1000 0 0 {name=R2N w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 970 0 0 {name=l67 lab=x2}
C {lab_pin.sym} 1280 1030 0 0 {name=l68 lab=b2n}
T {12k, also holds the swing at code 0 within 0.5 V} 1320 940 0 0 0.2 0.2 {}
T {band3, group of eight} 1900 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -200 0 0 {name=C3P w=4.85u l=4.85u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1920 -170 0 0 {name=l74 lab=b3p}
T {36 fF unit} 1960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=C3N w=4.85u l=4.85u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 1920 30 0 0 {name=l76 lab=b3n}
T {36 fF unit} 1960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=M3S w=8u l=0.13u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l77 lab=b3p}
C {lab_pin.sym} 1900 200 0 0 {name=l78 lab=band3}
C {lab_pin.sym} 1940 230 0 0 {name=l79 lab=b3n}
C {lab_pin.sym} 1940 200 0 0 {name=l80 lab=vss}
T {q 34 on, 5 fF off per unit} 1960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M3P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 0 {name=l81 lab=x3}
C {lab_pin.sym} 1900 400 0 0 {name=l82 lab=band3}
C {lab_pin.sym} 1940 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1940 400 0 0 {name=l84 lab=vss}
T {plates to ground when on} 1960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=M3U w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 630 0 0 {name=l85 lab=x3}
C {lab_pin.sym} 1900 600 0 0 {name=l86 lab=band3}
C {lab_pin.sym} 1940 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1940 600 0 0 {name=l88 lab=vdd}
T {plates to vdd when off} 1960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 800 0 0 {name=R3P w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 770 0 0 {name=l89 lab=x3}
C {lab_pin.sym} 1920 830 0 0 {name=l90 lab=b3p}
T {12k, also holds the swing at code 0 within 0.5 V} 1960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1000 0 0 {name=R3N w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 970 0 0 {name=l91 lab=x3}
C {lab_pin.sym} 1920 1030 0 0 {name=l92 lab=b3n}
T {12k, also holds the swing at code 0 within 0.5 V} 1960 940 0 0 0.2 0.2 {}
T {band4, two groups of eight, switched together} 2540 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2560 -200 0 0 {name=C4P w=4.85u l=4.85u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2560 -230 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 2560 -170 0 0 {name=l98 lab=b4p}
T {36 fF unit} 2600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 0 0 0 {name=C4N w=4.85u l=4.85u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 2560 30 0 0 {name=l100 lab=b4n}
T {36 fF unit} 2600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 200 0 0 {name=M4S w=8u l=0.13u ng=4 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 170 0 0 {name=l101 lab=b4p}
C {lab_pin.sym} 2540 200 0 0 {name=l102 lab=band4}
C {lab_pin.sym} 2580 230 0 0 {name=l103 lab=b4n}
C {lab_pin.sym} 2580 200 0 0 {name=l104 lab=vss}
T {q 34 on, 5 fF off per unit} 2600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 400 0 0 {name=M4P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 370 0 0 {name=l105 lab=x4}
C {lab_pin.sym} 2540 400 0 0 {name=l106 lab=band4}
C {lab_pin.sym} 2580 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2580 400 0 0 {name=l108 lab=vss}
T {plates to ground when on} 2600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 600 0 0 {name=M4U w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 630 0 0 {name=l109 lab=x4}
C {lab_pin.sym} 2540 600 0 0 {name=l110 lab=band4}
C {lab_pin.sym} 2580 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2580 600 0 0 {name=l112 lab=vdd}
T {plates to vdd when off} 2600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 800 0 0 {name=R4P w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 770 0 0 {name=l113 lab=x4}
C {lab_pin.sym} 2560 830 0 0 {name=l114 lab=b4p}
T {12k, also holds the swing at code 0 within 0.5 V} 2600 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 1000 0 0 {name=R4N w=0.5e-6 l=23.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 970 0 0 {name=l115 lab=x4}
C {lab_pin.sym} 2560 1030 0 0 {name=l116 lab=b4n}
T {12k, also holds the swing at code 0 within 0.5 V} 2600 940 0 0 0.2 0.2 {}
T {varactors on the tank, upper half of the window} 3180 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MHP w=2u l=0.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 0 {name=l121 lab=outp}
C {lab_pin.sym} 3180 -200 0 0 {name=l122 lab=vctrl}
C {lab_pin.sym} 3220 -230 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 3220 -200 0 0 {name=l124 lab=outp}
T {inversion edge near 0.7 vdd} 3240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MHN w=2u l=0.5u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 3180 0 0 0 {name=l126 lab=vctrl}
C {lab_pin.sym} 3220 -30 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 3220 0 0 0 {name=l128 lab=outn}
T {inversion edge near 0.7 vdd} 3240 -60 0 0 0.2 0.2 {}
T {ac-coupled varactors, lower half of the window} 3500 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3520 -200 0 0 {name=CLP w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 3520 -170 0 0 {name=l130 lab=vlp}
T {2 pF, 0.9 of the tank swing on the varactor; top plate on the tank, which runs on TopMetal1} 3560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3520 0 0 0 {name=CLN w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l131 lab=outn}
C {lab_pin.sym} 3520 30 0 0 {name=l132 lab=vln}
T {2 pF, 0.9 of the tank swing on the varactor; top plate on the tank, which runs on TopMetal1} 3560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 200 0 0 {name=MLP w=2u l=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 230 0 0 {name=l133 lab=vlp}
C {lab_pin.sym} 3500 200 0 0 {name=l134 lab=vctrl}
C {lab_pin.sym} 3540 170 0 0 {name=l135 lab=vlp}
C {lab_pin.sym} 3540 200 0 0 {name=l136 lab=vlp}
T {inversion edge near 0.3 vdd} 3560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 400 0 0 {name=MLN w=2u l=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 430 0 0 {name=l137 lab=vln}
C {lab_pin.sym} 3500 400 0 0 {name=l138 lab=vctrl}
C {lab_pin.sym} 3540 370 0 0 {name=l139 lab=vln}
C {lab_pin.sym} 3540 400 0 0 {name=l140 lab=vln}
T {inversion edge near 0.3 vdd} 3560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 600 0 0 {name=RLP w=0.5e-6 l=192.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 570 0 0 {name=l141 lab=vbl}
C {lab_pin.sym} 3520 630 0 0 {name=l142 lab=vlp}
T {100k, pole 0.8 MHz with the coupling cap} 3560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 800 0 0 {name=RLN w=0.5e-6 l=192.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 770 0 0 {name=l143 lab=vbl}
C {lab_pin.sym} 3520 830 0 0 {name=l144 lab=vln}
T {100k, pole 0.8 MHz with the coupling cap} 3560 740 0 0 0.2 0.2 {}
T {varactor bias, one replica vgs above ground} 3820 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3840 -200 0 0 {name=RS w=0.5e-6 l=153.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 -230 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3840 -170 0 0 {name=l146 lab=vbl}
T {80k, about 6 uA in the replica} 3880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MR w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 30 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 3820 0 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 3860 -30 0 0 {name=l149 lab=vbl}
C {lab_pin.sym} 3860 0 0 0 {name=l150 lab=vbl}
T {replica, 12 uA/um lets the lower edge rise with temperature} 3880 -60 0 0 0.2 0.2 {}
T {fixed capacitance, plates crossed for symmetry} 4140 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4160 -200 0 0 {name=CFA w=11u l=11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4160 -230 0 0 {name=l151 lab=outp}
C {lab_pin.sym} 4160 -170 0 0 {name=l152 lab=outn}
T {3.53 GHz at code 0 with the 384 um pair} 4200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4160 0 0 0 {name=CFB w=11u l=11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4160 -30 0 0 {name=l153 lab=outn}
C {lab_pin.sym} 4160 30 0 0 {name=l154 lab=outp}
T {3.53 GHz at code 0 with the 384 um pair} 4200 -60 0 0 0.2 0.2 {}
