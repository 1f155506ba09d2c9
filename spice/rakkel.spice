* Rakkel clock generator, top level

* loop core: bias, band and fine DAC, detector and counter
.subckt rakkel_core ref fb band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold ref_bypass band_bypass code5 code4 code3 code2 code1 code0 sat_hi sat_lo vtail iref_sw VDD VSS
xbias iref_dac iref_sw iref_mod VDD VSS bias
xdac iref_dac band2 band1 band0 code5 code4 code3 code2 code1 code0 up dn ref_bypass band_bypass vtail VDD VSS dac
xdetector ref fb hold iref_mod up dn modify dir VDD VSS detector
xcounter modify dir psel1 psel0 preset5 preset4 preset3 preset2 preset1 preset0 load
+ code5 code4 code3 code2 code1 code0 sat_hi sat_lo VDD VSS counter

* wire estimates between blocks
cw_iref_dac iref_dac VSS 5f
cw_iref_sw iref_sw VSS 20f
cw_iref_mod iref_mod VSS 10f
cw_up up VSS 8f
cw_dn dn VSS 8f
cw_modify modify VSS 5f
cw_dir dir VSS 5f
cw_vtail vtail VSS 30f
cw_code5 code5 VSS 6f
cw_code4 code4 VSS 6f
cw_code3 code3 VSS 6f
cw_code2 code2 VSS 6f
cw_code1 code1 VSS 6f
cw_code0 code0 VSS 6f
.ends

* whole PLL on transistors
.subckt rakkel ref band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold msel2 msel1 msel0 ring_rst ref_bypass band_bypass div_rst ck fb
+ code5 code4 code3 code2 code1 code0 sat_hi sat_lo VDD VSS
xcore ref fb band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold ref_bypass band_bypass code5 code4 code3 code2 code1 code0 sat_hi sat_lo vtail iref_sw VDD VSS
+ rakkel_core
xring vtail iref_sw ring_rst ck VDD VSS ring
xdivider ck msel2 msel1 msel0 div_rst fb VDD VSS divider

* wire estimates, ring to divider and detector
cw_ck ck VSS 10f
cw_fb fb VSS 15f
.ends
