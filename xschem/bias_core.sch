v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 0 0 0 {name=p1 lab=iref_dac}
C {opin.sym} -300 30 0 0 {name=p2 lab=iref_sw}
C {opin.sym} -300 60 0 0 {name=p3 lab=iref_mod}
C {iopin.sym} -300 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VSS}
T {unit NMOS, long for low lambda} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {4x unit, sets gm by ln 4} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M2 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=cascode_source}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=source}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=VSS}
T {holds M2 drain near M1 drain} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M18 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=ncasc}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=cascode_source}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=VSS}
T {half of the core resistor in rppd, 10 uA in the core} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R1 w=1u l=16.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l13 lab=source}
C {lab_pin.sym} 780 230 0 0 {name=l14 lab=core_mid}
T {10 uA mirror unit, wide for pbias headroom} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M3 l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l15 lab=drain1}
C {lab_pin.sym} 1020 200 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l18 lab=VDD}
T {cascode, wide for low Vsg} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 1280 200 0 0 {name=l20 lab=pcasc}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=drain1}
C {lab_pin.sym} 1320 200 0 0 {name=l22 lab=VDD}
T {10 uA mirror unit, diode via cascode} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M5 l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=drain2}
C {lab_pin.sym} -20 440 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 20 410 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l26 lab=VDD}
T {cascode} 200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 240 440 0 0 {name=l28 lab=pcasc}
C {lab_pin.sym} 280 410 0 0 {name=l29 lab=drain2}
C {lab_pin.sym} 280 440 0 0 {name=l30 lab=VDD}
T {2.5 uA into cascode bias} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l31 lab=pcasc}
C {lab_pin.sym} 500 440 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 540 470 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 540 440 0 0 {name=l34 lab=VSS}
T {narrow long diode, keeps the mirrors 0.13 V clear of triode at slow and cold} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l35 lab=pcasc}
C {lab_pin.sym} 760 440 0 0 {name=l36 lab=pcasc}
C {lab_pin.sym} 800 410 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 800 440 0 0 {name=l38 lab=VDD}
T {weak pull-up, 0.1 uA} 980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M9 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l39 lab=startup}
C {lab_pin.sym} 1020 440 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1060 410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1060 440 0 0 {name=l42 lab=VDD}
T {M1/10, releases above 1 uA in the core} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M10 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l43 lab=startup}
C {lab_pin.sym} 1280 440 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 1320 470 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 440 0 0 {name=l46 lab=VSS}
T {kick from pbias into nbias} -60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} -20 680 0 0 {name=l48 lab=startup}
C {lab_pin.sym} 20 710 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 20 680 0 0 {name=l50 lab=VSS}
T {2.5 uA for the cascode gate} 200 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 0 0 {name=M19 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l51 lab=ncasc}
C {lab_pin.sym} 240 680 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 280 650 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 280 680 0 0 {name=l54 lab=VDD}
T {narrow diode, 0.2 V above nbias} 460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 0 {name=l55 lab=ncasc}
C {lab_pin.sym} 500 680 0 0 {name=l56 lab=ncasc}
C {lab_pin.sym} 540 710 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 540 680 0 0 {name=l58 lab=VSS}
T {Start-up: at zero current nbias is low and M9 holds startup high, so M11 pulls pbias down and nbias up. Once the loop runs, M10 pulls startup to VSS and M11 is off with a negative Vgs.} 720 680 0 0 0.2 0.2 {}
T {2x unit, 20 uA} 980 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=M12 l=2u w=24u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l59 lab=drain_dac}
C {lab_pin.sym} 1020 680 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 1060 650 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1060 680 0 0 {name=l62 lab=VDD}
T {cascode} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 680 0 0 {name=M13 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l63 lab=iref_dac}
C {lab_pin.sym} 1280 680 0 0 {name=l64 lab=pcasc}
C {lab_pin.sym} 1320 650 0 0 {name=l65 lab=drain_dac}
C {lab_pin.sym} 1320 680 0 0 {name=l66 lab=VDD}
T {2x unit, 20 uA} -60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=M14 l=2u w=24u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l67 lab=drain_sw}
C {lab_pin.sym} -20 920 0 0 {name=l68 lab=pbias}
C {lab_pin.sym} 20 890 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 20 920 0 0 {name=l70 lab=VDD}
T {cascode} 200 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 920 0 0 {name=M15 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 950 0 0 {name=l71 lab=iref_sw}
C {lab_pin.sym} 240 920 0 0 {name=l72 lab=pcasc}
C {lab_pin.sym} 280 890 0 0 {name=l73 lab=drain_sw}
C {lab_pin.sym} 280 920 0 0 {name=l74 lab=VDD}
T {1x unit, 10 uA} 460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 920 0 0 {name=M16 l=2u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 0 {name=l75 lab=drain_mod}
C {lab_pin.sym} 500 920 0 0 {name=l76 lab=pbias}
C {lab_pin.sym} 540 890 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 540 920 0 0 {name=l78 lab=VDD}
T {cascode} 720 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 920 0 0 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 950 0 0 {name=l79 lab=iref_mod}
C {lab_pin.sym} 760 920 0 0 {name=l80 lab=pcasc}
C {lab_pin.sym} 800 890 0 0 {name=l81 lab=drain_mod}
C {lab_pin.sym} 800 920 0 0 {name=l82 lab=VDD}
T {other half in rsil, whose +3100 ppm/K holds the core current down when hot} -60 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1160 0 0 {name=R2 w=0.5u l=305u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1130 0 0 {name=l200 lab=core_mid}
C {lab_pin.sym} 0 1190 0 0 {name=l201 lab=VSS}
