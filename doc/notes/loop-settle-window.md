# Settling run judged over too short a window at typ

With the matched swing mirror the loop at typ locks in band 7 near code 22 instead of band 6 near code 52, where the fine step is a larger share of the frequency. The settling run of the loop bench at typ (run by hand, `/work/runs/loop1/typ`) declared lock after 1.42 us and then held a limit cycle over codes 22 to 24, but `settle_locked` came out 0. Every FB edge of the last 40 reference cycles was within 370 ps of its REF edge, and the frequency error over those cycles read -615 ppm against the 0.05 % limit.

The cause is the window, not the loop. About every 0.7 us the code makes one excursion to a third code, which swings the phase by about 500 ps and back over some 30 cycles. The 40 judged cycles started at the bottom of such an excursion (-370 ps at 2.35 us) and ended near its top (+67 ps), so the mean frequency over them was off by the excursion over the window. Over the 80 cycles from 1.55 us the same run gives 77 ppm.

The settling run now lasts 160 reference cycles after the loop closes, and the last 80 are judged, so the window holds several limit cycles and starts well after lock is declared (71 cycles at typ and slow). The phase and frequency limits are the same. At slow the same run locked at code 41 with the 40-cycle window (`/work/runs/loop1/slow`: worst FB error -158 ps, +100 ppm, period jitter 8.04 ps, model agreement 10.2 %).
