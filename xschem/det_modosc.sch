v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_mod diode, long L for mirror matching} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNdiode l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref_mod}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref_mod}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {copies iref_mod to the PMOS diode} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNmirror l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref_mod}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {PMOS diode, same size as the starved source} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPdiode l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {about 100 fF, holds the NMOS bias against switch kicks} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cbias_n model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=iref_mod}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=VSS}
T {about 100 fF, holds the PMOS bias against switch kicks} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cbias_p model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=vbp}
T {gate holds a begun pulse to its end} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2000 0 0 0 {name=xgate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1920 -40 0 0 {name=l17 lab=start}
C {lab_pin.sym} 1920 0 0 0 {name=l18 lab=pulse}
C {lab_pin.sym} 1920 40 0 0 {name=l19 lab=back}
C {lab_pin.sym} 2080 0 0 0 {name=l20 lab=ring}
T {pulse in progress; hold clears it, so a latch that powers up set cannot run a pulse} -40 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 300 0 0 {name=xkeep VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 280 0 0 {name=l21 lab=ring}
C {lab_pin.sym} -60 320 0 0 {name=l57 lab=hold}
C {lab_pin.sym} 60 300 0 0 {name=l22 lab=pulse}
T {drives the counter clocks} 360 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 300 0 0 {name=xout VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 300 0 0 {name=l23 lab=ring}
C {lab_pin.sym} 440 300 0 0 {name=l24 lab=modify}
T {starved rise for the high phase, mirrors 10 uA} 760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPsource1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=top1}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=VDD}
T {small switch, little charge injection} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPswitch1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=top1}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=ring}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=slow1}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VDD}
T {resets the ramp within half a nanosecond} 1560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNreset1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=slow1}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=ring}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=VSS}
T {with 10 uA up to the Schmitt's rising threshold sets the high phase, half of T_g} 1960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=Cslow1 model=cap_cmim w=6.35u l=6.35u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l37 lab=slow1}
C {lab_pin.sym} 2000 330 0 0 {name=l38 lab=VSS}
T {resets the ramp within half a nanosecond} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPreset2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=fast1}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=slow2}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=VDD}
T {small switch, little charge injection} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNswitch2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l45 lab=slow2}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=fast1}
C {lab_pin.sym} 820 630 0 0 {name=l47 lab=foot2}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=VSS}
T {starved fall for the low phase, mirrors 10 uA} 1160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNsource2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=foot2}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=iref_mod}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=VSS}
T {with 10 uA down to the Schmitt's falling threshold sets the low phase, half of T_g} 1560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=Cslow2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l53 lab=slow2}
C {lab_pin.sym} 1600 630 0 0 {name=l54 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=start}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=hold}
C {ipin.sym} -400 -430 0 0 {name=p2 lab=iref_mod}
C {opin.sym} -400 -460 0 0 {name=p3 lab=modify}
C {iopin.sym} -400 -490 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
T {slow1 Schmitt: lower input device, 0.5 um is ample for the two gates on fast1} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNlow1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l101 lab=nmid1}
C {lab_pin.sym} -20 900 0 0 {name=l102 lab=slow1}
C {lab_pin.sym} 20 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l104 lab=VSS}
T {same size; conducts once slow1 is a threshold above nmid1} 360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNhigh1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l105 lab=fast1}
C {lab_pin.sym} 380 900 0 0 {name=l106 lab=slow1}
C {lab_pin.sym} 420 930 0 0 {name=l107 lab=nmid1}
C {lab_pin.sym} 420 900 0 0 {name=l108 lab=VSS}
T {holds nmid1 up while fast1 is high, so the rising threshold is about 0.77 V; minimum width, 1 um long to keep the current below the threshold near 10 uA} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNfeed1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l110 lab=fast1}
C {lab_pin.sym} 820 930 0 0 {name=l111 lab=nmid1}
C {lab_pin.sym} 820 900 0 0 {name=l112 lab=VSS}
T {pull-up at twice the NMOS width, as in a kit inverter} 1160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPhigh1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=slow1}
C {lab_pin.sym} 1220 930 0 0 {name=l115 lab=pmid1}
C {lab_pin.sym} 1220 900 0 0 {name=l116 lab=VDD}
T {same size; it only follows the fast reset of slow1} 1560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPlow1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l117 lab=pmid1}
C {lab_pin.sym} 1580 900 0 0 {name=l118 lab=slow1}
C {lab_pin.sym} 1620 930 0 0 {name=l119 lab=fast1}
C {lab_pin.sym} 1620 900 0 0 {name=l120 lab=VDD}
T {falling threshold, crossed only by the fast reset; sized like MNfeed1} 1960 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPfeed1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1980 900 0 0 {name=l122 lab=fast1}
C {lab_pin.sym} 2020 930 0 0 {name=l123 lab=pmid1}
C {lab_pin.sym} 2020 900 0 0 {name=l124 lab=VDD}
T {slow2 Schmitt: pull-down stack, 0.5 um, it only follows the fast reset of slow2 to VDD} -40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MNlow2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l125 lab=nmid2}
C {lab_pin.sym} -20 1250 0 0 {name=l126 lab=slow2}
C {lab_pin.sym} 20 1280 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1250 0 0 {name=l128 lab=VSS}
T {same size} 360 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MNhigh2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l129 lab=back}
C {lab_pin.sym} 380 1250 0 0 {name=l130 lab=slow2}
C {lab_pin.sym} 420 1280 0 0 {name=l131 lab=nmid2}
C {lab_pin.sym} 420 1250 0 0 {name=l132 lab=VSS}
T {rising threshold, crossed only by the fast reset; sized like MPfeed2} 760 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MNfeed2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 780 1250 0 0 {name=l134 lab=back}
C {lab_pin.sym} 820 1280 0 0 {name=l135 lab=nmid2}
C {lab_pin.sym} 820 1250 0 0 {name=l136 lab=VSS}
T {upper input device at twice the NMOS width, for the o21ai input on back} 1160 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MPhigh2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1180 1250 0 0 {name=l138 lab=slow2}
C {lab_pin.sym} 1220 1280 0 0 {name=l139 lab=pmid2}
C {lab_pin.sym} 1220 1250 0 0 {name=l140 lab=VDD}
T {same size; conducts once slow2 is a threshold below pmid2} 1560 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=MPlow2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 0 {name=l141 lab=pmid2}
C {lab_pin.sym} 1580 1250 0 0 {name=l142 lab=slow2}
C {lab_pin.sym} 1620 1280 0 0 {name=l143 lab=back}
C {lab_pin.sym} 1620 1250 0 0 {name=l144 lab=VDD}
T {holds pmid2 down while back is low, so the falling threshold is about 0.5 V; minimum width, 1 um long to keep the current below the threshold near 10 uA} 1960 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=MPfeed2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1980 1250 0 0 {name=l146 lab=back}
C {lab_pin.sym} 2020 1280 0 0 {name=l147 lab=pmid2}
C {lab_pin.sym} 2020 1250 0 0 {name=l148 lab=VDD}
