# Model and loop benches: independent runs on a small pool of threads

The model bench ran its block measurements and model runs one after another,
about 31 minutes of wall time at tt, and the loop bench ran settle, the ten
cycles and the pump and filter decks one after another after run 0. Both now
start their independent runs on a fixed pool of threads (model.WORKERS = 3,
loop.WORKERS = 3), each thread running one single-threaded ngspice or vvp at
a time. No deck, circuit, parameter or limit changed.

How the printed lines stay those of the serial bench: common.concurrently runs
the calls and returns one Outcome per call in call order; what a call prints is
held in its Outcome, and Outcome.get() prints it and then returns the value or
raises the call's exception. The benches take the outcomes in the serial order,
so the first failure in that order is the one raised and every line comes out
where it did before.

How each part keeps its CPU: getrusage(RUSAGE_CHILDREN) sums the children of
every thread, so run_ngspice and the model's compile and vvp runs go through
common.run_process, which reaps the child with wait4 and credits that child's
own usage to the calling thread. Timer takes thread CPU and that thread's child
CPU, and reserves its part names in the serial order so the # cpu lines keep it.
The loop's cpu_s is still RUSAGE_CHILDREN, which is the total over all threads.
Both benches print a # wall line beside their CPU lines.

Shared files: signoff gives each bench one folder (SIGNOFF_DIR), so every block
of the model bench writes there. Deck, log and wrdata names differ between the
parts that run at once (model_vco, sense_*, fso, detector, dtc, bb_trim,
pump_dc, pump_charge_mid, pump_lock, pump_release, bb_coarse, bb_fine*,
lf_ac, ref_rx, bias, model_mmd; lock_*, spur_*, bench_ip; settle,
loop_ten, charge_loop*, filter_loop), but every run wrote .spiceinit,
which is now replaced by an atomic rename. run_ngspice claims its deck, log
and wrdata files while it runs, and a second run that names one of them fails.

## Results at tt (signoff sim, extracted drawn divider, shared machine)

| Bench | Serial wall | Concurrent wall | Simulator CPU, serial / concurrent |
|---|---|---|---|
| model | 1850 s | 861 s | 1832 s / 2017 s |
| loop | about 2890 s (sum of its runs) | 2216 s | 2732 s (concurrent) |

The model bench printed the same 62 lines, parameter file included, in both
runs (lock_us 13.348, frac_spur_dbc -51.37, invariant_failures 0). Its CPU
rose by 10 % on a machine that other sessions kept busy.

The loop bench's wall time is now bounded by run 0 (vco fit 62 s and
loop_frozen 657 s) and the ten-cycle whole-transistor deck (1493 s), not by
the settling run (551 s), which ends well before it; the pump charge and
filter decks took 122 s. Running settle and the pump and filter decks beside
loop_ten saved about 673 s.
