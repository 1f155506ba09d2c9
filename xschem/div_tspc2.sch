v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset inverter} -200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -180 -70 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} -220 -100 2 0 {name=l3 lab=rst}
C {lab_pin.sym} -180 -100 0 0 {name=l4 lab=VDD}
T {small, static} -160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l5 lab=rst_n}
C {lab_pin.sym} -180 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -220 0 2 0 {name=l7 lab=rst}
C {lab_pin.sym} -180 0 0 0 {name=l8 lab=VSS}
T {input stage, A = not(out) while ck low} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l10 lab=p1}
C {lab_pin.sym} -20 -200 2 0 {name=l11 lab=out}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VDD}
T {three in series, 2u to charge A in half a cycle} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 20 -70 0 0 {name=l14 lab=p2}
C {lab_pin.sym} -20 -100 2 0 {name=l15 lab=rst}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=p2}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=a}
C {lab_pin.sym} -20 0 2 0 {name=l19 lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l21 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 100 2 0 {name=l23 lab=out}
C {lab_pin.sym} 20 100 0 0 {name=l24 lab=VSS}
T {discharges A while ck high} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=a}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 200 2 0 {name=l27 lab=rst}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {reset holds A low, so the first edge after release is always a ck rising edge} 40 180 0 0 0.2 0.2 {}
T {precharge stage} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 320 -170 0 0 {name=l30 lab=b}
C {lab_pin.sym} 280 -200 2 0 {name=l31 lab=ck}
C {lab_pin.sym} 320 -200 0 0 {name=l32 lab=VDD}
T {precharge within half a ck cycle} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 320 -70 0 0 {name=l34 lab=b}
C {lab_pin.sym} 280 -100 2 0 {name=l35 lab=rst_n}
C {lab_pin.sym} 320 -100 0 0 {name=l36 lab=VDD}
T {holds B high in reset if ck stops high} 340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l37 lab=b}
C {lab_pin.sym} 320 30 0 0 {name=l38 lab=mid_b}
C {lab_pin.sym} 280 0 2 0 {name=l39 lab=a}
C {lab_pin.sym} 320 0 0 0 {name=l40 lab=VSS}
T {B falls early in the ck high phase} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l41 lab=mid_b}
C {lab_pin.sym} 320 130 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 280 100 2 0 {name=l43 lab=ck}
C {lab_pin.sym} 320 100 0 0 {name=l44 lab=VSS}
T {output stage} 600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l46 lab=out}
C {lab_pin.sym} 580 -200 2 0 {name=l47 lab=b}
C {lab_pin.sym} 620 -200 0 0 {name=l48 lab=VDD}
T {drives feedback and output inverter} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l49 lab=out}
C {lab_pin.sym} 620 -70 0 0 {name=l50 lab=mid_out}
C {lab_pin.sym} 580 -100 2 0 {name=l51 lab=ck}
C {lab_pin.sym} 620 -100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l53 lab=mid_out}
C {lab_pin.sym} 620 30 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 580 0 2 0 {name=l55 lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l57 lab=out}
C {lab_pin.sym} 620 130 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 580 100 2 0 {name=l59 lab=rst}
C {lab_pin.sym} 620 100 0 0 {name=l60 lab=VSS}
T {holds out low in reset if ck stops low} 640 80 0 0 0.2 0.2 {}
T {clock driver for four flip-flops} 900 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 920 -170 0 0 {name=l62 lab=ck2}
C {lab_pin.sym} 880 -200 2 0 {name=l63 lab=out}
C {lab_pin.sym} 920 -200 0 0 {name=l64 lab=VDD}
T {about 20 fF of clock load} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l65 lab=ck2}
C {lab_pin.sym} 920 -70 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 880 -100 2 0 {name=l67 lab=out}
C {lab_pin.sym} 920 -100 0 0 {name=l68 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=rst}
C {opin.sym} -400 -460 0 0 {name=p3 lab=ck2}
C {iopin.sym} -400 -490 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
