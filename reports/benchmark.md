<!-- Tables from the output of tests/bench/bench.py, run bench-20261219-2259 (make bench); the notes around them are ours -->
# Engine benchmark

We hold speed and memory with this benchmark, not with timed tests. Every figure below comes from run
bench-20261219-2259 (`python3 tests/bench/bench.py`, 2026-12-19, an 8-core machine with 2 worker processes and no
other job of ours running), unless it names another run. Its engine is the one committed with the step limit of
1/1000 of a window (steps_per_half = 500) and `.option reltol=1e-4`.

## What we take from it

- The configured step limit meets the 0.2% bound on delay against the 1/5000 reference at every point measured,
  with a worst of 0.079%. An earlier run (bench-20261219-2236) found that steps_per_half = 250 with ngspice's
  default reltol of 1e-3 missed it at 8 of 464 delays (worst 0.269%), and that the default-reltol reference moved
  by up to 0.28% at slow-input, light-load points. That run set the present values. tests/test_step_limit.py
  holds four of its worst sky130_fd_sc_hd points to 0.2% in CI.
- Pruning the model bins takes a 50-copy deck from about 364 MB to 70 MB and halves its load time, with the
  same measures to every digit (tests/test_engine.py). Memory stays flat over repeated loads.
- Batching pays up to about 10 copies a deck. The reset before every transient costs about 0.4 s on a 50-copy
  deck, which is a large share of a small deck's time.
- Round 0 of the CI stage costs about 579 CPU s, so at least 290 s on 2 workers.

Run bench-20261219-2259: `python3 tests/bench/bench.py` on 2026-12-19 at 22:59 UTC, 8-core machine, 2 worker processes, 649 s wall, engine sources 1e0aae5d1f2e (sha1 of clover_sigma/*.py, decks/*, config/*.toml). CPU is time.process_time in the worker around run_job, which holds the deck load, every reset and transient, and the measurement. Every deck runs in a fresh worker without the result cache.

## Copy-transient cost against batch size

clkinv_4 of sky130_fd_sc_hd, section tt_mm with pruned bins, steps_per_half 500, 9 points of the sigma subgrid. A deck of under about 12 s runs 3 times and the least CPU is given, with the spread of its runs.

| Copies per deck | Copy-transients | Deck CPU (s) | CPU per copy-transient (ms) | Runs | Spread (%) | Worker RSS after deck (MB) |
|---|---|---|---|---|---|---|
| 1 | 9 | 0.74 | 82.8 | 3 | 9 | 49 |
| 10 | 90 | 5.66 | 62.8 | 3 | 3 | 53 |
| 25 | 225 | 15.35 | 68.2 | 1 | 0 | 59 |
| 50 | 450 | 34.32 | 76.3 | 1 | 0 | 70 |

## Copy-transient cost against step limit

Same decks as above. The maximum time step is thalf / steps_per_half, and a window is two halves.

| steps_per_half | Max step (of window) | 1 copy: CPU per copy-transient (ms) | against 500 | Runs, spread | 50 copies: CPU per copy-transient (ms) | against 500 | Runs, spread |
|---|---|---|---|---|---|---|---|
| 25 | 1/50 | 32.7 | 0.40 | 3, 14% | 15.5 | 0.20 | 3, 13% |
| 100 | 1/200 | 41.8 | 0.51 | 3, 4% | 26.9 | 0.35 | 3, 3% |
| 250 | 1/500 | 55.9 | 0.68 | 3, 12% | 46.3 | 0.61 | 1, 0% |
| 500 | 1/1000 | 82.8 | 1.00 | 3, 9% | 76.3 | 1.00 | 1, 0% |
| 1000 | 1/2000 | 136.0 | 1.64 | 3, 7% | 133.3 | 1.75 | 1, 0% |
| 2500 | 1/5000 | 279.2 | 3.37 | 3, 3% | 280.0 | 3.67 | 1, 0% |

## Step-limit error against steps_per_half = 2500

One copy, section tt, every side state and both edges. sky130_fd_sc_hd runs the whole kit grid, the other libraries the sigma subgrid [1, 4, 7]. The error is |delay - reference| / |reference| and the bound is 0.2%. Every deck runs with the engine's own options ('reltol=1e-4'), and the reference runs again with '.option reltol=1e-5'.

| steps_per_half | Library | Cell | Points | Worst error (%) | Where | Over bound | Worst against tight (%) | Where | Over bound |
|---|---|---|---|---|---|---|---|---|---|
| 25 | sky130_fd_sc_hd | clkinv_4 | 49 | 5.337 | clkinv_4 A->Y, input rise, 1.5 ns, 0.001704 pF | 80 of 98 | 5.337 | clkinv_4 A->Y, input rise, 1.5 ns, 0.001704 pF | 80 of 98 |
| 25 | sky130_fd_sc_hd | nand3_2 | 49 | 10.722 | nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF | 175 of 294 | 10.722 | nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF | 175 of 294 |
| 25 | sky130_fd_sc_hdll | clkinv_4 | 9 | 16.138 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 14 of 18 | 16.138 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 14 of 18 |
| 25 | sky130_fd_sc_hdll | nand3_2 | 9 | 6.388 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF | 32 of 54 | 6.388 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF | 32 of 54 |
| 100 | sky130_fd_sc_hd | clkinv_4 | 49 | 0.868 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 20 of 98 | 0.868 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 20 of 98 |
| 100 | sky130_fd_sc_hd | nand3_2 | 49 | 0.769 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.001418 pF | 29 of 294 | 0.769 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.001418 pF | 29 of 294 |
| 100 | sky130_fd_sc_hdll | clkinv_4 | 9 | 0.650 | clkinv_4 A->Y, input fall, 0.01 ns, 0.0005 pF | 5 of 18 | 0.650 | clkinv_4 A->Y, input fall, 0.01 ns, 0.0005 pF | 5 of 18 |
| 100 | sky130_fd_sc_hdll | nand3_2 | 9 | 0.846 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.0005 pF | 11 of 54 | 0.846 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.0005 pF | 11 of 54 |
| 250 | sky130_fd_sc_hd | clkinv_4 | 49 | 0.160 | clkinv_4 A->Y, input fall, 0.01 ns, 0.06741 pF | 0 of 98 | 0.161 | clkinv_4 A->Y, input fall, 0.01 ns, 0.06741 pF | 0 of 98 |
| 250 | sky130_fd_sc_hd | nand3_2 | 49 | 0.248 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF | 1 of 294 | 0.248 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF | 1 of 294 |
| 250 | sky130_fd_sc_hdll | clkinv_4 | 9 | 0.194 | clkinv_4 A->Y, input fall, 0.01 ns, 0.01651 pF | 0 of 18 | 0.195 | clkinv_4 A->Y, input fall, 0.01 ns, 0.01651 pF | 0 of 18 |
| 250 | sky130_fd_sc_hdll | nand3_2 | 9 | 0.121 | nand3_2 B->Y [A=1 C=1], input fall, 0.01 ns, 0.0005 pF | 0 of 54 | 0.121 | nand3_2 B->Y [A=1 C=1], input fall, 0.01 ns, 0.0005 pF | 0 of 54 |
| 500 | sky130_fd_sc_hd | clkinv_4 | 49 | 0.079 | clkinv_4 A->Y, input rise, 0.02305 ns, 0.7828 pF | 0 of 98 | 0.079 | clkinv_4 A->Y, input rise, 0.02305 ns, 0.7828 pF | 0 of 98 |
| 500 | sky130_fd_sc_hd | nand3_2 | 49 | 0.045 | nand3_2 A->Y [B=1 C=1], input fall, 0.02305 ns, 0.26 pF | 0 of 294 | 0.045 | nand3_2 A->Y [B=1 C=1], input fall, 0.02305 ns, 0.26 pF | 0 of 294 |
| 500 | sky130_fd_sc_hdll | clkinv_4 | 9 | 0.049 | clkinv_4 A->Y, input fall, 0.01 ns, 0.01651 pF | 0 of 18 | 0.050 | clkinv_4 A->Y, input fall, 0.01 ns, 0.01651 pF | 0 of 18 |
| 500 | sky130_fd_sc_hdll | nand3_2 | 9 | 0.045 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.1936 pF | 0 of 54 | 0.048 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.1936 pF | 0 of 54 |
| 1000 | sky130_fd_sc_hd | clkinv_4 | 49 | 0.025 | clkinv_4 A->Y, input fall, 0.01 ns, 0.2297 pF | 0 of 98 | 0.025 | clkinv_4 A->Y, input fall, 0.01 ns, 0.2297 pF | 0 of 98 |
| 1000 | sky130_fd_sc_hd | nand3_2 | 49 | 0.048 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.26 pF | 0 of 294 | 0.051 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.26 pF | 0 of 294 |
| 1000 | sky130_fd_sc_hdll | clkinv_4 | 9 | 0.040 | clkinv_4 A->Y, input fall, 0.01 ns, 0.5452 pF | 0 of 18 | 0.050 | clkinv_4 A->Y, input fall, 0.01 ns, 0.5452 pF | 0 of 18 |
| 1000 | sky130_fd_sc_hdll | nand3_2 | 9 | 0.024 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.1936 pF | 0 of 54 | 0.027 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.1936 pF | 0 of 54 |

Against the 2500 reference, the configured steps_per_half = 500 meets the 0.2% bound: worst 0.079% (sky130_fd_sc_hd, clkinv_4 A->Y, input rise, 0.02305 ns, 0.7828 pF), 0 delays over the bound. Step limits of the sweep that meet it at every point: 500, 1000.

Against the 2500 reference with tight tolerance, the configured steps_per_half = 500 meets the 0.2% bound: worst 0.079% (sky130_fd_sc_hd, clkinv_4 A->Y, input rise, 0.02305 ns, 0.7828 pF), 0 delays over the bound. Step limits of the sweep that meet it at every point: 500, 1000.

### The reference itself

The worst delays of each cell at steps_per_half = 500 against either reference, rerun alone at 10000. Delays in ps.

| Library | Where | 500 | 2500 | 10000 | 2500, tight | 10000, tight | 2500 against 10000 tight (%) | 500 against 10000 tight (%) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | clkinv_4 A->Y, input rise, 0.02305 ns, 0.7828 pF | 1027.6280 | 1028.4382 | 1028.4790 | 1028.4381 | 1028.4790 | 0.004 | 0.083 |
| sky130_fd_sc_hd | nand3_2 A->Y [B=1 C=1], input fall, 0.02305 ns, 0.26 pF | 991.5405 | 991.9862 | 992.0147 | 991.9875 | 992.0148 | 0.003 | 0.048 |
| sky130_fd_sc_hdll | clkinv_4 A->Y, input fall, 0.01 ns, 0.01651 pF | 40.1808 | 40.2006 | 40.2016 | 40.2009 | 40.2016 | 0.002 | 0.052 |
| sky130_fd_sc_hdll | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.1936 pF | 831.1297 | 831.5080 | 831.5729 | 831.5329 | 831.5706 | 0.008 | 0.053 |

## Deck load time and memory

50-copy clkinv_4 deck of sky130_fd_sc_hd, section tt_mm, loaded 3 times in one fresh worker. Each load is given one alterparam and reset, as every transient of the engine is, then run with 'tran 2p 1n' and freed.

| Models | Load | Load wall (s) | Load CPU (s) | Reset CPU (s) | RSS before (MB) | RSS loaded (MB) | RSS after run (MB) | RSS freed (MB) | Peak RSS (MB) |
|---|---|---|---|---|---|---|---|---|---|
| whole section | 1 | 1.13 | 1.12 | 0.44 | 44 | 364 | 364 | 364 | 364 |
| whole section | 3 | 0.87 | 0.86 | 0.42 | 44 | 365 | 360 | 360 | 365 |
| pruned bins | 1 | 0.58 | 0.57 | 0.41 | 44 | 69 | 70 | 70 | 70 |
| pruned bins | 3 | 0.55 | 0.55 | 0.37 | 44 | 70 | 70 | 70 | 70 |

## CI stage

Round 0 of `python3 -m clover_sigma lib --stage ci`, built as characterise builds it (50 samples). Refinement rounds add points only where a table misses, so they are not part of this figure.

| Stage | Decks | Copy-transients | CPU (s) | CPU per copy-transient (ms) | Longest deck CPU (s) |
|---|---|---|---|---|---|
| nominal | 4 | 1352 | 145 | 107.6 | 61 |
| monte_carlo | 6 | 3600 | 433 | 120.4 | 161 |

Round 0 in all: 579 CPU s, so at least 289 s wall on 2 workers.

| Deck | Copies | Side states | Points | Copy-transients | CPU (s) | CPU per copy-transient (ms) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4__nominal0 | 1 | 1 | 169 | 169 | 13.4 | 79.4 |
| sky130_fd_sc_hd__nand3_2__nominal0 | 1 | 3 | 169 | 507 | 58.8 | 115.9 |
| sky130_fd_sc_hdll__clkinv_4__nominal0 | 1 | 1 | 169 | 169 | 12.6 | 74.8 |
| sky130_fd_sc_hdll__nand3_2__nominal0 | 1 | 3 | 169 | 507 | 60.6 | 119.6 |
| sky130_fd_sc_hd__clkinv_4__mc000 | 50 | 1 | 9 | 450 | 36.1 | 80.3 |
| sky130_fd_sc_hd__nand3_2__mc000 | 41 | 3 | 9 | 1107 | 142.9 | 129.1 |
| sky130_fd_sc_hd__nand3_2__mc001 | 9 | 3 | 9 | 243 | 26.0 | 107.1 |
| sky130_fd_sc_hdll__clkinv_4__mc000 | 50 | 1 | 9 | 450 | 40.2 | 89.3 |
| sky130_fd_sc_hdll__nand3_2__mc000 | 41 | 3 | 9 | 1107 | 160.8 | 145.2 |
| sky130_fd_sc_hdll__nand3_2__mc001 | 9 | 3 | 9 | 243 | 27.4 | 112.9 |

## A whole CI run

A clean clone of main at commit 394cb48 ran `bash .ci/run` with CI=true, an empty HOME and `WORKERS=2` on the same
8-core machine from 06:02 to 06:24 UTC on 2026-12-21, with nothing else of ours running. It passed in about 22 min
wall, against the 60-minute limit on 2 cores.

| Stage | Wall |
|---|---|
| unit tests (716 passed, 2 listed expected failures) | 295 s |
| pair decks and the held-out gate (run pairs-ci-20261221-0607) | under 1 min |
| CI sample with the spot check of the six committed cells (run ci-20261221-0608) | 604 s |
| validation gate (run validation-ci-20261221-0618) | 110 s |
| off-grid reruns and figures (run offgrid-ci-20261221-0620) | 41 s |
| mid-table reruns and figures (run midtable-ci-20261221-0621) | 24 s |
| release, `signoff run` on both libraries, pending | about 1 min |

signoff reported each of its checks in seconds in this run. We did not find out whether it served them from results
of its own earlier runs on this machine, so the CI budget's signoff share is not measured here.

## Off-grid sigma check

Run offgrid-main-20261220-0430 (`python3 -m clover_sigma offgrid --stage main`, 8 workers, 2026-12-20) ran
16,000 copy-transients, 1000 samples at two points of each of the four cells, in 648 s wall, so about
86 CPU-min or 0.3 CPU-s a copy-transient. One of its 50-copy clkinv_4 decks, timed alone with ngspice's `rusage`
at the 0.6 ns, 0.3 pF point, took 11.4 s for 1026 time points and 2610 iterations, of which 8.4 s were device
evaluation. That is three to four times the cost per copy-transient of the 9-point Monte Carlo decks above. This
cost is why CI reruns one deck of each cell instead of every sample (doc/design.rst).

## Sensitivity route and the main job

Run main-20261220-0539 of `make lib` (7 workers, 2026-12-20, with a CI run of 2 workers on the same 8 cores for
part of it) gave these wall times. The sensitivity phase ran 28 decks: each cell in 2 n + 1 copies for its n
FETs, over every point of its refined grid in chunks of 16 points.

| Phase | Decks | Wall (s) |
|---|---|---|
| pair decks of the law (run pairs-main-20261220-0538) | 140 | 47 |
| nominal round 0 and Monte Carlo 200 on the 3 x 3 subgrid | 21 | 856 |
| nominal refinement rounds | 4 | 329 |
| sensitivity route on every grid point | 28 | 1038 |
| off-grid check, 1000 samples (run offgrid-main-20261220-0616) | 70 | 582 |
| validation gate, 200 samples (run validation-main-20261220-0619, 2 workers) | 17 | 310 |

A smoke run of the sensitivity route on sky130_fd_sc_hd__clkinv_4 alone (21 copies, 143 points, 5 workers) took
73 s for its 9 decks. Each of the planted faults is judged by `signoff run` on a copy of the project, and the
four of one configuration took 251 to 261 s in the main work tree.

## The main job on the sigma index

The release of this landing comes from run main-20261221-0601, `make lib` with 8 workers (exit 0 in 1.5 min wall),
which found every deck in build/cache. The decks were run before it, on the same 8-core machine and with the
same code, by these runs, which filled that cache and shared the cores with development and with each other:

- prewarm runs of the lib stage's nominal round 0 and Monte Carlo 200 (02:22 to 03:55), of sigma round 0
  (02:36 to 03:57), of the off-grid decks (02:22 to 05:40) and of the mid-table decks (03:55 to 05:47);
- one `lib --stage main` a cell (runs pre-CELL, 03:41 to 05:47), which ran the nominal refinement, the rest of
  round 0 and sigma round 1, and four helpers that ran round 1 of the last cells from the other end;
- `make lib` run main-20261221-0547 (05:47 to 06:00, 13.0 min wall, 1.59 CPU-h), which ran the 92 validation
  decks, the last 58 mid-table decks and both signoff runs, and failed only because the seven sigma-refinement
  misses were not yet listed.

CPU time is the sum over each run's workers, sampled every 10 s from /proc (utime and stime of the live workers
and of the reaped ones). The stages of one run cannot be split further, so the table gives them by run.

| Stage | Runs | CPU-h |
|---|---|---|
| pair decks of the law | pairs-main-20261221-0222 | under 0.1 |
| nominal round 0 and Monte Carlo 200 on the 3 x 3 subgrid | the lib prewarm | 4.9 |
| sensitivity route, round 0 (169 points a cell) | the sigma round-0 prewarms | 3.7 |
| nominal refinement, the rest of round 0, round 1 of sigma refinement | the pre-CELL runs and their helpers | about 13.1 |
| off-grid check, 76,000 copy-transients | the off-grid prewarm | 4.0 |
| mid-table gate, 38,000 copy-transients | mid-table prewarm and main-20261221-0547 | 1.8 |
| validation gate | main-20261221-0547 | 0.8 |
| all | | about 28 |

The design's budget is 2 h on 8 cores, 16 CPU-h. The main job took about 28 CPU-h, so it is over by about
12 CPU-h, three quarters of its budget. The sensitivity route with its refinement is almost all of the excess:
about 16 CPU-h against the 2 to 3 CPU-h that the budget gives it. The budget assumed the route on a 7 x 7 grid
with a few added points. Refinement runs it at 169 points a cell in round 0 and about as many in round 1, in
2 n + 1 copies for n devices, and mux2_1 (12 FETs, six side states) alone took about 2 CPU-h a library a round.
The pre-CELL figure also holds work that ran twice: two per-cell runs started on cells that another run was
already building and were stopped after 3 and 6 min, and each per-cell run ran its nominal refinement again where
the lib prewarm had begun it. Two of the four helpers ended before the sampler watched them, so their CPU is
estimated at 0.5 CPU-h each. Wall time from the first deck to the written libraries was 3 h 39 min, shared with
development, so it is no measure of the job alone.

## Rings

Run ring-step-20261221-0737 (`python3 tests/bench/ring_step.py`, 2 worker processes, no result cache, while 8
workers of a Monte Carlo ring run shared the machine) ran each configured ring's nominal deck at its step limit
and at a 1 ps step. Every period lies within 0.11% of the 1 ps run, inside the 0.3% that the design allows. The
inverter rings need the finer step because their period is a third of the mixed rings'.

| library | ring | step limit (ps) | period (ps) | period at 1 ps (ps) | error | deck CPU (s) | CPU at 1 ps (s) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | inverter | 5 | 1013.01 | 1011.91 | +0.108% | 2.15 | 6.85 |
| sky130_fd_sc_hd | mixed | 10 | 2893.98 | 2891.01 | +0.103% | 2.87 | 19.52 |
| sky130_fd_sc_hdll | inverter | 5 | 1168.88 | 1167.98 | +0.078% | 1.94 | 6.25 |
| sky130_fd_sc_hdll | mixed | 10 | 3343.19 | 3340.64 | +0.076% | 2.16 | 17.35 |

The main job's ring stage, run ring-main-20261222-1601 on 6 workers, ran 8004 ring decks (2000 Monte Carlo rings
of each ring) and 52 route decks at the rings' points in 4066 s of wall time, while two more cores ran other
work of ours. Its CPU time was not sampled. Run ring-main-20261222-1712 then wrote the committed ring files from
the same decks in the result cache in 127 s. CI runs 84 ring decks and the same 52 route decks.

## Mapped design

Run path-step-20261222-0514 (`python3 tests/bench/path_step.py`, 2 worker processes, no result cache, nothing
else of ours running) ran each tie variant of each launch edge of the mapped counter's worst path at the
configured step limit of 2 ps and at 0.25 ps. Every arrival lies within 0.009% of the fine run. One testbench
takes 2.6 to 5.0 CPU s at 2 ps.

| library | launch | ties | step limit (ps) | arrival (ps) | arrival at 0.25 ps (ps) | error | deck CPU (s) | CPU at 0.25 ps (s) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | rise | `_17_:B=1,C=1 _18_:- _20_:A=1,C=1 _21_:- _22_:A=1,C=1 _24_:A=0` | 2 | 950.510 | 950.505 | +0.001% | 3.67 | 27.53 |
| sky130_fd_sc_hd | fall | `_17_:B=1,C=1 _18_:- _20_:A=1,C=1 _21_:- _22_:A=1,C=1 _24_:A=0` | 2 | 940.219 | 940.182 | +0.004% | 5.01 | 41.62 |
| sky130_fd_sc_hdll | rise | `_14_:B=1 _25_:A0=0,S=1` | 2 | 910.650 | 910.712 | -0.007% | 2.68 | 21.58 |
| sky130_fd_sc_hdll | rise | `_14_:B=1 _25_:A0=1,S=1` | 2 | 961.581 | 961.653 | -0.008% | 2.57 | 19.91 |
| sky130_fd_sc_hdll | fall | `_14_:B=0 _25_:A0=0,S=1` | 2 | 999.781 | 999.855 | -0.007% | 4.40 | 37.14 |
| sky130_fd_sc_hdll | fall | `_14_:B=0 _25_:A0=1,S=1` | 2 | 1050.951 | 1051.042 | -0.009% | 4.16 | 35.25 |

The main job's mapping stage, run mapping-main-20261222-0502 on 7 workers, ran the 6 nominal testbenches and
800 Monte Carlo testbenches in about 520 s of wall time, about 1 CPU-h. CI runs the 6 nominal testbenches.

## Flops

Run flop-try (`python3 -m clover_sigma lib --stage main --cells dfrtp_1`, 8 workers, no result cache for the flop
decks) took 1024 s of wall time for dfrtp_1 of both libraries: 63 bisected constraint points a library (the
pulse widths then in one side state), the charge deck, and the nominal rounds on the kit's index and between its
points (hd 169, 256, 126 and 300 points in four rounds, hdll 169 and 56 in two). The later rounds of hd ran on
one or two workers at a time. The pulse widths' other side states added 48 bisections a library, about 16 s
on 6 workers.

Run constraints-20261222-2058 (`make constraints WORKERS=8`) took 3525 s of wall time to bisect the constraint
tables of dfrtp_1 of both libraries again: hd 165, 316, 701 and 631 points in four rounds, hdll 165, 302, 512 and
96, each point of one table (a pulse width bisects each of its two or four side states). Decks that two earlier,
stopped runs of the same bisections had left in the result cache were taken from it, so a run from an empty cache
takes longer; its time was not measured. The constraint check's 36 points, 56 bisections of 16 steps, took 276 s
of wall time in pytest on 2 workers (tests/test_constraint_check.py, on the tables of the kit's index).

## The second round of sigma refinement

Run main-20261221-0908 (`make lib WORKERS=6`, every earlier deck taken from the result cache) ran the 146 route
decks of the second round in 3500 s of wall time, while a CI run took two more cores of the machine. The decks of
mux2_1 were the last to finish. Its CPU time was not sampled.

## Not measured

- CPU time of each stage of the main job alone, where one run held several stages (the table above gives them by run).
- The step-limit error of transitions and of the tt_mm Monte Carlo decks, and of sigma.
- Cost against batch size for any cell other than sky130_fd_sc_hd clkinv_4.
- The step-limit error of the rings' stage-edge delays, and of their Monte Carlo periods.
