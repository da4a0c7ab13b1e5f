# Run times

`.ci/run` prints its own steps' wall times as `ci-time:` lines, and `make test` prints each of its steps as a `make-time:` line. Each characterisation prints its CPU time and wall time, and the block's flow prints its wall time. The figures below come from two runs of `.ci/run` on clean clones with an empty HOME, on the 8-core development machine. The first ran on all 8 cores at commit 1303f16, and the second under `taskset -c 0,1` at commit 21a5173, which differs from it only by a cleanup in the characteriser. Both ran c2_1, ac2p_1, c2rn_1 and dicelat_1, the pipeline of c2rn_1 and the block's gate-level test, and both exited 0.

| Step | What runs | 8 cores | 2 cores | Budget |
|---|---|---|---|---|
| apt | `apt-get install make iverilog python3-venv` | 5 s | 3 s | |
| setup | virtual environment and `pip install -e .[test]` (gdstk, numpy, pytest) | 21 s | 17 s | 3 min with the unit tests |
| unit | 808 pytest tests, 804 passing and four listed misses | 54 s | 46 s | |
| check | `umkeep check` on the four cells | 1 s | 1 s | |
| views | `make -j4 all block`: GDS, LEF, CDL, extraction, characterisation, Liberty, Verilog and the datasheets of the four cells, maj3_1's and dlxtp_1's characterisation for the datasheets, and the block's flow | 242 s | 471 s | |
| block-test | the block's gate-level test in Icarus Verilog | 0 s | 0 s | |
| signoff | `signoff run signoff/umkeep.toml` and `signoff run signoff/skew.toml`, both whole | 302 s | 583 s | 20 min on 8 cores and 30 on 2 with both configurations |
| after-signoff | the eight tests in `tests/after_signoff` that read the sign-off runs and the extraction | 43 s | 36 s | |
| variants | drawn checks and logic on the variants folded and narrow | 85 s | 87 s | |
| whole | `.ci/run` | 753 s | 1244 s | 35 min on 8 cores and 55 on 2 |

At ca58dc1 the views step alone took 1157 s under `taskset -c 0,1` and 338 s on 8 cores.

## Characterisation

Each cell is characterised once a corner, so make runs the corners side by side. A C-element gets two decks a corner: one transient, which loads the models once and steps every pin through the grid, and one leakage deck. A latch also gets two: its transient, which ends with the walks to its leakage states and is followed by the leakage deck in the same worker, and one ngspice session for its setup, hold and pulse-width tables. The CPU time below is ngspice's, from each run's record in `build/characterize`, summed over the three corners.

| Cell | ca58dc1, 8 cores | 8 cores | 2 cores |
|---|---|---|---|
| c2_1 | 3.3 CPU-minutes | 1.76 | 1.61 |
| ac2p_1 | | 1.54 | 1.46 |
| c2rn_1 | 8.1 | 3.44 | 3.03 |
| dicelat_1 | 14 | 4.95 (constraints 1.68) | 4.30 (constraints 1.50) |
| maj3_1, typical corner only | | 1.19 | 1.01 |
| dlxtp_1, typical corner only | | 1.54 (constraints 0.50) | 1.36 (constraints 0.45) |
| all, with the Python measurement | 35.5 | 15.07 | 13.17 |

The budget is 30 CPU-minutes for nine cells at three corners, or 3.3 CPU-minutes a cell, and the four cells and two kit cells now take half of it. The CPU time includes the Python measurement in the pool's workers as well as ngspice. On the same machine, a `make -j4 all block` on a clone of ca58dc1 took 30.6 CPU-minutes of characterisation, and the same command on a clone of 1944069, before the latch's walk joined its transient, took 16.9. The cores are shared, so a run's CPU time is a few percent higher on 8 busy cores than on 2.

The cost was cut in four places. An ngspice start costs about 8.5 s of CPU for the combined models alone, so one deck for all of a cell's pins, one session for all three constraint tables and the walks inside the transient save four of the seven starts of a latch at each corner, and one or two of each C-element's. The transient's time step is capped at 5 ps up to a load of 0.031 pF and grows with the load above it, to 25 ps at 0.156 pF, where the output's edge takes nanoseconds and a fixed 5 ps step spent most of its points on still waveforms. The constraint trials take steps of up to 20 ps. Each pulse-width search starts from a width already found, a step of 16 ps away from it and doubling, which took about a third fewer trials on dicelat_1 at tt_025C_1v80. The same search from a neighbouring entry saved nothing on setup and hold, because neighbouring entries of dicelat_1 differ by 100 to 600 ps, so those bisect from their wide brackets as before.

Every table of 1303f16 was compared with ca58dc1's, entry by entry, at every corner, each entry against the larger of 1% and 2 ps (1% for energy). No delay, slew or pin capacitance moved by more, and no leakage by more than 2 parts in a million. These entries moved more:

| Cell and corner | Entry | ca58dc1 | 1303f16 | Cause |
|---|---|---|---|---|
| dicelat_1, ff_n40C_1v95 | energy of D to Q with Q rising, and of GATE to Q with Q rising and falling, at the fastest slew and the heaviest load | 79.5, 77.9, 81.1 fJ | 78.4, 77.0, 80.2 fJ | the 25 ps step at 0.156 pF |
| dicelat_1, ff_n40C_1v95 | setup of D rising at the fastest D slew, each GATE slew | 143.2, 332.6, 920.7 ps | 141.0, 328.1, 905.8 ps | the 20 ps trial step |
| dicelat_1, ff_n40C_1v95 | least GATE pulse at the fastest slew | 153.6 ps | 150.8 ps | the 20 ps trial step |
| dlxtp_1, tt_025C_1v80 | setup of D falling at the fastest slews | 33.1 ps | 35.2 ps | the 20 ps trial step, 2.2 ps against the bisection's 2 ps resolution |

dicelat_1's layout takes about 12 s, most of it in the generator's last pass, after the plain passes have tried 280 column orders.

## Block flow

The flow starts once the typical Liberty is written, which needs all four cells at tt_025C_1v80, so it runs beside the slow and fast corners. It took 61 s of wall time on 8 cores and 71 s on 2, from the typical Liberty to `6_final.odb`. At commit 7acc646, a run of `make block` alone on the same machine took 72 s of wall time and 1.3 CPU-minutes (64 s user, 13 s system), against a budget of 5 CPU-minutes.

## Sign-off

| Check | 8 cores | 2 cores |
|---|---|---|
| drc | 8 s | 18 s |
| abutment | 28 s | 106 s |
| routed (Magic and KLayout DRC and the LVS of the routed block) | 8 s | 97 s |
| logic at three corners | 40 s | 125 s |
| arcs at three corners | 47 s | 234 s |
| liberty | 2 s | 3 s |
| the seven planted faults | 22 s | 32 s |
| spec, main configuration | 143 s | 257 s |
| spec, skew configuration | 135 s | 292 s |

Arcs simulate dicelat_1's setup, hold and pulse width as well, each at one grid point and 30% short of it. The faults' builds remake only the patched cell's GDS, CDL and Verilog with the typical Liberty held as it is (`make -o`), so no fault starts a characterisation. The main configuration's spec group runs the wchb, ring, keeper and energy benches at three corners, side by side, and the skew configuration runs the keeper bench at five. Each variant's partial run (drc, abutment, lvs, pex, lef, original and logic) took about 40 s with the four cells on either machine, most of it in drc and abutment.

## Studies

Neither study is part of CI. `python3 studies/dicelat_1_write.py` took 12 min 43 s of wall time with four jobs on the working tree before b42c442, for eleven candidates at seven corners. At commit 787cea9, `python3 studies/c2_1_keeper.py` drew 27 candidates and ran three `signoff sim` runs on each, eight candidates at a time, in 8 min 41 s of wall time and 57 CPU-minutes.
