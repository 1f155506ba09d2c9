v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=sum}
C {ipin.sym} -300 30 0 0 {name=p2 lab=cascode_gate}
C {ipin.sym} -300 60 0 0 {name=p3 lab=pcascode}
C {ipin.sym} -300 90 0 0 {name=p4 lab=up}
C {ipin.sym} -300 120 0 0 {name=p5 lab=dn}
C {opin.sym} -300 150 0 0 {name=p6 lab=vtail}
C {iopin.sym} -300 180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VSS}
T {sum diode, weak inversion keeps Vgs near 0.3 V} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=4u w=42u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=sum}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=sum}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
T {1 - alpha, always on, fingers narrowed to 1.826u so the legs add up to the sum diode} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M2 l=4u w=31.035u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l5 lab=base_source}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=sum}
C {lab_pin.sym} 280 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l8 lab=VSS}
T {cascode} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M3 l=2u w=124.14u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=cascode_gate}
C {lab_pin.sym} 540 230 0 0 {name=l11 lab=base_source}
C {lab_pin.sym} 540 200 0 0 {name=l12 lab=VSS}
T {alpha, off while dn, 2.75u fingers} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M4 l=4u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=down_source}
C {lab_pin.sym} 760 200 0 0 {name=l14 lab=sum}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l16 lab=VSS}
T {cascode} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M5 l=2u w=44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l17 lab=down_drain}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=cascode_gate}
C {lab_pin.sym} 1060 230 0 0 {name=l19 lab=down_source}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=VSS}
T {steer} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=dn_n}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=down_drain}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=VSS}
T {dump} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 20 470 0 0 {name=l27 lab=down_drain}
C {lab_pin.sym} 20 440 0 0 {name=l28 lab=VSS}
T {alpha, on while up, 2.75u fingers} 200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M8 l=4u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l29 lab=up_source}
C {lab_pin.sym} 240 440 0 0 {name=l30 lab=sum}
C {lab_pin.sym} 280 470 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 280 440 0 0 {name=l32 lab=VSS}
T {cascode} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M9 l=2u w=44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l33 lab=up_drain}
C {lab_pin.sym} 500 440 0 0 {name=l34 lab=cascode_gate}
C {lab_pin.sym} 540 470 0 0 {name=l35 lab=up_source}
C {lab_pin.sym} 540 440 0 0 {name=l36 lab=VSS}
T {steer} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 760 440 0 0 {name=l38 lab=up}
C {lab_pin.sym} 800 470 0 0 {name=l39 lab=up_drain}
C {lab_pin.sym} 800 440 0 0 {name=l40 lab=VSS}
T {dump} 980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 440 0 0 {name=l42 lab=up_n}
C {lab_pin.sym} 1060 470 0 0 {name=l43 lab=up_drain}
C {lab_pin.sym} 1060 440 0 0 {name=l44 lab=VSS}
T {switch complement} 1240 470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 440 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 440 0 0 {name=l45 lab=up}
C {lab_pin.sym} 1340 440 0 0 {name=l46 lab=up_n}
T {switch complement} -60 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 680 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 680 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 40 680 0 0 {name=l48 lab=dn_n}
T {mirror diode, 20 to 75 uA} 200 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 0 0 {name=M12 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 710 0 0 {name=l49 lab=mirror_source}
C {lab_pin.sym} 240 680 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 280 650 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 280 680 0 0 {name=l52 lab=VDD}
T {cascode, same Vsd as M13} 460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 680 0 0 {name=M16 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l53 lab=mirror}
C {lab_pin.sym} 500 680 0 0 {name=l54 lab=pcascode}
C {lab_pin.sym} 540 650 0 0 {name=l55 lab=mirror_source}
C {lab_pin.sym} 540 680 0 0 {name=l56 lab=VDD}
T {66/32 into the master's two units, 20 uA a unit at band 0} 720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 680 0 0 {name=M13 l=1u w=66u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 710 0 0 {name=l57 lab=master_source}
C {lab_pin.sym} 760 680 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 800 650 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 800 680 0 0 {name=l60 lab=VDD}
T {cascode, keeps vtail off the M13 drain} 980 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=M17 l=0.5u w=66u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 0 {name=l61 lab=vtail}
C {lab_pin.sym} 1020 680 0 0 {name=l62 lab=pcascode}
C {lab_pin.sym} 1060 650 0 0 {name=l63 lab=master_source}
C {lab_pin.sym} 1060 680 0 0 {name=l64 lab=VDD}
T {tail master, two units of 20u, so its own noise is a smaller share of the six 24u units of each stage tail; 20u by 0.5u runs the tails at a quarter of the 5u unit's density, for room under the ring's cascode} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 0 {name=M14 l=0.5u w=20u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 0 {name=l65 lab=vtail}
C {lab_pin.sym} 1280 680 0 0 {name=l66 lab=vtail}
C {lab_pin.sym} 1320 710 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1320 680 0 0 {name=l68 lab=VSS}
T {96u, twice the area for twice the master's gm, so tau stays near 27 ns at band 0 code 0} -60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 920 0 0 {name=C1 model=cap_cmim w=96u l=96u m=1 spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l69 lab=vtail}
C {lab_pin.sym} 0 950 0 0 {name=l70 lab=VSS}
T {Alpha is 11u/42u = 0.262 at the sum. The ring's frequency goes as its tail current to about the 0.72, so the ring answers with a step near 0.18 in frequency, and the slowest corner still reaches 1.5 MHz of bandwidth.} 200 920 0 0 0.2 0.2 {}
