v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=t}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=tb}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=cnt}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=cntb}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=ld}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=ldb}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=preset}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=dir}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=dirb}
C {opin.sym} -400 -130 0 0 {name=p10 lab=q}
C {opin.sym} -400 -100 0 0 {name=p11 lab=qb}
C {opin.sym} -400 -70 0 0 {name=p12 lab=p}
C {opin.sym} -400 -40 0 0 {name=p13 lab=pb}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p15 lab=VSS}
T {toggle select, narrow to keep the carry nodes light} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=tb}
C {lab_pin.sym} 20 -90 2 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=next}
C {lab_pin.sym} 20 -60 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=M2 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -60 0 0 {name=l5 lab=t}
C {lab_pin.sym} 140 -90 2 0 {name=l6 lab=next}
C {lab_pin.sym} 140 -30 2 0 {name=l7 lab=q}
C {lab_pin.sym} 140 -60 2 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=t}
C {lab_pin.sym} 20 30 2 0 {name=l10 lab=qb}
C {lab_pin.sym} 20 90 2 0 {name=l11 lab=next}
C {lab_pin.sym} 20 60 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 60 0 0 {name=M4 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 60 0 0 {name=l13 lab=tb}
C {lab_pin.sym} 140 30 2 0 {name=l14 lab=next}
C {lab_pin.sym} 140 90 2 0 {name=l15 lab=qb}
C {lab_pin.sym} 140 60 2 0 {name=l16 lab=VDD}
T {master input and parallel load, small pass gates} 300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l17 lab=cnt}
C {lab_pin.sym} 320 -90 2 0 {name=l18 lab=next}
C {lab_pin.sym} 320 -30 2 0 {name=l19 lab=master}
C {lab_pin.sym} 320 -60 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -60 0 0 {name=M6 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -60 0 0 {name=l21 lab=cntb}
C {lab_pin.sym} 440 -90 2 0 {name=l22 lab=master}
C {lab_pin.sym} 440 -30 2 0 {name=l23 lab=next}
C {lab_pin.sym} 440 -60 2 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l25 lab=ld}
C {lab_pin.sym} 320 30 2 0 {name=l26 lab=preset}
C {lab_pin.sym} 320 90 2 0 {name=l27 lab=master}
C {lab_pin.sym} 320 60 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 0 {name=M8 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 60 0 0 {name=l29 lab=ldb}
C {lab_pin.sym} 440 30 2 0 {name=l30 lab=master}
C {lab_pin.sym} 440 90 2 0 {name=l31 lab=preset}
C {lab_pin.sym} 440 60 2 0 {name=l32 lab=VDD}
T {master latch, keeper 2u long to lose against three pass devices in series} 600 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l33 lab=master}
C {lab_pin.sym} 620 -90 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 620 -30 2 0 {name=l35 lab=master_b}
C {lab_pin.sym} 620 -60 2 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=l37 lab=master}
C {lab_pin.sym} 620 10 2 0 {name=l38 lab=master_b}
C {lab_pin.sym} 620 70 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 40 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=M11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 0 {name=l41 lab=master_b}
C {lab_pin.sym} 740 -90 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 740 -30 2 0 {name=l43 lab=master}
C {lab_pin.sym} 740 -60 2 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 40 0 0 {name=M12 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 40 0 0 {name=l45 lab=master_b}
C {lab_pin.sym} 740 10 2 0 {name=l46 lab=master}
C {lab_pin.sym} 740 70 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 740 40 2 0 {name=l48 lab=VSS}
T {slave latch, open while modify is low or load is high, keeper 1u long} 900 -180 0 0 0.2 0.2 {}
T {q inverter 0.5u/0.8u for the DAC gates and flag logic} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -60 0 0 {name=l49 lab=cntb}
C {lab_pin.sym} 920 -90 2 0 {name=l50 lab=master_b}
C {lab_pin.sym} 920 -30 2 0 {name=l51 lab=slave}
C {lab_pin.sym} 920 -60 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -60 0 0 {name=M14 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 0 {name=l53 lab=cnt}
C {lab_pin.sym} 1040 -90 2 0 {name=l54 lab=slave}
C {lab_pin.sym} 1040 -30 2 0 {name=l55 lab=master_b}
C {lab_pin.sym} 1040 -60 2 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l57 lab=slave}
C {lab_pin.sym} 920 70 2 0 {name=l58 lab=VDD}
C {lab_pin.sym} 920 130 2 0 {name=l59 lab=q}
C {lab_pin.sym} 920 100 2 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l61 lab=slave}
C {lab_pin.sym} 920 170 2 0 {name=l62 lab=q}
C {lab_pin.sym} 920 230 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 200 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 100 0 0 {name=M17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1040 70 2 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1040 130 2 0 {name=l67 lab=slave}
C {lab_pin.sym} 1040 100 2 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=M18 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 200 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1040 170 2 0 {name=l70 lab=slave}
C {lab_pin.sym} 1040 230 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1040 200 2 0 {name=l72 lab=VSS}
T {complement output, drives pass gates only} 1200 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -60 0 0 {name=l73 lab=q}
C {lab_pin.sym} 1220 -90 2 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1220 -30 2 0 {name=l75 lab=qb}
C {lab_pin.sym} 1220 -60 2 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1220 10 2 0 {name=l78 lab=qb}
C {lab_pin.sym} 1220 70 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 40 2 0 {name=l80 lab=VSS}
T {propagate is q equal to dir, full pass gates for the carry stage gates} 1400 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 0 {name=l81 lab=dir}
C {lab_pin.sym} 1420 -90 2 0 {name=l82 lab=q}
C {lab_pin.sym} 1420 -30 2 0 {name=l83 lab=p}
C {lab_pin.sym} 1420 -60 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -60 0 0 {name=M22 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -60 0 0 {name=l85 lab=dirb}
C {lab_pin.sym} 1540 -90 2 0 {name=l86 lab=p}
C {lab_pin.sym} 1540 -30 2 0 {name=l87 lab=q}
C {lab_pin.sym} 1540 -60 2 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 60 0 0 {name=l89 lab=dirb}
C {lab_pin.sym} 1420 30 2 0 {name=l90 lab=qb}
C {lab_pin.sym} 1420 90 2 0 {name=l91 lab=p}
C {lab_pin.sym} 1420 60 2 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 60 0 0 {name=M24 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 60 0 0 {name=l93 lab=dir}
C {lab_pin.sym} 1540 30 2 0 {name=l94 lab=p}
C {lab_pin.sym} 1540 90 2 0 {name=l95 lab=qb}
C {lab_pin.sym} 1540 60 2 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -60 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -60 0 0 {name=l97 lab=p}
C {lab_pin.sym} 1720 -90 2 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1720 -30 2 0 {name=l99 lab=pb}
C {lab_pin.sym} 1720 -60 2 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 40 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 40 0 0 {name=l101 lab=p}
C {lab_pin.sym} 1720 10 2 0 {name=l102 lab=pb}
C {lab_pin.sym} 1720 70 2 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1720 40 2 0 {name=l104 lab=VSS}
