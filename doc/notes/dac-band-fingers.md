# DAC band stage ratios

The first band stages set g - 1 by width alone, for example a 1.12u extra leg beside 4u fingers. In weak inversion the narrow leg came out about 30 % weak, and the band ratios spread from 1.05 to 1.12. Every device in a band stage is now made of identical fingers, and the ratios are finger counts (15/13, 70/52 and 111/62), so narrow-width effects cancel. The measured steps are 1.132 to 1.139 at typ.
