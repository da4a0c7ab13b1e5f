# Run times

`.ci/run` prints its own steps' wall times as `ci-time:` lines, and `make test` prints each of its steps as a `make-time:` line. Each characterisation prints its CPU time and wall time, and the block's flow prints its wall time. The figures below come from `.ci/run` on a clean clone of commit b42c442 (c2_1, ac2p_1, c2rn_1 and dicelat_1, the pipeline of c2rn_1 and the block's gate-level test), with an empty HOME, on the 8-core development machine. The test took 1095 s of wall time, and the apt step 6 s more.

| Step | What runs | Wall time | Budget |
|---|---|---|---|
| apt | `apt-get install make iverilog python3-venv` | 6 s | |
| setup | virtual environment and `pip install -e .[test]` (gdstk, numpy, pytest) | 23 s | 3 min with the unit tests |
| unit | 663 pytest tests, 660 passing and three listed misses | 53 s | |
| check | `umkeep check` on the four cells | 0 s | |
| views | `make -j4 all block`: GDS, LEF, CDL, extraction, characterisation, Liberty, Verilog and the datasheets of the four cells, maj3_1's and dlxtp_1's characterisation for the datasheets, and the block's flow | 371 s | |
| block-test | the block's gate-level test in Icarus Verilog | 0 s | |
| signoff | `signoff run signoff/umkeep.toml` and `signoff run signoff/skew.toml`, both whole | 486 s | 20 min on 8 cores with both configurations |
| after-signoff | the eight tests in `tests/after_signoff` that read the sign-off runs and the extraction | 60 s | |
| variants | drawn checks and logic on the variants folded and narrow | 102 s | |

## Characterisation

Each cell is characterised once a corner, so make runs the corners side by side.

| Run | Decks | CPU time | Wall time |
|---|---|---|---|
| c2_1 and ac2p_1, each at each of the three corners | 3 | 1.02 to 1.22 CPU-minutes | 34.1 to 50.9 s |
| c2rn_1 at each of the three corners, and maj3_1 at tt_025C_1v80 | 4 | 2.55 to 2.85 CPU-minutes | 84.7 to 124.0 s |
| dicelat_1 at each of the three corners, and dlxtp_1 at tt_025C_1v80 | 6 | 4.23 to 5.03 CPU-minutes | 102.2 to 118.2 s |

The log names each run only by its start, so the rows above group the runs by their deck count. A latch has six: one for each input pin, one for leakage, and three ngspice sessions for the setup and hold of each edge of D and for the least pulse width of GATE. Each constraint session loads the models once and then runs its bisections, about 190 short transients for a setup and hold table. The budget is 30 CPU-minutes for nine cells at three corners, or 3.3 CPU-minutes a cell. All runs together took 35.5 CPU-minutes, so four cells and the two kit cells of the datasheets are already over the budget of nine. dicelat_1 takes about 14 CPU-minutes at its three corners, four times a cell's share, and the constraint sessions are about half of it. The CPU time includes the Python measurement in the pool's workers as well as ngspice. The corners and cells run at the same time and share the cores, so each run's wall time is longer than it would be alone.

dicelat_1's layout takes about 12 s, most of it in the generator's last pass, after the plain passes have tried 280 column orders.

## Block flow

The flow starts once the typical Liberty is written, which needs all four cells at tt_025C_1v80, so it runs beside the slow and fast corners. In this run it took 81 s of wall time on 8 cores, from the typical Liberty to `6_final.odb`. At commit 7acc646, a run of `make block` alone on the same machine took 72 s of wall time and 1.3 CPU-minutes (64 s user, 13 s system), against a budget of 5 CPU-minutes.

## Sign-off

Inside the CI sign-off run of the main configuration, drc took 16 s, abutment 51 s, routed 13 s (Magic and KLayout DRC and the LVS of the routed block), logic 86 s and arcs 91 s at three corners, liberty 4 s, and the seven planted faults 46 s together. Arcs now simulate dicelat_1's setup, hold and pulse width as well, each at one grid point and 30% short of it. The faults' builds remake only the patched cell's GDS, CDL and Verilog with the typical Liberty held as it is (`make -o`), so no fault starts a characterisation.

In the main configuration the spec group took 214 s. It runs the wchb, ring, keeper and energy benches at three corners, side by side. The skew configuration's keeper bench at five corners took 223 s, against 155 s at aa50d79 before dicelat_1's write instances were added.

Each variant's partial run (drc, abutment, lvs, pex, lef, original and logic) took about 35 s with the four cells, most of it in drc and abutment.

## Studies

Neither study is part of CI. `python3 studies/dicelat_1_write.py` took 12 min 43 s of wall time with four jobs on the working tree before b42c442, for eleven candidates at seven corners. At commit 787cea9, `python3 studies/c2_1_keeper.py` drew 27 candidates and ran three `signoff sim` runs on each, eight candidates at a time, in 8 min 41 s of wall time and 57 CPU-minutes.
