# Run times

`.ci/run` prints its own steps' wall times as `ci-time:` lines, and `make test` prints each of its steps as a `make-time:` line. Each characterisation prints its CPU time and wall time, and the block's flow prints its wall time. The step times below come from two runs of `.ci/run` on clean clones of commit afa4cdb with an empty HOME, on the 8-core development machine. One ran under `taskset -c 2-7` and the other under `taskset -c 0,1`, side by side for the first 6 minutes of the second, and both exited 0. They ran c2_1, ac2p_1, c2rn_1 and dicelat_1, the pipeline of c2rn_1, the block's gate-level test and the strike bench with its planted fault.

| Step | What runs | 6 cores | 2 cores | Budget |
|---|---|---|---|---|
| apt | `apt-get install make iverilog python3-venv` | 3 s | 3 s | |
| setup | virtual environment and `pip install -e .[test]` (gdstk, numpy, pytest) | 17 s | 18 s | 3 min with the unit tests |
| unit | 909 pytest tests, 904 passing and five listed misses | 62 s | 63 s | |
| check | `umkeep check` on the four cells | 1 s | 1 s | |
| views | `make -j4 all block`: GDS, LEF, CDL, extraction, characterisation, Liberty, Verilog and the datasheets of the four cells, maj3_1's and dlxtp_1's characterisation for the datasheets, and the block's flow | 218 s | 545 s | |
| block-test | the block's gate-level test in Icarus Verilog | 0 s | 1 s | |
| signoff | `signoff run signoff/umkeep.toml` and `signoff run signoff/skew.toml`, both whole | 652 s | 1224 s | 20 min on 8 cores and 30 on 2 with both configurations |
| after-signoff | the 37 tests in `tests/after_signoff` that read the sign-off runs and the extraction, with the strike bench's second simulation on dlxtp_1's schematic | 73 s | 81 s | |
| variants | drawn checks and logic on the variants folded and narrow | 82 s | 101 s | |
| whole | `.ci/run` | 1108 s | 2038 s | 35 min on 8 cores and 55 on 2 |

Before the strike bench, at commits 1303f16 and 21a5173, the whole run took 753 s on 8 cores and 1244 s on 2, with 302 s and 583 s of sign-off. The strike bench and its fault added about 640 s to sign-off on 2 cores, so the 2-core run stands at 34 of its 55 minutes.

At ca58dc1 the views step alone took 1157 s under `taskset -c 0,1` and 338 s on 8 cores.

## Characterisation

Each cell is characterised once a corner, so make runs the corners side by side. A C-element gets two decks a corner: one transient, which loads the models once and steps every pin through the grid, and one leakage deck. A latch also gets two: its transient, which ends with the walks to its leakage states and is followed by the leakage deck in the same worker, and one ngspice session for its setup, hold and pulse-width tables. The CPU time below is ngspice's, from each run's record in `build/characterize`, summed over the three corners, in the CI runs of 1303f16 on 8 cores and 21a5173 on 2. The characteriser has not changed since.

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

| Check | 6 cores | 2 cores |
|---|---|---|
| drc | 8 s | 17 s |
| abutment | 102 s | 185 s |
| routed (Magic and KLayout DRC and the LVS of the routed block) | 17 s | 21 s |
| logic at three corners | 103 s | 289 s |
| arcs at three corners | 138 s | 479 s |
| liberty | 3 s | 6 s |
| the eight planted faults | 301 s | 308 s |
| spec, main configuration | 175 s | 558 s |
| spec, skew configuration | 173 s | 355 s |

Sign-off runs its checks side by side, so on 2 cores each check's wall time also holds the others' work, and the strike bench slows arcs and logic as well as spec. Arcs simulate dicelat_1's setup, hold and pulse width as well, each at one grid point and 30% short of it. The faults' builds remake only the patched cell's GDS, CDL and Verilog with the typical Liberty held as it is (`make -o`), so no fault starts a characterisation. The main configuration's spec group runs the wchb, ring, keeper, energy and strike benches at three corners, side by side, and the skew configuration runs the keeper bench at five. Each variant's partial run (drc, abutment, lvs, pex, lef, original and logic) took about 40 s with the four cells on either machine, most of it in drc and abutment.

The strike bench runs two ngspice sessions at each corner, one for dicelat_1's eight single-node cases, which are only swept, and one for the fourteen cases whose critical charge is bisected. A corner took 83 to 99 s of ngspice CPU in the runs above, in 27 or 28 batches of commands, and a profile at tt put each session's load of the models at about 6 s. dice_cut's run strikes the same cases on the patched cell at three corners again, which is most of the faults check's 301 s. Before the two sessions and the coarser tail of the current, one session of all 22 cases with 1 ps samples to 500 ps took about 4 CPU-minutes a corner.

## Studies

Neither study is part of CI. `python3 studies/dicelat_1_write.py` took 12 min 43 s of wall time with four jobs on the working tree before b42c442, for eleven candidates at seven corners. At commit 787cea9, `python3 studies/c2_1_keeper.py` drew 27 candidates and ran three `signoff sim` runs on each, eight candidates at a time, in 8 min 41 s of wall time and 57 CPU-minutes.
