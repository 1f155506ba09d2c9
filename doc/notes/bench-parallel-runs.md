# Parallel ngspice runs and time-outs

`signoff run` starts one bench for each core it is given, and several of the project's benches start ngspice runs of their own beside each other. On 8 cores that put about twenty runs on the machine at once, and a smaller or busier machine stretched every bench past its time-out. Each bench now sizes its own pools with `parallel_runs(wanted)` in `rakkel/spice.py`, which gives `wanted × cores / 8`, rounded down and held between 1 and `wanted`. The existing pool sizes were chosen on 8 cores, so they stay as they were there.

| cores | wanted 1 | wanted 2 | wanted 3 |
|---|---|---|---|
| 1, 2 or 4 | 1 | 1 | 1 |
| 6 | 1 | 1 | 2 |
| 8 or more | 1 | 2 | 3 |

The core count is the process's CPU affinity, the same count that `signoff run` takes for its default `-j`. For a hand run it can be set with `RAKKEL_CORES` (for example `RAKKEL_CORES=2 python3 benches/ringdac.py`), and anything but a positive whole number there stops the bench. `.ci/run` passes the affinity count to `signoff run -j` explicitly. It does not use `nproc`, because `nproc` follows `OMP_NUM_THREADS`.

The helper sets the ringdac bench's `WORKERS`, the pools of the loop bench, of the model fit in `rakkel/fit.py` and of the noise estimate. The fit and the noise estimate deal their decks by fixed counts, so the pool only sets how many run at once. The fit's first ring run now goes through the pool too, so that a pool of one runs one deck at a time. The loop bench still runs its band search in its own thread beside the divider run, so on 2 cores it has two runs at once for that part.

In the ringdac bench `WORKERS` also sets how many decks the jobs are dealt into, and with one worker every job of a stage runs in one deck. The figures do not depend on that. Each job sets every band and code bit, and in the operating-point stage the supply too, starts its transient from its own operating point with the ring in reset, and prints names of its own. This was checked with five jobs at typ (both ends of the range, and band 5 code 32 at -2 %, 0 and +2 % of supply with power), run as one deck and as two. All 17 printed values agreed to the last of their seven digits.

## Time-outs

Each `[[bench]]` in `signoff/rakkel.toml` has `minutes` of at least three times its wall time on a loaded machine. Beside other simulations on 8 cores (load average 10 to 23), ringdac ran past 30 minutes and model past 40, about four times their clean wall times, and loop finished under 100. For the other benches the loaded time was taken as four times the clean one.

| bench | clean wall time, 8 cores | loaded | minutes |
|---|---|---|---|
| detector | 1 (1.9 at slow and -40 C) | past 20 at slow and -40 C | 70 |
| dac, each sample | 1 | up to 4 | 40 |
| ringdac | 8 | over 30 | 120 |
| model | 16 at typ | over 40 | 200 |
| loop | 35 | under 100 | 300 |
| logic | 1.5 | about 6 | 20 |

The detector's and DAC's ngspice runs are niced (`niceness` in `rakkel/spice.py`), and the loop bench's are not. In the clean-clone `.ci/run` of commit d85758b the detector's run at slow and -40 C started three minutes after the three loop benches and was stopped at its time-out of 20 minutes in its last deck, so the spec check failed with no dead-zone figure for that crossing. Alone on the machine the same bench at the same corner took 1.9 minutes (111 CPU seconds, dead zone 47 ps, hand run `/work/dev/runs/det_slowcold`, schematic), and the first of its decks took 16 s there against 5 minutes in that CI. Beside the loop's runs it gets a small share of a core, so its wall time follows the loop's and not its own work. The detector's time-out is now 70 minutes, over three times the 20 minutes at which it was stopped (19 minutes to its end in the `.ci/run` of commit 268616a), and the DAC's 40, since its samples are niced the same way and took up to 4 minutes in that run with the loop only starting.

On 2 cores a bench runs one deck at a time, so its wall time there is close to its CPU time (7.5 minutes for ringdac, 16 for model at typ, 35 for loop), well inside these.

Every ngspice run in `Context.run` also has its own limit, 3600 s unless the caller gives another (3 hours for the loop's settling and transistor runs, 1800 s for the controller smoke run). The longest run under the 3600 s default is a ringdac stage in a single deck on 2 cores, which takes less than the whole bench's 430 CPU seconds on a quiet machine, and the longest of all is the settling run at about 520. Even at the 2.5 times the CPU time seen on a loaded machine, with two runs sharing a core, both stay inside their limits, so none was changed.

The whole ringdac, model and loop benches were not run on a 2-core machine, and their CPU times there were not measured.
