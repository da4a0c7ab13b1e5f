## Second simulation of dlxtp_1's critical charge

Sign-off strikes the extracted sky130_fd_sc_hd__dlxtp_1. We ran the same bench at tt_025C_1v80 on the kit's schematic netlist of the cell, which has the same eighteen devices but no wiring and no drain or source areas or perimeters. In both netlists the least critical charge is on a_560_47 holding 1, with 6.484 fC on the schematic and 8.672 fC on the extraction, a ratio of 1.34. The extraction adds the wiring capacitance of its Cw lines, 0.99 fF on a_560_47 and 1.13 fF on a_713_21 (0.30 fF of it between the two nodes), and its diffusion areas raise the junction capacitance on the nodes by 1.9 to 2.7 times. The schematic keeps some junction capacitance because the models count the sidewall along the gate edge even with no area or perimeter given. Measured from its admittance at 1 GHz while the cell holds, each node's capacitance grows by 1.43 to 1.47 times, and the growth is within 5% of the summed wiring and junction increase. The critical charge grows less than the capacitance, because part of the struck charge is carried off by the restoring current of the feedback devices, which is the same in both netlists. `tests/after_signoff/test_strike_second.py` repeats the schematic run and the capacitance measurement after sign-off, and it requires the extracted figure to be 1 to 1.5 times the schematic one.

| Struck node, stored level | Schematic (fC) | Extracted (fC) | Ratio | Node capacitance, schematic (fF) | Node capacitance, extracted (fF) | Wiring added (fF) | Junction, schematic and extracted (fF) |
|---|---|---|---|---|---|---|---|
| a_560_47 at 1 | 6.484 | 8.672 | 1.34 | 2.69 | 3.96 | 0.99 | 0.28 and 0.54 |
| a_560_47 at 0 | 12.66 | 15.16 | 1.20 | 2.92 | 4.22 | 0.99 | 0.29 and 0.57 |
| a_713_21 at 1 | 20.94 | 28.67 | 1.37 | 3.64 | 5.24 | 1.13 | 0.31 and 0.82 |
| a_713_21 at 0 | 28.91 | 33.59 | 1.16 | 3.61 | 5.17 | 1.13 | 0.29 and 0.79 |

The extracted charges are those of `signoff run signoff/umkeep.toml`, and the junction capacitance is the sum of ngspice's capbd and capbs at the operating point over the devices whose drain or source is on the node.
