# Replica loop peaking at the slow corner

Without a capacitor of its own, vbp carried only the gates of the seven loads (about 0.2 pF), and at the slow corner, where the biased loads carry most of the current, the replica loop's gain-bandwidth reached the poles of the followers and the amplifier's mirror. The vtail-to-vbp response peaked by a factor of 4 near 180 MHz, and vbp rang for 13 ns after a tail step. A 0.5 pF cap_cmim on vbp now sets the dominant pole. The peaking at slow is 1.23 with the master at 52 uA. Near 800 MHz the closed-loop -3 dB point is 88 MHz at typ, 98 MHz at slow and 89 MHz at fast, above the 30 MHz that the loop model assumes. A 1 pF capacitor removed the peaking but left 36 MHz at fast, and 0.3 pF still peaked by 1.5.
