v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vtail}
C {ipin.sym} -300 -390 0 0 {name=p4 lab=vcas}
C {ipin.sym} -300 -420 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 -450 0 0 {name=p6 lab=rst}
C {opin.sym} -300 -480 0 0 {name=p7 lab=outp}
C {opin.sym} -300 -510 0 0 {name=p8 lab=outn}
C {iopin.sym} -300 -540 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -570 0 0 {name=p10 lab=VSS}
T {tail, six units of 24u: 3.6 times the master's 20u, for the current that the drawn ring's wiring needs at 800 MHz; four times the width of the 6u unit for a quarter of its density, so V_DSsat falls by a third and the cascode above keeps room} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mtail l=0.5u w=24u ng=4 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vtail}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ctail}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {cascode, holds the tail off the supply; 120u by 0.26u for a V_DSsat near 0.14 V at typ, so tail and cascode share the 0.36 V under the pair} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Mcascode l=0.26u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=ctail}
T {pair, 40u keeps the next stage's gate load down} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Minp l=0.26u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 540 30 0 0 {name=l12 lab=tail}
T {pair, 40u keeps the next stage's gate load down} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Minn l=0.26u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=tail}
T {diode half, carries half the tail and sets the swing at its V_SG} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mdiode_n l=0.26u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l20 lab=outn}
T {current source, a copy of the vbp diode: half the tail at once} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mload_n l=0.26u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=outn}
T {diode half, carries half the tail and sets the swing at its V_SG} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mdiode_p l=0.26u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=outp}
T {current source, a copy of the vbp diode: half the tail at once} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=Mload_p l=0.26u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 280 230 0 0 {name=l32 lab=outp}
T {reset pulls outn below the low level} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Mreset l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 540 200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 540 230 0 0 {name=l36 lab=VSS}
T {matches the reset drain on outp} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=Mdummy l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 800 230 0 0 {name=l40 lab=VSS}
T {wire estimate: first cut 31 fF, 1.5x for the longer row} 20 590 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cwire_tail m=1 value=47f}
C {lab_pin.sym} 0 570 0 0 {name=lw_Cwire_tail_p lab=tail}
C {lab_pin.sym} 0 630 0 0 {name=lw_Cwire_tail_m lab=VSS}
T {wire estimate: first cut 39 fF, 1.5x for the longer row} 280 590 0 0 0.2 0.2 {}
C {capa.sym} 260 600 0 0 {name=Cwire_ctail m=1 value=58f}
C {lab_pin.sym} 260 570 0 0 {name=lw_Cwire_ctail_p lab=ctail}
C {lab_pin.sym} 260 630 0 0 {name=lw_Cwire_ctail_m lab=VSS}
