# Lock window and a four-code limit cycle

The first lock window started at the agreed code after the release and restarted at any agreed code more than two away from that start. In the logic bench's band-0 case (band 0 at 392 MHz at code 0, N = 8) the loop settled at P = 4 into a limit cycle over codes 5 to 8. Every restart happened at the code that had just left the window, which is an end of the cycle, and from there the other end lies three codes away, so the window restarted every few cycles, lock timed out after 512 cycles and the failed lock asked for a move below band 0, which set cal_fail. The window now keeps the lowest and highest agreed code since it started and restarts only when they lie more than four apart, which is the same ±2 rule taken about the window's middle. The case then locked at code 7 in band 0, and every other case kept its result.
