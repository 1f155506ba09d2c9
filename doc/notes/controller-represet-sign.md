# Sign of the re-preset offset

A band move re-presets the code so that the ring keeps its frequency. Moving up, the new code is code/g − 63(g − 1)/(g·F), but the first RTL took the offset with the sign of the move down, so the preset came out above 63 and was held there. It showed in the logic bench's first FB-near-REF run, whose FB pattern still put an early and a late edge 0.3 ns apart (a pattern the divider cannot give, since corrected in the bench), so that FB lost edges and raised loss of lock at code 46 in band 4. The move loaded code 63 in band 5, 19 % above the target. The offset's sign is fixed, and a move up from code 46 now presets code 2 and from 63 presets 17. The frequency-jump and lasting-saturation cases of the logic bench each move the band up and relock at the target.
