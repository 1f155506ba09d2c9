v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vtail}
C {opin.sym} -300 -390 0 0 {name=p4 lab=ck}
C {iopin.sym} -300 -420 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=VSS}
T {two master copies of 20u, as the stage tail's unit density} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mtail l=0.5u w=20u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vtail}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=btail}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {minimum length for speed} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Minp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=btail}
T {minimum length for speed} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Minn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=amp}
C {lab_pin.sym} 540 30 0 0 {name=l12 lab=btail}
T {mirror load} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mmirror l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=mirror}
T {mirror load} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mout l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l20 lab=amp}
T {small first inverter, light load on amp} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Msquare_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=amp}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=square}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=VSS}
T {small first inverter, light load on amp} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Msquare_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=amp}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=square}
T {taper} 220 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 260 200 0 0 {name=xdrive VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 220 200 0 0 {name=l29 lab=square}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=drive}
T {tile load and divider} 480 230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 520 200 0 0 {name=xout VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 480 200 0 0 {name=l31 lab=drive}
C {lab_pin.sym} 560 200 0 0 {name=l32 lab=ck}
T {wire estimate: first cut's buffer node} 20 1990 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=Cwire_btail m=1 value=9.4f}
C {lab_pin.sym} 0 1970 0 0 {name=lw_Cwire_btail_p lab=btail}
C {lab_pin.sym} 0 2030 0 0 {name=lw_Cwire_btail_m lab=VSS}
T {wire estimate: first cut's buffer node} 1060 2290 0 0 0.2 0.2 {}
C {capa.sym} 1040 2300 0 0 {name=Cwire_amp m=1 value=10f}
C {lab_pin.sym} 1040 2270 0 0 {name=lw_Cwire_amp_p lab=amp}
C {lab_pin.sym} 1040 2330 0 0 {name=lw_Cwire_amp_m lab=VSS}
T {wire estimate: first cut's buffer node} 540 2190 0 0 0.2 0.2 {}
C {capa.sym} 520 2200 0 0 {name=Cwire_mirror m=1 value=8.4f}
C {lab_pin.sym} 520 2170 0 0 {name=lw_Cwire_mirror_p lab=mirror}
C {lab_pin.sym} 520 2230 0 0 {name=lw_Cwire_mirror_m lab=VSS}
T {wire estimate: first cut's buffer node} 280 1990 0 0 0.2 0.2 {}
C {capa.sym} 260 2000 0 0 {name=Cwire_square m=1 value=7f}
C {lab_pin.sym} 260 1970 0 0 {name=lw_Cwire_square_p lab=square}
C {lab_pin.sym} 260 2030 0 0 {name=lw_Cwire_square_m lab=VSS}
T {wire estimate: first cut's buffer node} 280 890 0 0 0.2 0.2 {}
C {capa.sym} 260 900 0 0 {name=Cwire_drive m=1 value=4.6f}
C {lab_pin.sym} 260 870 0 0 {name=lw_Cwire_drive_p lab=drive}
C {lab_pin.sym} 260 930 0 0 {name=lw_Cwire_drive_m lab=VSS}
