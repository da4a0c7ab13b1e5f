# Run times

Each CI step prints its wall time as a `ci-time:` line. The figures below come from `.ci/run` on a clean clone of commit 34838c3 (the parser's grid check), with an empty HOME, on the 8-core development machine. The whole run took 42 s of wall time and 53 s of CPU time.

| Step | What runs | Wall time | Budget |
|---|---|---|---|
| apt | `apt-get install make iverilog python3-venv` | 4 s | |
| setup | virtual environment and `pip install -e .[test]` (gdstk, numpy, pytest) | 15 s | 3 min with the unit tests |
| unit | 130 pytest tests | 11 s | |
| check | `umkeep check` on c2_1 | under 1 s | |
| views | GDS, LEF, CDL and Verilog of c2_1 | 1 s | 1 CPU-minute for nine cells |
| signoff | `signoff run signoff/umkeep.toml`, whole | 11 s | 20 min on 8 cores with both configurations |

Inside that sign-off run, drc took 6 s, abutment 6 s, logic 2 s at three corners, lvs, pex, lef and original 1 s each, and the two planted faults 4 s together. Extraction, characterisation, the block flow and the skew configuration do not run yet, so their budget rows are not measured.
