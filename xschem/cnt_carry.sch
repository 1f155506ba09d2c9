v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=cin}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=kill}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=p}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=pb}
C {opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {opin.sym} -400 -250 0 0 {name=p6 lab=outb}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
T {carry pass gate} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=p}
C {lab_pin.sym} 20 -90 2 0 {name=l2 lab=cin}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -60 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=M2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -60 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 140 -90 2 0 {name=l6 lab=out}
C {lab_pin.sym} 140 -30 2 0 {name=l7 lab=cin}
C {lab_pin.sym} 140 -60 2 0 {name=l8 lab=VDD}
T {kill gate, to VSS or VDD by stage polarity} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 20 110 2 0 {name=l10 lab=kill}
C {lab_pin.sym} 20 170 2 0 {name=l11 lab=out}
C {lab_pin.sym} 20 140 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 140 0 0 {name=M4 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 140 0 0 {name=l13 lab=p}
C {lab_pin.sym} 140 110 2 0 {name=l14 lab=out}
C {lab_pin.sym} 140 170 2 0 {name=l15 lab=kill}
C {lab_pin.sym} 140 140 2 0 {name=l16 lab=VDD}
T {restoring inverter, drives the next stage and two toggle selects} 300 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l17 lab=out}
C {lab_pin.sym} 320 -90 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 320 -30 2 0 {name=l19 lab=outb}
C {lab_pin.sym} 320 -60 2 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l21 lab=out}
C {lab_pin.sym} 320 10 2 0 {name=l22 lab=outb}
C {lab_pin.sym} 320 70 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 40 2 0 {name=l24 lab=VSS}
