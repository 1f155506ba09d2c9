# MODIFY ring period drift

The first MODIFY ring had two current-starved stages, each starved in both directions. In a pulse train their slow nodes turned back before reaching the rails, so the first period after an idle spell was 12.4 ns and later periods fell to 8.8 ns at typ, and from 12.6 ns to 6.3 ns at fast. That broke the count law, which assumes one T_g from the first pulse on. Each stage now ramps slowly in one direction only and is reset by an unstarved device in the other, so every ramp starts from a rail. The first stage sets the high phase and the second the low phase. In a 45 ns error at typ the intervals between MODIFY rising edges are now 10.21 to 10.29 ns.
