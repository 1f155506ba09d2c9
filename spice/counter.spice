* counter

.subckt counter modify dir psel1 psel0 preset5 preset4 preset3 preset2 preset1 preset0 load
+ code5 code4 code3 code2 code1 code0 sat_hi sat_lo VDD VSS

* input buffers
* dir lines drive twenty pass gates each, hence inv_2
xdir_b dir_b dir VDD VSS sg13g2_inv_2
xdir_in dir_in dir_b VDD VSS sg13g2_inv_2
xload_b load_b load VDD VSS sg13g2_inv_1
xload_in load_in load_b VDD VSS sg13g2_inv_1
xpsel0_b psel0_b psel0 VDD VSS sg13g2_inv_1
xpsel1_b psel1_b psel1 VDD VSS sg13g2_inv_1

* count clock
* The latches take modify and load as one gated clock, so that load opens both latches
* and code follows preset without any modify edge.
xcount count load_in modify VDD VSS sg13g2_nor2b_1
xcount_b count_b count VDD VSS sg13g2_inv_2 ; twenty pass gates

* prescaler bits, cleared by load
xprescale0 VDD VSS count count_b load_in load_b VSS dir_in dir_b
+ prescale0 prescale0_b prescale_propagate0 prescale_propagate0_b VDD VSS cnt_bit
xprescale1 carry1 carry1_b count count_b load_in load_b VSS dir_in dir_b
+ prescale1 prescale1_b prescale_propagate1 prescale_propagate1_b VDD VSS cnt_bit
xprescale2 carry2 carry2_b count count_b load_in load_b VSS dir_in dir_b
+ prescale2 prescale2_b prescale_propagate2 prescale_propagate2_b VDD VSS cnt_bit
xprescale3 carry3 carry3_b count count_b load_in load_b VSS dir_in dir_b
+ prescale3 prescale3_b prescale_propagate3 prescale_propagate3_b VDD VSS cnt_bit

* prescaler carry chain
* Stage polarity alternates so each restoring inverter also feeds the next stage,
* and odd stages kill to VDD.
xchain0 VDD VSS prescale_propagate0 prescale_propagate0_b carry1 carry1_b VDD VSS cnt_carry
xchain1 carry1_b VDD prescale_propagate1 prescale_propagate1_b carry2_b carry2 VDD VSS cnt_carry
xchain2 carry2 VSS prescale_propagate2 prescale_propagate2_b carry3 carry3_b VDD VSS cnt_carry
xchain3 carry3_b VDD prescale_propagate3 prescale_propagate3_b carry4_b carry4 VDD VSS cnt_carry

* prescale select
xselect4 carry2 VDD psel0 psel0_b select4 select4_b VDD VSS cnt_carry
xselect carry4 select4 psel1 psel1_b select select_b VDD VSS cnt_carry

* truncation
xsaturated sat_hi sat_lo dir_in dir_b saturated saturated_b VDD VSS cnt_carry
xenable select_b VDD saturated_b saturated code_carry0_b code_carry0 VDD VSS cnt_carry

* code bits
xcode0 code_carry0 code_carry0_b count count_b load_in load_b preset0 dir_in dir_b
+ code0 code0_b code_propagate0 code_propagate0_b VDD VSS cnt_bit
xcode1 code_carry1 code_carry1_b count count_b load_in load_b preset1 dir_in dir_b
+ code1 code1_b code_propagate1 code_propagate1_b VDD VSS cnt_bit
xcode2 code_carry2 code_carry2_b count count_b load_in load_b preset2 dir_in dir_b
+ code2 code2_b code_propagate2 code_propagate2_b VDD VSS cnt_bit
xcode3 code_carry3 code_carry3_b count count_b load_in load_b preset3 dir_in dir_b
+ code3 code3_b code_propagate3 code_propagate3_b VDD VSS cnt_bit
xcode4 code_carry4 code_carry4_b count count_b load_in load_b preset4 dir_in dir_b
+ code4 code4_b code_propagate4 code_propagate4_b VDD VSS cnt_bit
xcode5 code_carry5 code_carry5_b count count_b load_in load_b preset5 dir_in dir_b
+ code5 code5_b code_propagate5 code_propagate5_b VDD VSS cnt_bit

* code carry chain
xchain4 code_carry0 VSS code_propagate0 code_propagate0_b code_carry1 code_carry1_b VDD VSS cnt_carry
xchain5 code_carry1_b VDD code_propagate1 code_propagate1_b code_carry2_b code_carry2 VDD VSS cnt_carry
xchain6 code_carry2 VSS code_propagate2 code_propagate2_b code_carry3 code_carry3_b VDD VSS cnt_carry
xchain7 code_carry3_b VDD code_propagate3 code_propagate3_b code_carry4_b code_carry4 VDD VSS cnt_carry
xchain8 code_carry4 VSS code_propagate4 code_propagate4_b code_carry5 code_carry5_b VDD VSS cnt_carry

* saturation flags, unit gates for a buffer input and one pass gate
xhigh_low high_low code0 code1 code2 VDD VSS sg13g2_nand3_1
xhigh_high high_high code3 code4 code5 VDD VSS sg13g2_nand3_1
xsat_hi sat_hi high_low high_high VDD VSS sg13g2_nor2_1
xzero_low zero_low code0_b code1_b code2_b VDD VSS sg13g2_nand3_1
xzero_high zero_high code3_b code4_b code5_b VDD VSS sg13g2_nand3_1
xsat_lo sat_lo zero_low zero_high VDD VSS sg13g2_nor2_1

* wire estimates, clock and direction lines across ten bits
cwire_count count VSS 8f
cwire_count_b count_b VSS 8f
cwire_load_in load_in VSS 8f
cwire_load_b load_b VSS 8f
cwire_dir_in dir_in VSS 8f
cwire_dir_b dir_b VSS 8f
* wire estimates, carry chain
cwire_carry1 carry1 VSS 1f
cwire_carry2 carry2 VSS 1f
cwire_carry3 carry3 VSS 1f
cwire_carry4 carry4 VSS 2f
cwire_select select VSS 1f
cwire_code_carry0 code_carry0 VSS 1f
cwire_code_carry1 code_carry1 VSS 1f
cwire_code_carry2 code_carry2 VSS 1f
cwire_code_carry3 code_carry3 VSS 1f
cwire_code_carry4 code_carry4 VSS 1f
cwire_code_carry5 code_carry5 VSS 1f
* wire estimates, code and flags
cwire_code0 code0 VSS 3f
cwire_code1 code1 VSS 3f
cwire_code2 code2 VSS 3f
cwire_code3 code3 VSS 3f
cwire_code4 code4 VSS 3f
cwire_code5 code5 VSS 3f
cwire_sat_hi sat_hi VSS 3f
cwire_sat_lo sat_lo VSS 3f

.ends counter
