# Start-up hold too short at slow

The bias bench releases both reference-filter bypasses where the controller does, three edges after ring_rst, and checks that vtail then moves by less than a quarter of an LSB (88 uV). With the controller's hold of 128 cycles, this held at typ (43.0 uV) but not at slow, where vtail moved by 257.5 uV, and the release came 2.62 us after the end of a 1 us supply ramp.

## Cause

The step did not come from the release. vtail was still rising when the bypasses opened: at slow it reached 375.1, 377.5 and 378.3 mV at 0.5, 0.25 and 0 us before the release, and 378.4 mV after it. The fine DAC's reference diode (116u by 10u, with the matching 116u by 10u main leg behind the band filter's bypass) sits at VDD until the bias and the band DAC have started, about 0.5 us after the ramp at slow, and then settles with a time constant of about 0.25 us on the gate capacitance of those two long devices. The bias itself settled in 23 cycles there, well inside the hold.

## Fix

The controller now holds ring_rst for 256 cycles (`SETTLE_CYCLES`, 5.12 us), the most that its 8-bit step counter allows with the synchroniser's three edges, and an elaboration check keeps it there. The bias bench releases both bypasses 259 cycles after the ramp, and vtail moves by −11.3, −1.4 and −24.4 uV at typ, slow and fast and by 16.5 uV at slow process and −40 C (schematic, hand runs `/work/runs/s24/bias256_*`). A hold of 192 cycles was enough at the three corners (−2.9, 7.2 and −15.2 uV) but not at slow and cold (162.2 uV).

Every start-up takes 2.56 us longer. The logic bench's cold starts are busy 128 cycles longer and its 56 cases pass, the ctrl_smoke bench passes its 27 checks at each corner with the edges moved by 128, and the model's cold start holds for the same 256 cycles. The loop bench's controller keeps its own 8-cycle settle, since its settling run starts with the bias at its operating point.
