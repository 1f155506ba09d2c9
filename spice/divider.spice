* divider: TSPC divide-by-two and programmable down-counter

.subckt divider ck msel2 msel1 msel0 div_rst fb VDD VSS
* divide by two
xprescaler ck div_rst ck2 VDD VSS div_tspc2
* divide by M = 4 + msel
xcounter ck2 msel2 msel1 msel0 div_rst fb VDD VSS div_count
* wire estimates
cwire_ck ck VSS 4f ; wire estimate, ck to the prescaler
cwire_ck2 ck2 VSS 8f ; wire estimate, clock to five flip-flops
cwire_rst div_rst VSS 6f ; wire estimate, reset to prescaler and counter
cwire_fb fb VSS 6f ; wire estimate, fb towards detector and controller
.ends
