v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REF edge catch} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xref VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rst_b}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=qup}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=qup_b}
T {FB edge catch} 360 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=xfb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 -20 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 310 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 310 20 0 0 {name=l8 lab=rst_b}
C {lab_pin.sym} 490 -20 0 0 {name=l9 lab=qdn}
C {lab_pin.sym} 490 0 0 0 {name=l10 lab=qdn_b}
T {both edges in} 760 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 0 0 0 {name=xboth VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -20 0 0 {name=l11 lab=qup}
C {lab_pin.sym} 740 20 0 0 {name=l12 lab=qdn}
C {lab_pin.sym} 860 0 0 0 {name=l13 lab=both}
T {reset delay, closes the PFD dead zone and outlasts the error sample} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1200 0 0 0 {name=xdelay VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l14 lab=both}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=both_late}
T {hold keeps every flip-flop cleared} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 0 0 0 {name=xreset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 -20 0 0 {name=l16 lab=both_late}
C {lab_pin.sym} 1540 20 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=rst_b}
T {drives four DAC switch inputs} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2000 0 0 0 {name=xup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 0 0 0 {name=l19 lab=qup}
C {lab_pin.sym} 2040 0 0 0 {name=l20 lab=up}
T {drives four DAC switch inputs} -40 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 300 0 0 {name=xdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l21 lab=qdn}
C {lab_pin.sym} 40 300 0 0 {name=l22 lab=dn}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=hold}
C {opin.sym} -400 -490 0 0 {name=p4 lab=up}
C {opin.sym} -400 -520 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -550 0 0 {name=p6 lab=qup}
C {opin.sym} -400 -580 0 0 {name=p7 lab=qdn}
C {opin.sym} -400 -610 0 0 {name=p8 lab=qup_b}
C {opin.sym} -400 -640 0 0 {name=p9 lab=qdn_b}
C {opin.sym} -400 -670 0 0 {name=p10 lab=rst_b}
C {iopin.sym} -400 -700 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -730 0 0 {name=p12 lab=VSS}
