v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=vtail}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=iref_sw}
C {opin.sym} -300 -360 0 0 {name=p3 lab=vbp}
C {opin.sym} -300 -390 0 0 {name=p4 lab=vcas}
C {iopin.sym} -300 -420 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=VSS}
C {ipin.sym} -300 -480 0 0 {name=p7 lab=ref_bypass}
T {iref_sw diode, long for mirror accuracy} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref_sw}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=iref_sw}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {matched to Mref in length and layout} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Mswing l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=iref_quiet}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vref}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=VSS}
T {balance drop about 0.18 V at 20 uA} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=Rswing w=1u l=32.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vref}
T {80 uA keeps the vcas node fast} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Mcas_sink l=4u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l11 lab=iref_sw}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=cas_mirror}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
T {long, keeps vcas off the supply} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mcas_diode l=4u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=cas_mirror}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=cas_mirror}
T {long, keeps vcas off the supply} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mcas_source l=4u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l19 lab=cas_mirror}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=vcas}
T {vcas near 0.8 V} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mcas_bias l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=vcas}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vcas}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
T {1 pF holds vcas against the tail edges} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=Ccas model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l27 lab=vcas}
C {lab_pin.sym} 260 230 0 0 {name=l28 lab=VSS}
T {half of a stage tail} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Mtail l=0.5u w=5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l29 lab=vtail}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 540 170 0 0 {name=l31 lab=ctail}
C {lab_pin.sym} 540 230 0 0 {name=l32 lab=VSS}
T {half of a stage cascode} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=Mcascode l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 800 200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 800 170 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 800 230 0 0 {name=l36 lab=ctail}
T {half of a stage pair device} 1070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=Mon l=0.26u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1060 170 0 0 {name=l39 lab=vrep}
C {lab_pin.sym} 1060 230 0 0 {name=l40 lab=tail}
T {full stage load at half current} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=Mdiode l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l41 lab=vrep}
C {lab_pin.sym} 1320 200 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1320 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1320 230 0 0 {name=l44 lab=vrep}
T {full stage load at half current} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mload l=0.26u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l48 lab=vrep}
T {level shift into the amplifier input range} 290 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=Mshift_rep l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l49 lab=vrep}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 280 370 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 280 430 0 0 {name=l52 lab=vrep_low}
T {level shift into the amplifier input range} 550 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=Mshift_ref l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l53 lab=vref}
C {lab_pin.sym} 540 400 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 540 370 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 540 430 0 0 {name=l56 lab=vref_low}
T {follower current} 810 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=Msink_rep l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l57 lab=iref_sw}
C {lab_pin.sym} 800 400 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 800 370 0 0 {name=l59 lab=vrep_low}
C {lab_pin.sym} 800 430 0 0 {name=l60 lab=VSS}
T {follower current} 1070 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=Msink_ref l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l61 lab=iref_sw}
C {lab_pin.sym} 1060 400 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1060 370 0 0 {name=l63 lab=vref_low}
C {lab_pin.sym} 1060 430 0 0 {name=l64 lab=VSS}
T {40 uA sets the loop pole} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=Mamp_tail l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l65 lab=iref_sw}
C {lab_pin.sym} 1320 400 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1320 370 0 0 {name=l67 lab=amp_tail}
C {lab_pin.sym} 1320 430 0 0 {name=l68 lab=VSS}
T {long for gain} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mamp_rep l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l69 lab=vrep_low}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l71 lab=amp_mirror}
C {lab_pin.sym} 20 630 0 0 {name=l72 lab=amp_tail}
T {long for gain} 290 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=Mamp_ref l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l73 lab=vref_low}
C {lab_pin.sym} 280 600 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 280 570 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 280 630 0 0 {name=l76 lab=amp_tail}
T {mirror load} 550 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=Mamp_diode l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l77 lab=amp_mirror}
C {lab_pin.sym} 540 600 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 540 570 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 540 630 0 0 {name=l80 lab=amp_mirror}
T {mirror load} 810 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=Mamp_out l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l81 lab=amp_mirror}
C {lab_pin.sym} 800 600 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 800 570 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 800 630 0 0 {name=l84 lab=vbp}
T {0.5 pF to VDD: dominant pole, and vbp follows a fast supply step} 1070 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=Ccomp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 1040 630 0 0 {name=l86 lab=VDD}
T {swing reference low-pass, about 7 kHz with Cfilter, as the DAC's} 30 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=Rfilter w=0.5u l=3000u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 990 0 0 {name=l200 lab=iref_sw}
C {lab_pin.sym} 0 1050 0 0 {name=l201 lab=iref_quiet}
T {15 pF} 290 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1020 0 0 {name=Cfilter model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 260 990 0 0 {name=l202 lab=iref_quiet}
C {lab_pin.sym} 260 1050 0 0 {name=l203 lab=VSS}
T {bypass while ring_rst is high} 550 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1020 0 0 {name=Mbypass_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 990 0 0 {name=l204 lab=iref_sw}
C {lab_pin.sym} 500 1020 0 0 {name=l205 lab=ref_bypass}
C {lab_pin.sym} 540 1050 0 0 {name=l206 lab=iref_quiet}
C {lab_pin.sym} 540 1020 0 0 {name=l207 lab=VSS}
T {bypass, PMOS half} 810 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1020 0 0 {name=Mbypass_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 990 0 0 {name=l208 lab=iref_sw}
C {lab_pin.sym} 760 1020 0 0 {name=l209 lab=ref_bypass_n}
C {lab_pin.sym} 800 1050 0 0 {name=l210 lab=iref_quiet}
C {lab_pin.sym} 800 1020 0 0 {name=l211 lab=VDD}
T {bypass complement} 1070 1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 1020 0 0 {name=xbypass VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 1020 0 0 {name=l212 lab=ref_bypass}
C {lab_pin.sym} 1080 1020 0 0 {name=l213 lab=ref_bypass_n}
