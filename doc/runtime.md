# Run times

`.ci/run` prints its own steps' wall times as `ci-time:` lines, and `make test` prints each of its steps as a `make-time:` line. Each characterisation prints its CPU time and wall time, and the block's flow prints its wall time. The figures below come from `.ci/run` on a clean clone of commit aa50d79 (c2_1, ac2p_1 and c2rn_1, the pipeline of c2rn_1 and the block's gate-level test), with an empty HOME, on the 8-core development machine, while a sign-off run of the faults shared the machine for half a minute. The test took 631 s of wall time, and the whole run 638 s.

| Step | What runs | Wall time | Budget |
|---|---|---|---|
| apt | `apt-get install make iverilog python3-venv` | 7 s | |
| setup | virtual environment and `pip install -e .[test]` (gdstk, numpy, pytest) | 24 s | 3 min with the unit tests |
| unit | 441 pytest tests, 438 passing and three listed misses | 30 s | |
| check | `umkeep check` on the three cells | 0 s | |
| views | `make -j4 all block`: GDS, LEF, CDL, extraction, characterisation, Liberty, Verilog and the datasheets of the three cells, maj3_1's characterisation for the datasheets, and the block's flow | 190 s | |
| block-test | the block's gate-level test in Icarus Verilog | 1 s | |
| signoff | `signoff run signoff/umkeep.toml` and `signoff run signoff/skew.toml`, both whole | 323 s | 20 min on 8 cores with both configurations |
| after-signoff | the four tests in `tests/after_signoff` that read the sign-off runs and the extraction | 9 s | |
| variants | drawn checks and logic on the variants folded and narrow | 54 s | |

## Characterisation

Each cell is characterised once a corner, so make runs the three corners side by side.

| Run | Decks | CPU time | Wall time |
|---|---|---|---|
| c2_1, each of the three corners | 3 | 0.88 to 0.89 CPU-minutes | 28.1 to 30.3 s |
| ac2p_1, each of the three corners | 3 | 0.79 CPU-minutes | 26.6 to 27.2 s |
| c2rn_1, each of the three corners | 4 | 2.26 to 2.32 CPU-minutes | 59.9 to 64.6 s |
| maj3_1 at tt_025C_1v80, for the datasheets only | 4 | 1.81 CPU-minutes | 42.2 s |

The log names each run only by its start, so the rows above pair the runs with their cells by deck count and by the order in which they started and ended. The budget is 30 CPU-minutes for nine cells at three corners, or 3.3 CPU-minutes a cell. c2_1 takes 2.66 CPU-minutes at its three corners and ac2p_1 2.37, but c2rn_1 takes 6.86, twice a cell's share, because it has three input pins and its RESET_B sequence needs 13 events a point against 7 for A and B. The three cells together take 11.9 CPU-minutes, 40% of the budget for a third of the cells. A cell's cost grows with its inputs, because each input pin is one deck, and with the events that its pin sequence needs. The CPU time includes the Python measurement in the pool's workers as well as ngspice. The corners and cells run at the same time and share the cores, so each run's wall time is longer than it would be alone.

## Block flow

The flow starts once the typical Liberty is written, which needs all three cells at tt_025C_1v80, so in this run it started after c2rn_1's typical corner and ran beside its slow and fast corners. It took 66 s of wall time on 8 cores, from the typical Liberty to `6_final.odb`. At commit 7acc646, a run of `make block` alone on the same machine took 72 s of wall time and 1.3 CPU-minutes (64 s user, 13 s system), against a budget of 5 CPU-minutes.

## Sign-off

Inside the CI sign-off run of the main configuration, drc took 9 s, abutment 16 s, routed 10 s (Magic and KLayout DRC and the LVS of the routed block), logic 53 s and arcs 53 s at three corners, liberty 2 s, and the six planted faults 23 s together. The faults' builds remake only the patched cell's GDS, CDL and Verilog with the typical Liberty held as it is (`make -o`), so no fault starts a characterisation.

In the main configuration the spec group took 143 s, against 62 s at 0229cee with c2_1 alone. It runs the wchb, ring, keeper and energy benches at three corners, twelve ngspice runs in all, side by side. The keeper bench now holds three cells' instances, and its transient runs with a 1 ps step. The skew configuration's keeper bench at five corners took 155 s, against 22 s with c2_1 alone, so the keeper bench's cost grows faster than its instance count. At commit 7acc646, run one at a time with `signoff sim` while other jobs shared the machine, the wchb and ring benches each took 28 s to 38 s, which includes the post step's event log and trace.

Each variant's partial run (drc, abutment, lvs, pex, lef, original and logic) took about 27 s with the three cells, most of it in drc and abutment.

## Keeper study

`python3 studies/c2_1_keeper.py` is not part of CI. At commit 787cea9 it drew 27 candidates and ran three `signoff sim` runs on each, eight candidates at a time, in 8 min 41 s of wall time and 57 CPU-minutes.
