* bias block
.subckt bias iref_dac iref_sw iref_mod VDD VSS
xcore iref_dac iref_sw iref_mod VDD VSS bias_core

* wire estimates, outputs run across the macro
cwire_dac iref_dac VSS 20f
cwire_sw iref_sw VSS 30f
cwire_mod iref_mod VSS 30f
.ends bias
