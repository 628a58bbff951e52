<!-- Written from the output of tests/bench/bench.py, run bench-20261219-2236, with the test-suite time added -->
# Engine benchmark

The benchmark builds its decks with `nominal.job` as characterise does. It runs each deck in a fresh worker of `clover_sigma.pool`, two workers at a time, without the result cache. CPU is `time.process_time` in the worker around `run_job`. It covers the deck load, every reset and transient, and the measurement, but not the start of the worker. A copy-transient is one copy of a cell, one side state and both edges at one grid point.

Every figure comes from run bench-20261219-2236 unless it names another run. That run was `python3 tests/bench/bench.py` on 2026-12-19 at commit e11b4e2 (engine sources 052d4bf386ba in the run's output), on an 8-core KVM machine with 2 worker processes, and took 498 s wall. Another characterisation job used most of the other cores during the run, and under that load the CPU time of one deck varied by up to 20% between its runs. For this reason each short cost deck ran three times, and we give the least CPU with the spread.

## Cost against batch size

The deck is clkinv_4 of sky130_fd_sc_hd in section tt_mm with pruned bins. It runs at steps_per_half 250 on the 9 points of the sigma subgrid.

| Copies per deck | Copy-transients | Deck CPU (s) | CPU per copy-transient (ms) | Runs | Spread (%) | Worker RSS after deck (MB) |
|---|---|---|---|---|---|---|
| 1 | 9 | 0.48 | 53.5 | 3 | 14 | 49 |
| 10 | 90 | 3.10 | 34.5 | 3 | 10 | 53 |
| 25 | 225 | 8.01 | 35.6 | 3 | 12 | 59 |
| 50 | 450 | 18.04 | 40.1 | 1 | 0 | 70 |

Batching pays up to about 10 copies. From 10 to 50 copies the cost stays between 35 and 40 ms, which is inside the spread between runs. A 50-copy deck is the clkinv_4 batch that max_fets_per_deck = 500 gives. Every transient is preceded by `alterparam` and `reset`. On a 50-copy deck the reset alone takes 0.37 s of CPU, close to a fresh load (see the load table below), so the resets take about a fifth of that deck's CPU.

## Cost against step limit

These are the same decks. The maximum time step is thalf / steps_per_half, and a window is two halves.

| steps_per_half | Max step (of window) | 1 copy: CPU per copy-transient (ms) | Against 250 | Runs, spread | 50 copies: CPU per copy-transient (ms) | Against 250 | Runs, spread |
|---|---|---|---|---|---|---|---|
| 25 | 1/50 | 33.5 | 0.63 | 3, 3% | 14.3 | 0.36 | 3, 11% |
| 100 | 1/200 | 40.6 | 0.76 | 3, 8% | 21.4 | 0.53 | 3, 10% |
| 250 | 1/500 | 53.5 | 1.00 | 3, 14% | 40.1 | 1.00 | 1 |
| 1000 | 1/2000 | 113.1 | 2.12 | 3, 20% | 133.3 | 3.32 | 1 |
| 2500 | 1/5000 | 256.5 | 4.80 | 3, 7% | 310.6 | 7.75 | 1 |

## Step-limit error

The design holds the step-limit error to 0.2% of delay against steps_per_half = 2500, which is 1/5000 of a window. Each cell runs as one copy in section tt, with every side state and both edges. On sky130_fd_sc_hd the whole 7 x 7 kit grid is run, and on sky130_fd_sc_hdll the 3 x 3 sigma subgrid. This gives 464 delays at each step limit. The error is |delay - reference| / |reference|. We ran the reference twice, once with ngspice's default tolerances as the engine runs it and once with `.option reltol=1e-5` (tight).

| steps_per_half | Library | Cell | Points | Worst error (%) | Where | Over bound | Worst against tight (%) | Where | Over bound |
|---|---|---|---|---|---|---|---|---|---|
| 25 | sky130_fd_sc_hd | clkinv_4 | 49 | 5.706 | clkinv_4 A->Y, input rise, 1.5 ns, 0.005806 pF | 83 of 98 | 5.666 | clkinv_4 A->Y, input rise, 1.5 ns, 0.005806 pF | 83 of 98 |
| 25 | sky130_fd_sc_hd | nand3_2 | 49 | 10.749 | nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF | 218 of 294 | 10.625 | nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF | 218 of 294 |
| 25 | sky130_fd_sc_hdll | clkinv_4 | 9 | 16.263 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 16 of 18 | 16.138 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 16 of 18 |
| 25 | sky130_fd_sc_hdll | nand3_2 | 9 | 6.370 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF | 37 of 54 | 6.391 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF | 37 of 54 |
| 100 | sky130_fd_sc_hd | clkinv_4 | 49 | 1.092 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 30 of 98 | 0.822 | clkinv_4 A->Y, input fall, 0.01 ns, 0.01978 pF | 29 of 98 |
| 100 | sky130_fd_sc_hd | nand3_2 | 49 | 0.749 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.001418 pF | 40 of 294 | 0.771 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.001418 pF | 37 of 294 |
| 100 | sky130_fd_sc_hdll | clkinv_4 | 9 | 0.651 | clkinv_4 A->Y, input fall, 0.01 ns, 0.0005 pF | 7 of 18 | 0.650 | clkinv_4 A->Y, input fall, 0.01 ns, 0.0005 pF | 6 of 18 |
| 100 | sky130_fd_sc_hdll | nand3_2 | 9 | 0.890 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.0005 pF | 16 of 54 | 0.845 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.0005 pF | 15 of 54 |
| 250 | sky130_fd_sc_hd | clkinv_4 | 49 | 0.230 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 3 of 98 | 0.226 | clkinv_4 A->Y, input fall, 0.01 ns, 0.06741 pF | 2 of 98 |
| 250 | sky130_fd_sc_hd | nand3_2 | 49 | 0.233 | nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF | 3 of 294 | 0.250 | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF | 2 of 294 |
| 250 | sky130_fd_sc_hdll | clkinv_4 | 9 | 0.269 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 2 of 18 | 0.203 | clkinv_4 A->Y, input fall, 0.01 ns, 0.01651 pF | 1 of 18 |
| 250 | sky130_fd_sc_hdll | nand3_2 | 9 | 0.169 | nand3_2 B->Y [A=1 C=1], input fall, 0.01 ns, 0.0005 pF | 0 of 54 | 0.121 | nand3_2 B->Y [A=1 C=1], input fall, 0.01 ns, 0.0005 pF | 0 of 54 |
| 1000 | sky130_fd_sc_hd | clkinv_4 | 49 | 0.245 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 1 of 98 | 0.054 | clkinv_4 A->Y, input fall, 0.01 ns, 0.7828 pF | 0 of 98 |
| 1000 | sky130_fd_sc_hd | nand3_2 | 49 | 0.144 | nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF | 0 of 294 | 0.039 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.26 pF | 0 of 294 |
| 1000 | sky130_fd_sc_hdll | clkinv_4 | 9 | 0.155 | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 0 of 18 | 0.047 | clkinv_4 A->Y, input fall, 0.01 ns, 0.5452 pF | 0 of 18 |
| 1000 | sky130_fd_sc_hdll | nand3_2 | 9 | 0.090 | nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF | 0 of 54 | 0.043 | nand3_2 C->Y [A=1 B=1], input fall, 0.01 ns, 0.1936 pF | 0 of 54 |

The configured steps_per_half = 250 does not meet the 0.2% bound at every point measured.

- Against the 2500 reference, 8 of 464 delays are over the bound. The worst is 0.269% (0.080 ps of 29.74 ps) at sky130_fd_sc_hdll clkinv_4, input rise, 1.5 ns, 0.0005 pF. On sky130_fd_sc_hd the worst is 0.233% at nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF.
- Against the tight reference, 5 of 464 delays are over. The worst is 0.250% at sky130_fd_sc_hd nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF. Some misses are at a fast input as well, for example 0.226% at clkinv_4 input fall, 0.01 ns, 0.0674 pF.
- No limit in the sweep meets the bound against the 2500 reference, and that includes 1000 (0.245%). Against the tight reference, 1000 meets it with a worst of 0.054%.

The reference is not good to 0.2% at the slow-input, light-load corner. We reran each of these worst delays alone at 10000 steps, which gives the table below. With default tolerances, the 2500 delay moves by up to 0.28% from the tight value, and it does not move steadily as the step limit falls. Under reltol 1e-5, the 2500 and 10000 delays agree within 0.003%. This means that at that corner the bound measures ngspice's default reltol (1e-3) rather than the step limit. We have not changed config/project.toml.

| Library | Where | 250 | 2500 | 10000 | 2500, tight | 10000, tight | 2500 against 10000 tight (%) | 250 against 10000 tight (%) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 21.3587 | 21.4080 | 21.3838 | 21.3481 | 21.3485 | 0.279 | 0.048 |
| sky130_fd_sc_hd | clkinv_4 A->Y, input fall, 0.01 ns, 0.06741 pF | 99.8057 | 100.0308 | 100.0332 | 100.0314 | 100.0333 | 0.003 | 0.228 |
| sky130_fd_sc_hd | nand3_2 A->Y [B=1 C=1], input rise, 1.5 ns, 0.0005 pF | 41.9617 | 42.0598 | 42.0247 | 42.0014 | 42.0019 | 0.138 | 0.096 |
| sky130_fd_sc_hd | nand3_2 C->Y [A=1 B=1], input rise, 1.5 ns, 0.0005 pF | 72.4792 | 72.3246 | 72.3063 | 72.2987 | 72.2969 | 0.038 | 0.252 |
| sky130_fd_sc_hdll | clkinv_4 A->Y, input rise, 1.5 ns, 0.0005 pF | 29.6558 | 29.7358 | 29.7328 | 29.6915 | 29.6914 | 0.150 | 0.120 |
| sky130_fd_sc_hdll | clkinv_4 A->Y, input fall, 0.01 ns, 0.01651 pF | 40.1192 | 40.2001 | 40.2006 | 40.2009 | 40.2016 | 0.004 | 0.205 |
| sky130_fd_sc_hdll | nand3_2 B->Y [A=1 C=1], input fall, 0.01 ns, 0.0005 pF | 44.8483 | 44.9242 | 44.9098 | 44.9024 | 44.9029 | 0.047 | 0.122 |

Delays are in ps.

## Deck load time and memory

The deck is a 50-copy clkinv_4 deck of sky130_fd_sc_hd in section tt_mm, loaded three times in one fresh worker. Each load is followed by one `alterparam` and `reset`, as every transient of the engine is, and is then run with `tran 2p 1n` and freed.

| Models | Load | Load wall (s) | Load CPU (s) | Reset CPU (s) | RSS before (MB) | RSS loaded (MB) | RSS after run (MB) | RSS freed (MB) | Peak RSS (MB) |
|---|---|---|---|---|---|---|---|---|---|
| whole section | 1 | 1.09 | 1.08 | 0.44 | 44 | 364 | 358 | 358 | 363 |
| whole section | 3 | 0.88 | 0.88 | 0.43 | 44 | 365 | 361 | 361 | 365 |
| pruned bins | 1 | 0.54 | 0.54 | 0.37 | 44 | 69 | 70 | 70 | 70 |
| pruned bins | 3 | 0.53 | 0.53 | 0.37 | 44 | 70 | 70 | 70 | 70 |

Pruning the bins cuts the worker from about 365 MB to 70 MB and halves the load time, but a reset costs nearly as much as before. Memory stays flat over repeated loads. Freeing the circuit returns little memory to the system, so a worker stays near its peak until it is replaced.

## CI stage

The jobs are round 0 of `python3 -m clover_sigma lib --stage ci` with 50 samples, built as characterise builds them. The copy-transient counts are the same as config/budget.toml (nominal_first_round = 1352, monte_carlo = 3600).

| Stage | Decks | Copy-transients | CPU (s) | CPU per copy-transient (ms) | Longest deck CPU (s) |
|---|---|---|---|---|---|
| nominal | 4 | 1352 | 94 | 69.6 | 40 |
| monte_carlo | 6 | 3600 | 250 | 69.5 | 94 |

Round 0 takes 344 CPU s in all, so it needs at least 172 s wall on 2 workers. The 41-copy nand3_2 batch is the longest single deck at 94 s.

| Deck | Copies | Side states | Points | Copy-transients | CPU (s) | CPU per copy-transient (ms) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4__nominal0 | 1 | 1 | 169 | 169 | 7.8 | 46.0 |
| sky130_fd_sc_hd__nand3_2__nominal0 | 1 | 3 | 169 | 507 | 40.0 | 78.9 |
| sky130_fd_sc_hdll__clkinv_4__nominal0 | 1 | 1 | 169 | 169 | 7.7 | 45.6 |
| sky130_fd_sc_hdll__nand3_2__nominal0 | 1 | 3 | 169 | 507 | 38.7 | 76.3 |
| sky130_fd_sc_hd__clkinv_4__mc000 | 50 | 1 | 9 | 450 | 17.1 | 38.0 |
| sky130_fd_sc_hd__nand3_2__mc000 | 41 | 3 | 9 | 1107 | 93.9 | 84.9 |
| sky130_fd_sc_hd__nand3_2__mc001 | 9 | 3 | 9 | 243 | 13.9 | 57.1 |
| sky130_fd_sc_hdll__clkinv_4__mc000 | 50 | 1 | 9 | 450 | 17.7 | 39.3 |
| sky130_fd_sc_hdll__nand3_2__mc000 | 41 | 3 | 9 | 1107 | 94.1 | 85.0 |
| sky130_fd_sc_hdll__nand3_2__mc001 | 9 | 3 | 9 | 243 | 13.6 | 56.0 |

A copy-transient of nand3_2 costs about twice as much as one of clkinv_4. We have not broken that cost down.

The unit tests took 116 s wall (118 passed). That was a single run of `python3 -m pytest -q tests` at 22:30 UTC on 2026-12-19, on commit e11b4e2, while the other job was running.

## Not measured

- The refinement rounds of the nominal stage, whose points depend on where the tables miss.
- The real CI command end to end. build/cache returns every deck whose key it holds, so a timed run measures the cache more than the engine.
- The signoff stage of `make check` and the main stage with 200 samples.
- The cost against batch size of any cell other than clkinv_4 of sky130_fd_sc_hd. For nand3_2 and sky130_fd_sc_hdll, the only figures are the CI decks.
- The step-limit error of the transitions against a bound, of the tt_mm decks and of sigma. The sky130_fd_sc_hdll figures cover only the 3 x 3 subgrid.
- Whether 250 steps meets the bound once a tighter reltol is set in the deck, and what that costs.
- The spread between runs of the decks over about 12 s, and any wall time on an idle machine.
