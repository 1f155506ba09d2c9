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
T {iref_sw diode, long for mirror accuracy} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref_sw}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=iref_sw}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {20 uA floor for vcas, so the replica and vbp start before the master's share below exists} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Mcas_sink l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l11 lab=iref_sw}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=cas_mirror}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
T {long and wide (W/L 8): saturated with room at 1.14 V, so vcas does not follow the supply} 1070 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=Mcas_diode l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=cas_mirror}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=cas_mirror}
T {long and wide (W/L 8): the 4u by 4u source sat in triode and moved vcas by 0.3 of any supply change} 1330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mcas_source l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l19 lab=cas_mirror}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=vcas}
T {wide-swing cascode bias: a diode of the cascode's length at about eight times its density, so vcas follows the cascode's V_GS at the stages' current and the tail keeps its V_DSsat over bands and corners} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mcas_bias l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=vcas}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vcas}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
T {1 pF holds vcas against the tail edges} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=Ccas model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l27 lab=vcas}
C {lab_pin.sym} 260 230 0 0 {name=l28 lab=VSS}
T {three units of the stage tail's 24u: half a stage tail, so vbp moves with every change of the master at once} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Mff_tail l=0.5u w=24u ng=4 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l29 lab=vtail}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 540 170 0 0 {name=l31 lab=ff_source}
C {lab_pin.sym} 540 230 0 0 {name=l32 lab=VSS}
T {cascode at the stage tails' density, holds the copies' drains as theirs} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=Mff_cascode l=0.26u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 800 200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 800 170 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 800 230 0 0 {name=l36 lab=ff_source}
T {diode matched to the stage current sources, which carry what it carries} 1070 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=Mvbp l=0.26u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 1060 200 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1060 170 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1060 230 0 0 {name=l40 lab=vbp}
T {wire estimate: first cut's mirror node} 20 890 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=Cwire_cas_mirror m=1 value=36f}
C {lab_pin.sym} 0 870 0 0 {name=lw_Cwire_cas_mirror_p lab=cas_mirror}
C {lab_pin.sym} 0 930 0 0 {name=lw_Cwire_cas_mirror_m lab=VSS}
T {wire estimate: first cut's replica tail node} 280 890 0 0 0.2 0.2 {}
C {capa.sym} 260 900 0 0 {name=Cwire_ff_source m=1 value=18f}
C {lab_pin.sym} 260 870 0 0 {name=lw_Cwire_ff_source_p lab=ff_source}
C {lab_pin.sym} 260 930 0 0 {name=lw_Cwire_ff_source_m lab=VSS}
T {copy of the vbp diode at 1/8: a sixteenth of the stage tail into the vcas diode, so vcas tracks the ring's current} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=Mvc_src l=0.26u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=lr1 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=lr2 lab=vbp}
C {lab_pin.sym} 1320 230 0 0 {name=lr3 lab=vcas}
C {lab_pin.sym} 1320 200 0 0 {name=lr4 lab=VDD}
