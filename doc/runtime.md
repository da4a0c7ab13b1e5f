# Run times

`.ci/run` prints its own steps' wall times as `ci-time:` lines, and `make test` prints each of its steps as a `make-time:` line. Each characterisation prints its CPU time and wall time, and the block's flow prints its wall time. The figures below come from `.ci/run` on a clean clone of commit bb342f2 (folded devices and the library variants), with an empty HOME, on the 8-core development machine. The test took 193 s of wall time, and the whole run 196 s.

| Step | What runs | Wall time | Budget |
|---|---|---|---|
| apt | `apt-get install make iverilog python3-venv` | 3 s | |
| setup | virtual environment and `pip install -e .[test]` (gdstk, numpy, pytest) | 19 s | 3 min with the unit tests |
| unit | 345 pytest tests, 342 passing and three listed misses | 12 s | |
| check | `umkeep check` on c2_1 | 1 s | |
| views | `make -j4 all block`: GDS, LEF, CDL, extraction, characterisation, Liberty, Verilog and the datasheet of c2_1, maj3_1's characterisation for the datasheet, and the block's flow | 101 s | |
| signoff | `signoff run signoff/umkeep.toml`, whole | 37 s | 20 min on 8 cores with both configurations |
| variants | drawn checks and logic on the variants folded and narrow | 23 s | |

## Characterisation

Each cell is characterised once a corner, so make runs the three corners side by side.

| Run | Decks | CPU time | Wall time |
|---|---|---|---|
| c2_1 at tt_025C_1v80 | 3 | 0.97 CPU-minutes | 32.0 s |
| c2_1 at ss_100C_1v60 | 3 | 0.98 CPU-minutes | 32.5 s |
| c2_1 at ff_n40C_1v95 | 3 | 0.97 CPU-minutes | 32.8 s |
| maj3_1 at tt_025C_1v80, for the datasheet only | 4 | 2.28 CPU-minutes | 51.2 s |

The budget is 30 CPU-minutes for nine cells at three corners, or 3.3 CPU-minutes a cell. c2_1 takes 2.92 CPU-minutes at its three corners. A cell's cost grows with its inputs, because each input pin is one deck, and with the events that its pin sequence needs (6 windows a point for each pin of c2_1, 9 for maj3_1's), so the three-input cells will cost more than c2_1. The CPU time includes the Python measurement in the pool's workers as well as ngspice. The corners run at the same time and share the cores, so each corner's wall time is longer than it would be alone.

## Block flow

The flow starts once the typical Liberty is written. In this run the three corners of c2_1 finished within 1 s of each other, so the flow ran beside maj3_1's characterisation rather than beside the slow and fast corners. It took 66 s of wall time on 8 cores, from the typical Liberty to `6_final.odb`. At commit 7acc646, a run of `make block` alone on the same machine took 72 s of wall time and 1.3 CPU-minutes (64 s user, 13 s system), against a budget of 5 CPU-minutes. The flow's own stages add up to 32 s.

## Sign-off

Inside the CI sign-off run, drc took 8 s, abutment 10 s, routed 9 s (Magic and KLayout DRC and the LVS of the routed block), logic 4 s and arcs 6 s at three corners, liberty 2 s, and the two planted faults 6 s together. The faults' builds remake c2_1's GDS, CDL and Verilog with the typical Liberty held as it is (`make -o`), so no fault starts a characterisation.

The spec group took 29 s. It runs the wchb and ring benches at three corners, six ngspice runs in all, side by side. At commit 7acc646, run one at a time with `signoff sim` while other jobs shared the machine, each took 28 s to 38 s (wchb: 31 s at tt, 38 s at ss, 35 s at ff; ring: 28 s, 35 s and 35 s), which includes the post step's event log and trace. The skew configuration does not run yet, so its budget row is not measured.

Each variant's partial run (drc, abutment, lvs, pex, lef, original and logic) took about 11 s, most of it in drc and abutment.
