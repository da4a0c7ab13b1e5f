# Run times

Each CI step prints its wall time as a `ci-time:` line, and each characterisation prints its CPU time and wall time. The figures below come from `.ci/run` on a clean clone of commit e07d516 (the datasheet picture in a fixed shape order), with an empty HOME, on the 8-core development machine. The whole run took 114 s of wall time and 5.5 minutes of CPU time.

| Step | What runs | Wall time | Budget |
|---|---|---|---|
| apt | `apt-get install make iverilog python3-venv` | 3 s | |
| setup | virtual environment and `pip install -e .[test]` (gdstk, numpy, pytest) | 19 s | 3 min with the unit tests |
| unit | 231 pytest tests, 230 passing and one a listed miss | 18 s | |
| check | `umkeep check` on c2_1 | under 1 s | |
| views | GDS, LEF, CDL, extraction, characterisation, Liberty, Verilog and the datasheet of c2_1, and maj3_1's characterisation for the datasheet | 57 s | |
| signoff | `signoff run signoff/umkeep.toml`, whole | 17 s | 20 min on 8 cores with both configurations |

## Characterisation

| Run | Decks | CPU time | Wall time |
|---|---|---|---|
| c2_1 at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 | 9 | 2.19 CPU-minutes | 19.5 s |
| maj3_1 at tt_025C_1v80, for the datasheet only | 4 | 1.68 CPU-minutes | 31.2 s |

The budget is 30 CPU-minutes for nine cells at three corners, or 3.3 CPU-minutes a cell. c2_1 takes two thirds of that. A cell's cost grows with its inputs, because each input pin is one deck, and with the events that its pin sequence needs (6 windows a point for each pin of c2_1, 9 for maj3_1's), so the three-input cells will cost more than c2_1. The CPU time includes the Python measurement in the pool's workers as well as ngspice. maj3_1's run has fewer decks than the pool has workers, so its wall time is that of one pin's deck.

Inside that sign-off run, drc took 9 s, abutment 10 s, logic 4 s and arcs 5 s at three corners, liberty 2 s, and the two planted faults 5 s together. The faults' builds remake c2_1's GDS, CDL and Verilog with the typical Liberty held as it is (`make -o`), so no fault starts a characterisation. The block flow and the skew configuration do not run yet, so their budget rows are not measured.
