# DAC NMOS output conductance

In weak inversion the sg13_lv_nmos at L = 1u changes its current by about 0.6 per volt of drain voltage, and still by 0.2 per volt at L = 4u, while the PMOS at L = 2u changes by 0.04 per volt. The first dac had plain NMOS mirrors with drains at a PMOS diode, so the fine span at the ring end fell from 21 % to 16 %, alpha fell to 0.14, and the master current moved by 1.5 % for 1 % of VDD. Every NMOS mirror leg now has an NMOS cascode (L = 1u), the mirror devices are 2u to 8u long, and the sum diode runs in weak inversion, where its Vgs moves by only about 40 mV over the full current range. The PMOS stages need no cascode except in the fine DAC.
