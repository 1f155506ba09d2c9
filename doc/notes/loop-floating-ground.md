# Floating VSS in the loop decks

The kit buffers that the controller drives were connected to VDD and VSS, but the first loop decks tied the blocks to node 0 and never defined VSS. The buffers' ground floated, the operating point failed and the transient crawled at a few femtoseconds a step. Every loop deck now has `vground VSS 0 0`.
