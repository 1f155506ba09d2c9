v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=iref_dac}
C {ipin.sym} -300 30 0 0 {name=p2 lab=band2}
C {ipin.sym} -300 60 0 0 {name=p3 lab=band1}
C {ipin.sym} -300 90 0 0 {name=p4 lab=band0}
C {opin.sym} -300 120 0 0 {name=p5 lab=band_current}
C {opin.sym} -300 150 0 0 {name=p6 lab=cascode_current}
C {opin.sym} -300 180 0 0 {name=p7 lab=cascode_low}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p9 lab=VSS}
C {ipin.sym} -300 270 0 0 {name=p10 lab=ref_bypass}
T {0.15 V, gate of the stage A cascodes} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=1u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=iref_dac}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=input}
T {input diode, 26 fingers} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M1 l=2u w=26u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l3 lab=input}
C {lab_pin.sym} 240 200 0 0 {name=l4 lab=input}
C {lab_pin.sym} 280 230 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=VSS}
T {switch complement} 460 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 480 200 0 0 {name=l7 lab=band0}
C {lab_pin.sym} 560 200 0 0 {name=l8 lab=band0_n}
T {switch complement} 720 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 200 0 0 {name=l9 lab=band1}
C {lab_pin.sym} 820 200 0 0 {name=l10 lab=band1_n}
T {switch complement} 980 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 200 0 0 {name=l11 lab=band2}
C {lab_pin.sym} 1080 200 0 0 {name=l12 lab=band2_n}
T {stage A base, 13 fingers} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M2 l=2u w=13u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l13 lab=base_a}
C {lab_pin.sym} 1280 200 0 0 {name=l14 lab=input_quiet}
C {lab_pin.sym} 1320 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l16 lab=VSS}
T {cascode, long against DIBL; 8u fingers, so its low V_GS leaves M2 50 mV at slow} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M3 l=2u w=104u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l17 lab=stage_a}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=iref_dac}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=base_a}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=VSS}
T {2 fingers of 1.244u, x1.191 with band0} 200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M4 l=2u w=2.488u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l21 lab=extra_a}
C {lab_pin.sym} 240 440 0 0 {name=l22 lab=input_quiet}
C {lab_pin.sym} 280 470 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 280 440 0 0 {name=l24 lab=VSS}
T {cascode, eight times M4 as M3 is of M2} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M5 l=2u w=19.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l25 lab=switch_a}
C {lab_pin.sym} 500 440 0 0 {name=l26 lab=iref_dac}
C {lab_pin.sym} 540 470 0 0 {name=l27 lab=extra_a}
C {lab_pin.sym} 540 440 0 0 {name=l28 lab=VSS}
T {steer to stage A} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l29 lab=stage_a}
C {lab_pin.sym} 760 440 0 0 {name=l30 lab=band0}
C {lab_pin.sym} 800 470 0 0 {name=l31 lab=switch_a}
C {lab_pin.sym} 800 440 0 0 {name=l32 lab=VSS}
T {dump, keeps M4 on} 980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 440 0 0 {name=l34 lab=band0_n}
C {lab_pin.sym} 1060 470 0 0 {name=l35 lab=switch_a}
C {lab_pin.sym} 1060 440 0 0 {name=l36 lab=VSS}
T {stage A diode, 52 fingers} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=M8 l=4u w=52u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l37 lab=stage_a}
C {lab_pin.sym} 1280 440 0 0 {name=l38 lab=stage_a}
C {lab_pin.sym} 1320 410 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1320 440 0 0 {name=l40 lab=VDD}
T {stage B base, 1:1} -60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M9 l=4u w=52u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l41 lab=stage_b}
C {lab_pin.sym} -20 680 0 0 {name=l42 lab=stage_a}
C {lab_pin.sym} 20 650 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 680 0 0 {name=l44 lab=VDD}
T {22 fingers of 1.2877u, x1.545 with band1} 200 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 0 0 {name=M10 l=4u w=28.33u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l45 lab=extra_b}
C {lab_pin.sym} 240 680 0 0 {name=l46 lab=stage_a}
C {lab_pin.sym} 280 650 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 280 680 0 0 {name=l48 lab=VDD}
T {NMOS half of the band1 transmission gate, 2u} 460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 0 {name=l49 lab=extra_b}
C {lab_pin.sym} 500 680 0 0 {name=l50 lab=band1}
C {lab_pin.sym} 540 710 0 0 {name=l51 lab=stage_b}
C {lab_pin.sym} 540 680 0 0 {name=l52 lab=VSS}
T {dump, 2u as M11's NMOS half; its source is VSS, so it needs no PMOS half} 720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 680 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 650 0 0 {name=l53 lab=extra_b}
C {lab_pin.sym} 760 680 0 0 {name=l54 lab=band1_n}
C {lab_pin.sym} 800 710 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 800 680 0 0 {name=l56 lab=VSS}
T {stage B diode, 31 fingers of 2u by 4u: a quarter of the old density, for the V_DSAT of M14, M16 and M20} 980 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=M13 l=4u w=62u ng=31 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 0 {name=l57 lab=stage_b}
C {lab_pin.sym} 1020 680 0 0 {name=l58 lab=stage_b}
C {lab_pin.sym} 1060 710 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 680 0 0 {name=l60 lab=VSS}
T {stage C base, 2:1, fingers as M13} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 0 {name=M14 l=4u w=124u ng=62 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 0 {name=l61 lab=base_c}
C {lab_pin.sym} 1280 680 0 0 {name=l62 lab=stage_b}
C {lab_pin.sym} 1320 710 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 680 0 0 {name=l64 lab=VSS}
T {PMOS half of the band1 transmission gate, 4u: stage_b sits up to 0.36 V high, where the NMOS half alone conducts poorly} 1500 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 680 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 650 0 0 {name=l214 lab=extra_b}
C {lab_pin.sym} 1540 680 0 0 {name=l215 lab=band1_n}
C {lab_pin.sym} 1580 710 0 0 {name=l216 lab=stage_b}
C {lab_pin.sym} 1580 680 0 0 {name=l217 lab=VDD}
T {cascode} -60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=M15 l=1u w=124u ng=62 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l65 lab=band_current}
C {lab_pin.sym} -20 920 0 0 {name=l66 lab=cascode_c}
C {lab_pin.sym} 20 950 0 0 {name=l67 lab=base_c}
C {lab_pin.sym} 20 920 0 0 {name=l68 lab=VSS}
T {62 fingers of 2.3152u, x2.158 with band2} 200 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 920 0 0 {name=M16 l=4u w=143.54u ng=62 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 890 0 0 {name=l69 lab=extra_c}
C {lab_pin.sym} 240 920 0 0 {name=l70 lab=stage_b}
C {lab_pin.sym} 280 950 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 280 920 0 0 {name=l72 lab=VSS}
T {cascode on cascode_c, M16's fingers at 1u} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 920 0 0 {name=M17 l=1u w=143.54u ng=62 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 890 0 0 {name=l73 lab=switch_c}
C {lab_pin.sym} 500 920 0 0 {name=l74 lab=cascode_c}
C {lab_pin.sym} 540 950 0 0 {name=l75 lab=extra_c}
C {lab_pin.sym} 540 920 0 0 {name=l76 lab=VSS}
T {steer, up to 47 uA: 10u keeps its drop under 40 mV} 720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 920 0 0 {name=M18 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 890 0 0 {name=l77 lab=band_current}
C {lab_pin.sym} 760 920 0 0 {name=l78 lab=band2}
C {lab_pin.sym} 800 950 0 0 {name=l79 lab=switch_c}
C {lab_pin.sym} 800 920 0 0 {name=l80 lab=VSS}
T {dump, as M18} 980 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 920 0 0 {name=M19 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 890 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1020 920 0 0 {name=l82 lab=band2_n}
C {lab_pin.sym} 1060 950 0 0 {name=l83 lab=switch_c}
C {lab_pin.sym} 1060 920 0 0 {name=l84 lab=VSS}
T {0.8 uA for the low cascode gate} 1240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 920 0 0 {name=M22 l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 950 0 0 {name=l85 lab=cascode_low}
C {lab_pin.sym} 1280 920 0 0 {name=l86 lab=stage_a}
C {lab_pin.sym} 1320 890 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1320 920 0 0 {name=l88 lab=VDD}
T {0.8 uA for the stage C cascode gate, as M22} 1500 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 920 0 0 {name=M25 l=4u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 950 0 0 {name=l218 lab=cascode_c}
C {lab_pin.sym} 1540 920 0 0 {name=l219 lab=stage_a}
C {lab_pin.sym} 1580 890 0 0 {name=l220 lab=VDD}
C {lab_pin.sym} 1580 920 0 0 {name=l221 lab=VDD}
T {0.5u by 5u diode, dense, upper half of the stage C cascode gate} 1760 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 920 0 0 {name=M26 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 890 0 0 {name=l222 lab=cascode_c}
C {lab_pin.sym} 1800 920 0 0 {name=l223 lab=cascode_c}
C {lab_pin.sym} 1840 950 0 0 {name=l224 lab=stack_c}
C {lab_pin.sym} 1840 920 0 0 {name=l225 lab=VSS}
T {0.5u by 2u, gate on cascode_c: in triode under M26, so its V_DS and the stage C mirrors' V_DS rise when hot, where their V_DSAT is largest} 2020 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 920 0 0 {name=M27 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 890 0 0 {name=l226 lab=stack_c}
C {lab_pin.sym} 2060 920 0 0 {name=l227 lab=cascode_c}
C {lab_pin.sym} 2100 950 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 2100 920 0 0 {name=l229 lab=VSS}
T {stacked weak-inversion diodes} -60 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l89 lab=cascode_low}
C {lab_pin.sym} -20 1160 0 0 {name=l90 lab=cascode_low}
C {lab_pin.sym} 20 1190 0 0 {name=l91 lab=stack_low}
C {lab_pin.sym} 20 1160 0 0 {name=l92 lab=VSS}
T {2 Vgs, flat over corners} 200 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1160 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 0 {name=l93 lab=stack_low}
C {lab_pin.sym} 240 1160 0 0 {name=l94 lab=stack_low}
C {lab_pin.sym} 280 1190 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 280 1160 0 0 {name=l96 lab=VSS}
T {fine cascode bias, 2 fingers of 1.7u by 1u: short, so its V_DSAT is low and its current falls when cold} 460 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1160 0 0 {name=M20 l=1u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 0 {name=l97 lab=cascode_current}
C {lab_pin.sym} 500 1160 0 0 {name=l98 lab=stage_b}
C {lab_pin.sym} 540 1190 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 540 1160 0 0 {name=l100 lab=VSS}
T {Stages A, B and C multiply by 1.191, 1.545 and 2.158, set on the ring on its DAC at the seven corners and crossings: the product spans band 0 to band 7, and each stage is trimmed against the overlaps it sets at fast and hot, where the ring compresses most (band 6 to 7 for stage A, 1 to 2 and 5 to 6 for stage B, 3 to 4 for stage C). The stage A cascodes sit on R1 above the input diode, the stage C cascodes on M26 and M27, and cascode_low, which the tail uses, on M21 and M23, so no drain follows VDD.} 720 1160 0 0 0.2 0.2 {}
T {reference low-pass, about 3.4 kHz with Cfilter: twice the old resistor, so it carries less noise current into the capacitor, while the few NMOS gates behind it draw little gate current} 1500 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1360 0 0 {name=Rfilter w=0.5u l=6000u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1330 0 0 {name=l200 lab=input}
C {lab_pin.sym} 1560 1390 0 0 {name=l201 lab=input_quiet}
T {15 pF} 1760 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1360 0 0 {name=Cfilter model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 0 {name=l202 lab=input_quiet}
C {lab_pin.sym} 1820 1390 0 0 {name=l203 lab=VSS}
T {bypass while ring_rst is high, so the filter charges with the bias; NMOS alone, because input sits low, and a PMOS half's drain junction leaked about 0.2 nA into input_quiet at 125 C} 2020 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1360 0 0 {name=Mbypass_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1330 0 0 {name=l204 lab=input}
C {lab_pin.sym} 2060 1360 0 0 {name=l205 lab=ref_bypass}
C {lab_pin.sym} 2100 1390 0 0 {name=l206 lab=input_quiet}
C {lab_pin.sym} 2100 1360 0 0 {name=l207 lab=VSS}
