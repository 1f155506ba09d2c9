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
T {2x unit, 20 uA, a copy of the V_SG/R reference's mirror Mref_mirror} 980 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=M12 l=2u w=24u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l59 lab=drain_dac}
C {lab_pin.sym} 1020 680 0 0 {name=l60 lab=pref}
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
T {Reference for the DAC: I = V_SG/R. Mref_diode, matched to the ring's load diodes, carries the same current as rppd Rref, and the amplifier holds x at the diode's level d, so I follows V_SG(Mref_diode)/R and the ring's frequency follows 1/(R*C). The amplifier's output o drives Mshift into the sinks' diode, so the loop works at every corner: an NMOS pair driving the sinks' gate directly left the pair in triode at fast and hot. The amplifier's tail is a copy of the sinks, so its offset does not move with VDD (0.01 to 0.05 % of current for 1 % of VDD). With no current it has no tail either, so Mstart_pull holds s high and Mstart_kick pulls o down until Mstart_sense sees the sinks' gate rise.} -60 1320 0 0 0.25 0.25 {}
T {ring load's L; 20u at 20 uA runs at the band-0 load diode's density, so V_SG tracks the ring's swing where the spread is widest} 30 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mref_diode l=0.26u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=lr1 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=lr2 lab=d}
C {lab_pin.sym} 20 1430 0 0 {name=lr3 lab=d}
C {lab_pin.sym} 20 1400 0 0 {name=lr4 lab=VDD}
T {rppd only (no rsil): 19.5 uA at typ from V_SG/R, which puts band 0 code 0 under 400 MHz at fast and hot; rsil's +3100 ppm/K would push the current the wrong way} 200 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=Rref w=1u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1370 0 0 {name=lr5 lab=VDD}
C {lab_pin.sym} 260 1430 0 0 {name=lr6 lab=x}
T {sinks of d, x and the output: one size, long for matching; d and x sit at the same level, so no cascode} 550 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=Msink_d l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=lr7 lab=d}
C {lab_pin.sym} 500 1400 0 0 {name=lr8 lab=g}
C {lab_pin.sym} 540 1430 0 0 {name=lr9 lab=VSS}
C {lab_pin.sym} 540 1400 0 0 {name=lr10 lab=VSS}
T {matched to Msink_d} 810 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=Msink_x l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=lr11 lab=x}
C {lab_pin.sym} 760 1400 0 0 {name=lr12 lab=g}
C {lab_pin.sym} 800 1430 0 0 {name=lr13 lab=VSS}
C {lab_pin.sym} 800 1400 0 0 {name=lr14 lab=VSS}
T {the output copy into Mref_mirror} 1070 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=Msink_out l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=lr15 lab=pref}
C {lab_pin.sym} 1020 1400 0 0 {name=lr16 lab=g}
C {lab_pin.sym} 1060 1430 0 0 {name=lr17 lab=VSS}
C {lab_pin.sym} 1060 1400 0 0 {name=lr18 lab=VSS}
T {sets the sinks' gate from Mshift's current} 1330 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=Msink_diode l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=lr19 lab=g}
C {lab_pin.sym} 1280 1400 0 0 {name=lr20 lab=g}
C {lab_pin.sym} 1320 1430 0 0 {name=lr21 lab=VSS}
C {lab_pin.sym} 1320 1400 0 0 {name=lr22 lab=VSS}
T {takes the amplifier's output to the sinks' gate; four loads' width at four times their current, so o sits at the loads' level and the offset stays within 0.6 mV} 30 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=Mshift l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=lr23 lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=lr24 lab=o}
C {lab_pin.sym} 20 1730 0 0 {name=lr25 lab=g}
C {lab_pin.sym} 20 1700 0 0 {name=lr26 lab=VDD}
T {amplifier pair, x side; o falls as x rises, which raises g} 290 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1700 0 0 {name=Mamp_x l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1670 0 0 {name=lr27 lab=o}
C {lab_pin.sym} 240 1700 0 0 {name=lr28 lab=x}
C {lab_pin.sym} 280 1730 0 0 {name=lr29 lab=t}
C {lab_pin.sym} 280 1700 0 0 {name=lr30 lab=VSS}
T {amplifier pair, d side} 550 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1700 0 0 {name=Mamp_d l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1670 0 0 {name=lr31 lab=a}
C {lab_pin.sym} 500 1700 0 0 {name=lr32 lab=d}
C {lab_pin.sym} 540 1730 0 0 {name=lr33 lab=t}
C {lab_pin.sym} 540 1700 0 0 {name=lr34 lab=VSS}
T {mirror load, diode on the d side} 810 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1700 0 0 {name=Mamp_load l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1670 0 0 {name=lr35 lab=VDD}
C {lab_pin.sym} 760 1700 0 0 {name=lr36 lab=a}
C {lab_pin.sym} 800 1730 0 0 {name=lr37 lab=a}
C {lab_pin.sym} 800 1700 0 0 {name=lr38 lab=VDD}
T {mirror load, output o} 1070 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1700 0 0 {name=Mamp_out l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 0 {name=lr39 lab=VDD}
C {lab_pin.sym} 1020 1700 0 0 {name=lr40 lab=a}
C {lab_pin.sym} 1060 1730 0 0 {name=lr41 lab=o}
C {lab_pin.sym} 1060 1700 0 0 {name=lr42 lab=VDD}
T {dominant pole of the loop on o (about 10 pF, 16 kHz against a loop gain near 500, so about 9 MHz of bandwidth against the x node near 75 MHz), referred to VDD like Mshift's source} 30 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=Camp model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=lr45 lab=o}
C {lab_pin.sym} 0 2030 0 0 {name=lr46 lab=VDD}
T {diode through its cascode, as M5 and M6; 2x unit at 20 uA, the size of M12 so that M12 copies it 1:1} 290 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=Mref_mirror l=2u w=24u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=lr47 lab=VDD}
C {lab_pin.sym} 240 2000 0 0 {name=lr48 lab=pref}
C {lab_pin.sym} 280 2030 0 0 {name=lr49 lab=pd}
C {lab_pin.sym} 280 2000 0 0 {name=lr50 lab=VDD}
T {cascode on the core's pcasc, as M6} 550 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=Mref_cascode l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=lr51 lab=pd}
C {lab_pin.sym} 500 2000 0 0 {name=lr52 lab=pcasc}
C {lab_pin.sym} 540 2030 0 0 {name=lr53 lab=pref}
C {lab_pin.sym} 540 2000 0 0 {name=lr54 lab=VDD}
T {amplifier tail, half the reference current: a quarter in each load} 1330 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1700 0 0 {name=Mamp_tail l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 0 {name=lr1 lab=t}
C {lab_pin.sym} 1280 1700 0 0 {name=lr2 lab=g}
C {lab_pin.sym} 1320 1730 0 0 {name=lr3 lab=VSS}
C {lab_pin.sym} 1320 1700 0 0 {name=lr4 lab=VSS}
T {start-up: weak pull-up on s, nanoamperes} 810 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2100 0 0 {name=Mstart_pull l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=lr5 lab=VDD}
C {lab_pin.sym} 760 2100 0 0 {name=lr6 lab=VSS}
C {lab_pin.sym} 800 2130 0 0 {name=lr7 lab=s}
C {lab_pin.sym} 800 2100 0 0 {name=lr8 lab=VDD}
T {start-up: pulls s low once the sinks' gate is up} 1070 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=Mstart_sense l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 0 {name=lr9 lab=s}
C {lab_pin.sym} 1020 2100 0 0 {name=lr10 lab=g}
C {lab_pin.sym} 1060 2130 0 0 {name=lr11 lab=VSS}
C {lab_pin.sym} 1060 2100 0 0 {name=lr12 lab=VSS}
T {start-up: pulls o low while s is high, which turns Mshift and the sinks on} 1330 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2100 0 0 {name=Mstart_kick l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2070 0 0 {name=lr13 lab=o}
C {lab_pin.sym} 1280 2100 0 0 {name=lr14 lab=s}
C {lab_pin.sym} 1320 2130 0 0 {name=lr15 lab=VSS}
C {lab_pin.sym} 1320 2100 0 0 {name=lr16 lab=VSS}
