# CI time

`.ci/run` builds the project, runs the pytest suite and then `signoff run` on signoff/woosa.toml and signoff/woosa_array.toml. It must finish within 30 minutes on an 8-core machine and use at most 120 CPU-minutes (user plus system time of `make test`, from `/usr/bin/time`), so that a 2-core machine still finishes inside CI's two hours. Every run of a testbench is one single-threaded ngspice or Python process, so the CPU time is close to the sum of the run times. The flow uses two threads.

## Where the time goes

signoff runs each bench once for every corner and mismatch sample of the rows that read it, and each planted fault reruns the row that it names at that row's corners and samples. The largest shares are the whole-circuit run (function_typical and function, six runs), the calibration decision (cal_decision, thirty runs) and the model bench (sqnr_loss and its printed rows, nine runs).

The benches were cut without touching a row's corners, samples or limits:

| Bench | Change | Check that the figure held |
|---|---|---|
| fit | operating points and one small-signal analysis instead of two transients | `doc/fit.md` |
| top | conversion clock from five periods before each possible cal_done, ten periods through reset, and stopped before the cells are read; about 40 codes checked after cal_done instead of about 60 | 0 errors at typical in both samples |
| cal | maximum step 32 ns instead of 4 ns, so the step grows between chopper edges; KLU; no direct Newton attempt | every mV figure within 0.002 mV (`doc/integrator.md`) |
| comparator_offset (model bench) | bisection of each copy's own input instead of one slow ramp | `doc/model_parameters.md` |
| glitch (model bench), settle | KLU | glitch within 0.07 fC (`doc/model_parameters.md`), settling unchanged |
| bias | each side of the kick held 3 us instead of 5 us | kick recovery within 0.002 us (`doc/bias.md`) |
| fault static_chopper | aimed at the stress row cal_stress_decision (one run) instead of cal_decision (thirty) | caught, 2 wrong decisions |
| row unit_output_resistance and fault short_cascode | read from the array testbench, which the model takes its figure from, instead of the whole model bench | caught, 14.4 Mohm at fast_hot |

A maximum step of 16 ns in the whole-circuit run stopped it with a co-simulation time reversal (Design failures), so that run keeps 4 ns. The settle testbench keeps its 20 ps step. At typical without mismatch it gave t_settle_ns of 2.086, 2.063, 2.003 and 2.205 ns with 10, 20, 30 and 50 ps steps, so 20 ps is within 0.03 ns of the 10 ps run. ngspice's bypass option made the settle run fail (47.7 ns), so no deck uses it.

## Clean-clone run

The clean-clone run of commit 93b80f6 (`git clone` of the project beside its shared folder, an empty HOME, `bash .ci/run` on an 8-core machine with nothing else running, 2026-12-22) passed in 927 s of wall time and 92.2 CPU-minutes (user 5425.9 s, system 103.4 s). signoff reported 790 s for the rows of woosa.toml and 39 s for its three faults, and 144 s for the checks of woosa_array.toml.

The table gives each bench's runs in that run, from its build folder. A run's time is from its first file to its last, and a bench's minutes are the sum over its runs. Every run is one single-threaded process (the flow uses two threads) and signoff ran no more of them at once than the machine has cores, so the sum is close to the CPU time: 92.6 minutes in the table against 92.2 CPU-minutes for the whole of `make test`, pytest, build and layout checks included. The run itself printed this table with one more row a fault, each fault's whole folder, which counted its bench runs twice. `doc/ci_times.py` now counts only single runs, and the table is its output on that run's build folder.

| Run | Bench | Runs | Minutes | Longest run (s) |
|---|---|---|---|---|
| woosa | top | 6 | 35.9 | 377 |
| woosa | cal | 30 | 18.2 | 46 |
| woosa | model | 9 | 17.4 | 134 |
| woosa | settle | 4 | 4.3 | 71 |
| woosa | flow | 1 | 3.1 | 185 |
| woosa | fit | 6 | 2.7 | 30 |
| woosa | bias | 4 | 2.1 | 33 |
| woosa | startup | 4 | 1.9 | 31 |
| woosa | cmfb | 4 | 1.5 | 28 |
| woosa | cal_noise | 4 | 1.2 | 20 |
| woosa | power | 1 | 1.0 | 60 |
| woosa | cm | 4 | 1.0 | 16 |
| woosa | cal_stress | 1 | 0.5 | 33 |
| woosa/faults/short_cascode/run | array | 4 | 0.4 | 7 |
| woosa | array | 4 | 0.4 | 7 |
| woosa/faults/logic_keep_largest/run | logic | 1 | 0.3 | 19 |
| woosa | logic | 1 | 0.3 | 18 |
| woosa/faults/static_chopper/run | cal_stress | 1 | 0.3 | 16 |
| woosa | leak | 1 | 0.1 | 4 |
| woosa_array | array_leak | 1 | 0.0 | 1 |
| woosa | reset | 1 | 0.0 | 0 |
| all | | 92 | 92.6 | |

A second clean-clone run, of commit 3149845 (which changed only documents, the table script and one logic-bench task), gave the same 30 figures and passed in 1127 s and 115.9 CPU-minutes (user 6830.7 s, system 121.2 s), with every bench about a quarter slower than in the first run (top 45.4 minutes, model 22.1, cal 20.4, settle 6.7). Nothing else ran on the machine during either run, so the difference is the machine's own speed from one hour to the next. Both runs meet the budget, the second with 4 CPU-minutes to spare, so a slower machine could exceed it. The next cuts would be the settle testbench's step (30 ps stays within 0.08 ns of the 10 ps run and takes about a third less time) and the whole-circuit run, which is 39 % of the total.

A third clean-clone run, of commit bc9b6ac (which changed only documents and one comment line of the settle testbench since 3149845), on a machine of 8 cores that reported an Intel Xeon at 2.00 GHz, with nothing else running, 2026-12-23, gave the same 30 figures and passed, but took 2255 s of wall time and 237.6 CPU-minutes (user 14078.1 s, system 177.7 s). **That run is over both budgets**, 30 minutes of wall time and 120 CPU-minutes, and every bench took 2.2 to 3.8 times as long as in the run of 93b80f6 (top 2.2, cal 2.5, model 3.1). On a 2-core machine of that speed CI would need about two hours. The cuts named above (the settle step, the whole-circuit run) save too little on their own; the whole-circuit run, the model bench and the calibration bench together take 74 % of the time and must each shrink by about half. The table of that run, printed by `doc/ci_times.py`:

| Run | Bench | Runs | Minutes | Longest run (s) |
|---|---|---|---|---|
| woosa | top | 6 | 77.3 | 799 |
| woosa | model | 9 | 53.2 | 387 |
| woosa | cal | 30 | 46.1 | 114 |
| woosa | settle | 4 | 12.9 | 200 |
| woosa | fit | 6 | 7.8 | 92 |
| woosa | flow | 1 | 7.8 | 466 |
| woosa | bias | 4 | 6.6 | 108 |
| woosa | startup | 4 | 6.5 | 105 |
| woosa | cmfb | 4 | 4.6 | 89 |
| woosa | cal_noise | 4 | 3.8 | 69 |
| woosa | cm | 4 | 2.7 | 42 |
| woosa | power | 1 | 2.5 | 148 |
| woosa | cal_stress | 1 | 1.9 | 111 |
| woosa | logic | 1 | 0.9 | 55 |
| woosa | array | 4 | 0.9 | 16 |
| woosa/faults/logic_keep_largest/run | logic | 1 | 0.8 | 49 |
| woosa/faults/static_chopper/run | cal_stress | 1 | 0.7 | 43 |
| woosa/faults/short_cascode/run | array | 4 | 0.6 | 11 |
| woosa | leak | 1 | 0.2 | 12 |
| woosa_array | array_leak | 1 | 0.1 | 3 |
| woosa | reset | 1 | 0.0 | 0 |
| all | | 92 | 237.8 | |

Before these changes the sign-off run of commit 3e2b9e7 alone took 274 CPU-minutes and 57 minutes of wall time on the same machine with other work beside it (`signoff run signoff/woosa.toml` under `/usr/bin/time`), and its largest shares were the whole-circuit run (85 minutes of run time), the calibration bench (80), the model bench (76) and the fit bench (71).
