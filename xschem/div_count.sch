v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset, active low at the flip-flops} -400 -330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -250 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -250 2 0 {name=l1 lab=rst}
C {lab_pin.sym} -360 -250 0 0 {name=l2 lab=rst_n}
T {load value K = M - 1 = 3 + msel, static} -400 -130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -50 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 -50 2 0 {name=l3 lab=msel0}
C {lab_pin.sym} -360 -50 0 0 {name=l4 lab=k0}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} -400 100 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -460 80 2 0 {name=l5 lab=msel1}
C {lab_pin.sym} -460 120 2 0 {name=l6 lab=msel0}
C {lab_pin.sym} -340 100 0 0 {name=l7 lab=k1}
T {msel2 high implies msel1 and msel0 low} -460 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} -400 270 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -460 230 2 0 {name=l8 lab=msel2}
C {lab_pin.sym} -460 270 2 0 {name=l9 lab=msel1}
C {lab_pin.sym} -460 310 2 0 {name=l10 lab=msel0}
C {lab_pin.sym} -340 270 0 0 {name=l11 lab=k2}
T {decrement} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 0 -250 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -270 2 0 {name=l12 lab=c1}
C {lab_pin.sym} -60 -230 2 0 {name=l13 lab=c0}
C {lab_pin.sym} 60 -250 0 0 {name=l14 lab=d1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 -100 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -120 2 0 {name=l15 lab=c1}
C {lab_pin.sym} -60 -80 2 0 {name=l16 lab=c0}
C {lab_pin.sym} 60 -100 0 0 {name=l17 lab=c1_or_c0}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 0 50 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 30 2 0 {name=l18 lab=c2}
C {lab_pin.sym} -60 70 2 0 {name=l19 lab=c1_or_c0}
C {lab_pin.sym} 60 50 0 0 {name=l20 lab=d2}
T {slowest data path: or2, xnor2, mux2} -60 -20 0 0 0.2 0.2 {}
T {count is zero, count is one} 0 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 300 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 260 2 0 {name=l21 lab=c2}
C {lab_pin.sym} -60 300 2 0 {name=l22 lab=c1}
C {lab_pin.sym} -60 340 2 0 {name=l23 lab=c0}
C {lab_pin.sym} 60 300 0 0 {name=l24 lab=zero}
T {reload select, nor3 for speed} -60 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 480 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 440 2 0 {name=l25 lab=c2}
C {lab_pin.sym} -60 480 2 0 {name=l26 lab=c1}
C {lab_pin.sym} -60 520 2 0 {name=l27 lab=c0_n}
C {lab_pin.sym} 60 480 0 0 {name=l28 lab=one}
T {reload K at count zero} 300 -330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 300 -250 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -270 2 0 {name=l29 lab=c0_n}
C {lab_pin.sym} 260 -230 2 0 {name=l30 lab=k0}
C {lab_pin.sym} 260 -190 2 0 {name=l31 lab=zero}
C {lab_pin.sym} 340 -250 0 0 {name=l32 lab=next0}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 300 -50 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -70 2 0 {name=l33 lab=d1}
C {lab_pin.sym} 260 -30 2 0 {name=l34 lab=k1}
C {lab_pin.sym} 260 10 2 0 {name=l35 lab=zero}
C {lab_pin.sym} 340 -50 0 0 {name=l36 lab=next1}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 300 150 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 130 2 0 {name=l37 lab=d2}
C {lab_pin.sym} 260 170 2 0 {name=l38 lab=k2}
C {lab_pin.sym} 260 210 2 0 {name=l39 lab=zero}
C {lab_pin.sym} 340 150 0 0 {name=l40 lab=next2}
C {capa.sym} 300 330 0 0 {name=C1 m=1 value=4f}
C {lab_pin.sym} 300 300 0 0 {name=l41 lab=zero}
C {lab_pin.sym} 300 360 0 0 {name=l42 lab=VSS}
T {wire estimate, three mux selects} 320 320 0 0 0.2 0.2 {}
T {count and fb registers on ck2} 650 -330 0 0 0.2 0.2 {}
T {reset gives count 0, so the first ck2 edge loads K} 650 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 -230 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 610 -250 2 0 {name=l43 lab=ck2}
C {lab_pin.sym} 610 -230 2 0 {name=l44 lab=next0}
C {lab_pin.sym} 610 -210 2 0 {name=l45 lab=rst_n}
C {lab_pin.sym} 790 -250 0 0 {name=l46 lab=c0}
C {lab_pin.sym} 790 -230 0 0 {name=l47 lab=c0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 -80 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 610 -100 2 0 {name=l48 lab=ck2}
C {lab_pin.sym} 610 -80 2 0 {name=l49 lab=next1}
C {lab_pin.sym} 610 -60 2 0 {name=l50 lab=rst_n}
C {lab_pin.sym} 790 -100 0 0 {name=l51 lab=c1}
C {lab_pin.sym} 790 -80 0 0 {name=l52 lab=c1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 70 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 610 50 2 0 {name=l53 lab=ck2}
C {lab_pin.sym} 610 70 2 0 {name=l54 lab=next2}
C {lab_pin.sym} 610 90 2 0 {name=l55 lab=rst_n}
C {lab_pin.sym} 790 50 0 0 {name=l56 lab=c2}
C {lab_pin.sym} 790 70 0 0 {name=l57 lab=c2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 220 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 610 200 2 0 {name=l58 lab=ck2}
C {lab_pin.sym} 610 220 2 0 {name=l59 lab=one}
C {lab_pin.sym} 610 240 2 0 {name=l60 lab=rst_n}
C {lab_pin.sym} 790 200 0 0 {name=l61 lab=fb}
C {lab_pin.sym} 790 220 0 0 {name=l62 lab=fb_n}
T {fb register, Q drives the detector and controller} 650 240 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ck2}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=msel2}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=msel1}
C {ipin.sym} -400 -490 0 0 {name=p4 lab=msel0}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=rst}
C {opin.sym} -400 -550 0 0 {name=p6 lab=fb}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p8 lab=VSS}
