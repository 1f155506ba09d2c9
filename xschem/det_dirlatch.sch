v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock from Q_N, which leads Q} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xup_sample0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=qup_b}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=up_sample1}
T {sample delay, sets the dead zone} 360 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=xup_sample1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=up_sample1}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=up_sample2}
T {sample delay, sets the dead zone} 760 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 0 0 0 {name=xup_sample2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 0 0 0 {name=l5 lab=up_sample2}
C {lab_pin.sym} 840 0 0 0 {name=l6 lab=up_sample3}
T {clock from Q_N, which leads Q} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xdn_sample0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l7 lab=qdn_b}
C {lab_pin.sym} 1240 0 0 0 {name=l8 lab=dn_sample1}
T {sample delay, sets the dead zone} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 0 0 0 {name=xdn_sample1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 0 0 0 {name=l9 lab=dn_sample1}
C {lab_pin.sym} 1640 0 0 0 {name=l10 lab=dn_sample2}
T {sample delay, sets the dead zone} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=xdn_sample2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 0 0 0 {name=l11 lab=dn_sample2}
C {lab_pin.sym} 2040 0 0 0 {name=l12 lab=dn_sample3}
T {REF in while FB not yet} -40 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=xcatch_up VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 280 0 0 {name=l13 lab=up_sample3}
C {lab_pin.sym} -90 300 0 0 {name=l14 lab=qdn_b}
C {lab_pin.sym} -90 320 0 0 {name=l15 lab=rst_b}
C {lab_pin.sym} 90 280 0 0 {name=l16 lab=err_up}
C {lab_pin.sym} 90 300 0 0 {name=l17 lab=err_up_b}
T {FB in while REF not yet} 360 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 300 0 0 {name=xcatch_dn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 280 0 0 {name=l18 lab=dn_sample3}
C {lab_pin.sym} 310 300 0 0 {name=l19 lab=qup_b}
C {lab_pin.sym} 310 320 0 0 {name=l20 lab=rst_b}
C {lab_pin.sym} 490 280 0 0 {name=l21 lab=err_dn}
C {lab_pin.sym} 490 300 0 0 {name=l22 lab=err_dn_b}
T {starts the MODIFY ring} 760 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 800 300 0 0 {name=xstart VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 280 0 0 {name=l23 lab=err_up}
C {lab_pin.sym} 740 320 0 0 {name=l24 lab=err_dn}
C {lab_pin.sym} 860 300 0 0 {name=l25 lab=start}
T {direction latch, set side} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 300 0 0 {name=xset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 280 0 0 {name=l26 lab=err_up}
C {lab_pin.sym} 1140 320 0 0 {name=l27 lab=dir_int}
C {lab_pin.sym} 1260 300 0 0 {name=l28 lab=dir_b}
T {direction latch, clear side; hold leaves DIR low} 1560 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1600 300 0 0 {name=xclear VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 260 0 0 {name=l29 lab=err_dn}
C {lab_pin.sym} 1540 300 0 0 {name=l30 lab=dir_b}
C {lab_pin.sym} 1540 340 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 1660 300 0 0 {name=l32 lab=dir_int}
T {drives counter data inputs} 1960 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2000 300 0 0 {name=xdir VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 300 0 0 {name=l33 lab=dir_int}
C {lab_pin.sym} 2040 300 0 0 {name=l34 lab=dir}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=qup}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=qdn}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=qup_b}
C {ipin.sym} -400 -490 0 0 {name=p4 lab=qdn_b}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=rst_b}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=hold}
C {opin.sym} -400 -580 0 0 {name=p7 lab=start}
C {opin.sym} -400 -610 0 0 {name=p8 lab=dir}
C {iopin.sym} -400 -640 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p10 lab=VSS}
