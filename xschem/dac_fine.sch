v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=band_current}
C {ipin.sym} -300 30 0 0 {name=p2 lab=cascode_current}
C {ipin.sym} -300 60 0 0 {name=p3 lab=code5}
C {ipin.sym} -300 90 0 0 {name=p4 lab=code4}
C {ipin.sym} -300 120 0 0 {name=p5 lab=code3}
C {ipin.sym} -300 150 0 0 {name=p6 lab=code2}
C {ipin.sym} -300 180 0 0 {name=p7 lab=code1}
C {ipin.sym} -300 210 0 0 {name=p8 lab=code0}
C {opin.sym} -300 240 0 0 {name=p9 lab=sum}
C {iopin.sym} -300 270 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 300 0 0 {name=p11 lab=VSS}
C {ipin.sym} -300 330 0 0 {name=p12 lab=band_bypass}
T {reference diode, 193 units of 1u by 10u against the main leg's 176, so band 0 code 0 reaches 400 MHz at fast and hot; 1u fingers halve the density of 0.5u ones, so band_current sits higher at slow} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=10u w=193u ng=193 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=band_current}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=band_current}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
T {unit density, sets unit Vsd; 1u fingers as the units} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M2 l=10u w=35u ng=35 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l5 lab=stack}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=stack}
C {lab_pin.sym} 280 170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=VDD}
T {cascode gate bias} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M3 l=1u w=17.5u ng=35 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l9 lab=cascode_current}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=cascode_current}
C {lab_pin.sym} 540 170 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=VDD}
T {main leg, 176 units, always on: the 63 units add 35.8 % to it, so the bands overlap at fast and hot, where the ring goes as the 0.57 power of its current} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M4 l=10u w=176u ng=176 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l13 lab=main_source}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=band_quiet}
C {lab_pin.sym} 800 170 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=VDD}
T {cascode, 1u fingers} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M5 l=1u w=176u ng=176 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l17 lab=sum}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=cascode_current}
C {lab_pin.sym} 1060 170 0 0 {name=l19 lab=main_source}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=VDD}
T {One unit is 1/193 of the band current at every band, so the fine step is a fixed share of the band's frequency.} 1240 200 0 0 0.2 0.2 {}
T {1 unit, 1u by 10u, long for matching} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M6 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=source0}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=band_quiet}
C {lab_pin.sym} 20 410 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l24 lab=VDD}
T {cascode, 1u by 1u} 200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l25 lab=drain0}
C {lab_pin.sym} 240 440 0 0 {name=l26 lab=cascode_current}
C {lab_pin.sym} 280 410 0 0 {name=l27 lab=source0}
C {lab_pin.sym} 280 440 0 0 {name=l28 lab=VDD}
T {NMOS steer, sum sits low} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l29 lab=drain0}
C {lab_pin.sym} 500 440 0 0 {name=l30 lab=code0}
C {lab_pin.sym} 540 470 0 0 {name=l31 lab=sum}
C {lab_pin.sym} 540 440 0 0 {name=l32 lab=VSS}
T {dump} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l33 lab=drain0}
C {lab_pin.sym} 760 440 0 0 {name=l34 lab=code0_n}
C {lab_pin.sym} 800 470 0 0 {name=l35 lab=dump}
C {lab_pin.sym} 800 440 0 0 {name=l36 lab=VSS}
T {switch complement} 980 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 440 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 440 0 0 {name=l37 lab=code0}
C {lab_pin.sym} 1080 440 0 0 {name=l38 lab=code0_n}
T {2 units, long for matching} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=M10 l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l39 lab=source1}
C {lab_pin.sym} 1280 440 0 0 {name=l40 lab=band_quiet}
C {lab_pin.sym} 1320 410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1320 440 0 0 {name=l42 lab=VDD}
T {cascode, 1u fingers} -60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M11 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l43 lab=drain1}
C {lab_pin.sym} -20 680 0 0 {name=l44 lab=cascode_current}
C {lab_pin.sym} 20 650 0 0 {name=l45 lab=source1}
C {lab_pin.sym} 20 680 0 0 {name=l46 lab=VDD}
T {NMOS steer, sum sits low} 200 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 680 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 650 0 0 {name=l47 lab=drain1}
C {lab_pin.sym} 240 680 0 0 {name=l48 lab=code1}
C {lab_pin.sym} 280 710 0 0 {name=l49 lab=sum}
C {lab_pin.sym} 280 680 0 0 {name=l50 lab=VSS}
T {dump} 460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 0 {name=l51 lab=drain1}
C {lab_pin.sym} 500 680 0 0 {name=l52 lab=code1_n}
C {lab_pin.sym} 540 710 0 0 {name=l53 lab=dump}
C {lab_pin.sym} 540 680 0 0 {name=l54 lab=VSS}
T {switch complement} 720 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 680 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 680 0 0 {name=l55 lab=code1}
C {lab_pin.sym} 820 680 0 0 {name=l56 lab=code1_n}
T {4 units, long for matching} 980 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=M14 l=10u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l57 lab=source2}
C {lab_pin.sym} 1020 680 0 0 {name=l58 lab=band_quiet}
C {lab_pin.sym} 1060 650 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1060 680 0 0 {name=l60 lab=VDD}
T {cascode, 1u fingers} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 680 0 0 {name=M15 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l61 lab=drain2}
C {lab_pin.sym} 1280 680 0 0 {name=l62 lab=cascode_current}
C {lab_pin.sym} 1320 650 0 0 {name=l63 lab=source2}
C {lab_pin.sym} 1320 680 0 0 {name=l64 lab=VDD}
T {NMOS steer, sum sits low} -60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l65 lab=drain2}
C {lab_pin.sym} -20 920 0 0 {name=l66 lab=code2}
C {lab_pin.sym} 20 950 0 0 {name=l67 lab=sum}
C {lab_pin.sym} 20 920 0 0 {name=l68 lab=VSS}
T {dump} 200 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 920 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 890 0 0 {name=l69 lab=drain2}
C {lab_pin.sym} 240 920 0 0 {name=l70 lab=code2_n}
C {lab_pin.sym} 280 950 0 0 {name=l71 lab=dump}
C {lab_pin.sym} 280 920 0 0 {name=l72 lab=VSS}
T {switch complement} 460 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 920 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 480 920 0 0 {name=l73 lab=code2}
C {lab_pin.sym} 560 920 0 0 {name=l74 lab=code2_n}
T {8 units, long for matching} 720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 920 0 0 {name=M18 l=10u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 950 0 0 {name=l75 lab=source3}
C {lab_pin.sym} 760 920 0 0 {name=l76 lab=band_quiet}
C {lab_pin.sym} 800 890 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 800 920 0 0 {name=l78 lab=VDD}
T {cascode, 1u fingers} 980 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 920 0 0 {name=M19 l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 0 {name=l79 lab=drain3}
C {lab_pin.sym} 1020 920 0 0 {name=l80 lab=cascode_current}
C {lab_pin.sym} 1060 890 0 0 {name=l81 lab=source3}
C {lab_pin.sym} 1060 920 0 0 {name=l82 lab=VDD}
T {NMOS steer, sum sits low} 1240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 920 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 890 0 0 {name=l83 lab=drain3}
C {lab_pin.sym} 1280 920 0 0 {name=l84 lab=code3}
C {lab_pin.sym} 1320 950 0 0 {name=l85 lab=sum}
C {lab_pin.sym} 1320 920 0 0 {name=l86 lab=VSS}
T {dump} -60 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l87 lab=drain3}
C {lab_pin.sym} -20 1160 0 0 {name=l88 lab=code3_n}
C {lab_pin.sym} 20 1190 0 0 {name=l89 lab=dump}
C {lab_pin.sym} 20 1160 0 0 {name=l90 lab=VSS}
T {switch complement} 200 1190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 1160 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 220 1160 0 0 {name=l91 lab=code3}
C {lab_pin.sym} 300 1160 0 0 {name=l92 lab=code3_n}
T {16 units, long for matching} 460 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1160 0 0 {name=M22 l=10u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1190 0 0 {name=l93 lab=source4}
C {lab_pin.sym} 500 1160 0 0 {name=l94 lab=band_quiet}
C {lab_pin.sym} 540 1130 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 540 1160 0 0 {name=l96 lab=VDD}
T {cascode, 1u fingers} 720 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1160 0 0 {name=M23 l=1u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1190 0 0 {name=l97 lab=drain4}
C {lab_pin.sym} 760 1160 0 0 {name=l98 lab=cascode_current}
C {lab_pin.sym} 800 1130 0 0 {name=l99 lab=source4}
C {lab_pin.sym} 800 1160 0 0 {name=l100 lab=VDD}
T {NMOS steer, 4u: four units a micron, as M20} 980 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1160 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l101 lab=drain4}
C {lab_pin.sym} 1020 1160 0 0 {name=l102 lab=code4}
C {lab_pin.sym} 1060 1190 0 0 {name=l103 lab=sum}
C {lab_pin.sym} 1060 1160 0 0 {name=l104 lab=VSS}
T {dump, as M24} 1240 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1160 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 0 {name=l105 lab=drain4}
C {lab_pin.sym} 1280 1160 0 0 {name=l106 lab=code4_n}
C {lab_pin.sym} 1320 1190 0 0 {name=l107 lab=dump}
C {lab_pin.sym} 1320 1160 0 0 {name=l108 lab=VSS}
T {switch complement} -60 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1400 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1400 0 0 {name=l109 lab=code4}
C {lab_pin.sym} 40 1400 0 0 {name=l110 lab=code4_n}
T {32 units, long for matching} 200 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=M26 l=10u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1430 0 0 {name=l111 lab=source5}
C {lab_pin.sym} 240 1400 0 0 {name=l112 lab=band_quiet}
C {lab_pin.sym} 280 1370 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 280 1400 0 0 {name=l114 lab=VDD}
T {cascode, 1u fingers} 460 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=M27 l=1u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 0 {name=l115 lab=drain5}
C {lab_pin.sym} 500 1400 0 0 {name=l116 lab=cascode_current}
C {lab_pin.sym} 540 1370 0 0 {name=l117 lab=source5}
C {lab_pin.sym} 540 1400 0 0 {name=l118 lab=VDD}
T {NMOS steer, 8u: four units a micron, so it drops under 50 mV at slow and cold} 720 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=M28 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l119 lab=drain5}
C {lab_pin.sym} 760 1400 0 0 {name=l120 lab=code5}
C {lab_pin.sym} 800 1430 0 0 {name=l121 lab=sum}
C {lab_pin.sym} 800 1400 0 0 {name=l122 lab=VSS}
T {dump, as M28} 980 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=M29 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l123 lab=drain5}
C {lab_pin.sym} 1020 1400 0 0 {name=l124 lab=code5_n}
C {lab_pin.sym} 1060 1430 0 0 {name=l125 lab=dump}
C {lab_pin.sym} 1060 1400 0 0 {name=l126 lab=VSS}
T {switch complement} 1240 1430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 1400 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 1400 0 0 {name=l127 lab=code5}
C {lab_pin.sym} 1340 1400 0 0 {name=l128 lab=code5_n}
T {dump leg, 48 units, keeps the dump diode on at code 63 and matches sum's density near code 56; its gate sits ahead of the filter, because its current never reaches sum and its gate current would only add to the filter's offset} -60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1640 0 0 {name=M30 l=10u w=48u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l129 lab=dump_source}
C {lab_pin.sym} -20 1640 0 0 {name=l130 lab=band_current}
C {lab_pin.sym} 20 1610 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 20 1640 0 0 {name=l132 lab=VDD}
T {cascode, 1u fingers} 200 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1640 0 0 {name=M31 l=1u w=48u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1670 0 0 {name=l133 lab=dump}
C {lab_pin.sym} 240 1640 0 0 {name=l134 lab=cascode_current}
C {lab_pin.sym} 280 1610 0 0 {name=l135 lab=dump_source}
C {lab_pin.sym} 280 1640 0 0 {name=l136 lab=VDD}
T {dump diode, 5 fingers of the sum diode, same density as sum near code 56} 460 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1640 0 0 {name=M32 l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1610 0 0 {name=l137 lab=dump}
C {lab_pin.sym} 500 1640 0 0 {name=l138 lab=dump}
C {lab_pin.sym} 540 1670 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 540 1640 0 0 {name=l140 lab=VSS}
T {dummy, half of M8 on code0_n, cancels the charge M8 moves on sum when code0 switches} -60 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l141 lab=sum}
C {lab_pin.sym} -20 1880 0 0 {name=l142 lab=code0_n}
C {lab_pin.sym} 20 1910 0 0 {name=l143 lab=sum}
C {lab_pin.sym} 20 1880 0 0 {name=l144 lab=VSS}
T {dummy, half of M12 on code1_n, cancels the charge M12 moves on sum when code1 switches} 200 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1880 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1850 0 0 {name=l145 lab=sum}
C {lab_pin.sym} 240 1880 0 0 {name=l146 lab=code1_n}
C {lab_pin.sym} 280 1910 0 0 {name=l147 lab=sum}
C {lab_pin.sym} 280 1880 0 0 {name=l148 lab=VSS}
T {dummy, half of M16 on code2_n, cancels the charge M16 moves on sum when code2 switches} 460 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1880 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1850 0 0 {name=l149 lab=sum}
C {lab_pin.sym} 500 1880 0 0 {name=l150 lab=code2_n}
C {lab_pin.sym} 540 1910 0 0 {name=l151 lab=sum}
C {lab_pin.sym} 540 1880 0 0 {name=l152 lab=VSS}
T {dummy, half of M20 on code3_n, cancels the charge M20 moves on sum when code3 switches} 720 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1880 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1850 0 0 {name=l153 lab=sum}
C {lab_pin.sym} 760 1880 0 0 {name=l154 lab=code3_n}
C {lab_pin.sym} 800 1910 0 0 {name=l155 lab=sum}
C {lab_pin.sym} 800 1880 0 0 {name=l156 lab=VSS}
T {dummy, half of M24 on code4_n, cancels the charge M24 moves on sum when code4 switches} 980 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1880 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1850 0 0 {name=l157 lab=sum}
C {lab_pin.sym} 1020 1880 0 0 {name=l158 lab=code4_n}
C {lab_pin.sym} 1060 1910 0 0 {name=l159 lab=sum}
C {lab_pin.sym} 1060 1880 0 0 {name=l160 lab=VSS}
T {dummy, half of M28 on code5_n, cancels the charge M28 moves on sum when code5 switches} 1240 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1880 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1850 0 0 {name=l161 lab=sum}
C {lab_pin.sym} 1280 1880 0 0 {name=l162 lab=code5_n}
C {lab_pin.sym} 1320 1910 0 0 {name=l163 lab=sum}
C {lab_pin.sym} 1320 1880 0 0 {name=l164 lab=VSS}
T {band reference low-pass, 195 kOhm into 30 pF and the gates it holds, about 10 us: the band mirrors' noise stays out of the loop band. The gates draw 6 to 16 nA of gate current through the resistor, which leaves band_quiet 0.5 to 2.7 mV above band_current at band 7 once settled, so the resistor is kept short and the capacitor carries the filtering.} 1500 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1360 0 0 {name=Rband w=0.5u l=375u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1330 0 0 {name=l300 lab=band_current}
C {lab_pin.sym} 1560 1390 0 0 {name=l301 lab=band_quiet}
T {15 pF to VDD, as the PMOS gates it holds} 1760 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1360 0 0 {name=Cband model=cap_cmim w=141u l=141u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 0 {name=l302 lab=band_quiet}
C {lab_pin.sym} 1820 1390 0 0 {name=l303 lab=VDD}
T {bypass through band search, band moves and mode changes; 8u so the 30 pF follows the band within the hold} 2020 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1360 0 0 {name=Mbypass_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1330 0 0 {name=l304 lab=band_current}
C {lab_pin.sym} 2060 1360 0 0 {name=l305 lab=band_bypass}
C {lab_pin.sym} 2100 1390 0 0 {name=l306 lab=band_quiet}
C {lab_pin.sym} 2100 1360 0 0 {name=l307 lab=VSS}
T {bypass, PMOS half} 2280 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1360 0 0 {name=Mbypass_p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1330 0 0 {name=l308 lab=band_quiet}
C {lab_pin.sym} 2320 1360 0 0 {name=l309 lab=band_bypass_n}
C {lab_pin.sym} 2360 1390 0 0 {name=l310 lab=band_current}
C {lab_pin.sym} 2360 1360 0 0 {name=l311 lab=VDD}
T {bypass complement} 2540 1400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 1360 0 0 {name=xbypass VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2560 1360 0 0 {name=l312 lab=band_bypass}
C {lab_pin.sym} 2640 1360 0 0 {name=l313 lab=band_bypass_n}
