* dac block
.subckt dac iref_dac band2 band1 band0 code5 code4 code3 code2 code1 code0 up dn ref_bypass band_bypass vtail VDD VSS
xband iref_dac band2 band1 band0 band_current cascode_current cascode_low VDD VSS ref_bypass dac_band
xfine band_current cascode_current code5 code4 code3 code2 code1 code0 sum VDD VSS band_bypass dac_fine
xtail sum cascode_low cascode_current up dn vtail VDD VSS dac_tail

* wire estimates
cwire_band band_current VSS 10f
cwire_cascode cascode_current VSS 10f
cwire_sum sum VSS 10f
cwire_gate cascode_low VSS 10f
cwire_vtail vtail VSS 50f
.ends dac
