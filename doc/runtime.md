# Run times

`.ci/run` prints its own steps' wall times as `ci-time:` lines, and `make test` prints each of its steps as a `make-time:` line. Each characterisation prints its CPU time and wall time, and the block's flow prints its wall time. The figures below come from `.ci/run` on a clean clone of commit 0229cee (c2_1 with its split keeper, the keeper and energy benches and the skew configuration), with an empty HOME, on the 8-core development machine. The test took 295 s of wall time, and the whole run 299 s.

| Step | What runs | Wall time | Budget |
|---|---|---|---|
| apt | `apt-get install make iverilog python3-venv` | 4 s | |
| setup | virtual environment and `pip install -e .[test]` (gdstk, numpy, pytest) | 22 s | 3 min with the unit tests |
| unit | 412 pytest tests, 409 passing and three listed misses | 22 s | |
| check | `umkeep check` on c2_1 | 1 s | |
| views | `make -j4 all block`: GDS, LEF, CDL, extraction, characterisation, Liberty, Verilog and the datasheet of c2_1, maj3_1's characterisation for the datasheet, and the block's flow | 122 s | |
| signoff | `signoff run signoff/umkeep.toml` and `signoff run signoff/skew.toml`, both whole | 94 s | 20 min on 8 cores with both configurations |
| after-signoff | the four tests in `tests/after_signoff` that read the sign-off runs and the extraction | 10 s | |
| variants | drawn checks and logic on the variants folded and narrow | 24 s | |

## Characterisation

Each cell is characterised once a corner, so make runs the three corners side by side.

| Run | Decks | CPU time | Wall time |
|---|---|---|---|
| c2_1, each of the three corners | 3 | 1.11 to 1.15 CPU-minutes | 36.6 to 37.9 s |
| maj3_1 at tt_025C_1v80, for the datasheet only | 4 | 2.29 CPU-minutes | 52.3 s |

The budget is 30 CPU-minutes for nine cells at three corners, or 3.3 CPU-minutes a cell. c2_1 takes 3.38 CPU-minutes at its three corners, just over a ninth of the budget, since the split keeper's layout is larger and slower to simulate than the first one (2.92 CPU-minutes at bb342f2). A cell's cost grows with its inputs, because each input pin is one deck, and with the events that its pin sequence needs (6 windows a point for each pin of c2_1, 9 for maj3_1's), so the three-input cells will cost more than c2_1. The CPU time includes the Python measurement in the pool's workers as well as ngspice. The corners run at the same time and share the cores, so each corner's wall time is longer than it would be alone.

## Block flow

The flow starts once the typical Liberty is written. In this run the three corners of c2_1 finished within 2 s of each other, so the flow ran beside maj3_1's characterisation rather than beside the slow and fast corners. It took 79 s of wall time on 8 cores, from the typical Liberty to `6_final.odb`. At commit 7acc646, a run of `make block` alone on the same machine took 72 s of wall time and 1.3 CPU-minutes (64 s user, 13 s system), against a budget of 5 CPU-minutes. The flow's own stages add up to 32 s.

## Sign-off

Inside the CI sign-off run of the main configuration, drc took 9 s, abutment 13 s, routed 10 s (Magic and KLayout DRC and the LVS of the routed block), logic 7 s and arcs 16 s at three corners, liberty 2 s, and the two planted faults 7 s together. The faults' builds remake c2_1's GDS, CDL and Verilog with the typical Liberty held as it is (`make -o`), so no fault starts a characterisation.

In the main configuration the spec group took 62 s. It runs the wchb, ring, keeper and energy benches at three corners, twelve ngspice runs in all, side by side. The skew configuration took 22 s for its keeper bench at five corners and 8 s for drc, and its whole run about half a minute. At commit 7acc646, run one at a time with `signoff sim` while other jobs shared the machine, each took 28 s to 38 s (wchb: 31 s at tt, 38 s at ss, 35 s at ff; ring: 28 s, 35 s and 35 s), which includes the post step's event log and trace.

Each variant's partial run (drc, abutment, lvs, pex, lef, original and logic) took about 12 s, most of it in drc and abutment.

## Keeper study

`python3 studies/c2_1_keeper.py` is not part of CI. At commit 787cea9 it drew 27 candidates and ran three `signoff sim` runs on each, eight candidates at a time, in 8 min 41 s of wall time and 57 CPU-minutes.
