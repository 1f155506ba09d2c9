# Tail time constant

The time constant on vtail is C/gm of the master, and the master runs in weak inversion, so gm follows the current and tau falls from band 0 to band 7. With the 68u by 68u cap_cmim (about 7 pF) and three ring tail gates of 30u by 0.5u, tau is 27.5 ns at band 0 code 0 and 13.5 ns at band 7 code 63 at typ. The 25 to 30 ns of the loop budget holds at band 0 only. The bias current adds its own spread, from 24 ns at the fast corner to 31 ns at the slow corner and 37 ns at the slow and cold crossing, at band 0. A band-independent tau would need a series resistor of about 100 kohm between the master and the cap, and its thermal noise on vtail would be several times that of the master, so C/gm was kept and the model must carry tau as a function of the master current.
