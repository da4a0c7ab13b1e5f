# Umkeep block

The block is where our row cells meet the kit's in a placed and routed design. It is written as a structural netlist (`umkeep_block.v`) and taken to GDS by the OpenROAD flow scripts on the sky130hd platform, with our LEF, GDS and typical Liberty from `build/` added to the kit's. Sign-off's `routed` check then runs DRC and LVS on the result and checks that it holds every row cell as it is drawn now.

Today the top, `umkeep_block`, holds one part, a four-stage 1-bit dual-rail WCHB pipeline in the submodule `wchb_pipeline` (instance `pipeline`). A voter part will be added beside it in the same top.

## The WCHB pipeline

Each stage k holds one dual-rail bit on the rails t_k and f_k and tells the stage on its left whether it is empty on e_k.

```
umkeep__c2_1 stage2_true (.A(t1), .B(e3), .Y(t2));
umkeep__c2_1 stage2_false (.A(f1), .B(e3), .Y(f2));
sky130_fd_sc_hd__nor2_1 stage2_enable (.A(t2), .B(f2), .Y(e2));
```

A rail's C-element (`umkeep__c2_1`) rises when its data arrives from the left and the right stage is empty (e_{k+1} high), and falls when the left rail has returned to zero and the right stage has taken the bit (e_{k+1} low). In between it holds its value, and the kit has no C-element, so every rail is one of ours. The NOR (`sky130_fd_sc_hd__nor2_1`) raises e_k when both rails are low, so a stage asks for new data once it has passed its bit on and returned to neutral. Each e_k drives both C-elements of stage k-1, so a stage's enable is the acknowledge of the one before it.

| Instance | Cell | Inputs | Output |
|---|---|---|---|
| `stage<k>_true` | `umkeep__c2_1` | t_{k-1}, e_{k+1} | t_k |
| `stage<k>_false` | `umkeep__c2_1` | f_{k-1}, e_{k+1} | f_k |
| `stage<k>_enable` | `sky130_fd_sc_hd__nor2_1` | t_k, f_k | e_k |

Here t_0 and f_0 are `l_t` and `l_f`, e_5 is `r_e`, and e_1, t_4 and f_4 leave the block as `l_e`, `r_t` and `r_f`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `l_t` | input | true rail of the data from the left |
| `l_f` | input | false rail of the data from the left |
| `l_e` | output | enable to the left, high when stage 1 is empty and ready for data |
| `r_t` | output | true rail of the data to the right |
| `r_f` | output | false rail of the data to the right |
| `r_e` | input | enable from the right, high when the right side is ready for data |

## What the flow adds

The design has no clock, and the enable loops are combinational loops to STA. `constraint.sdc` times the ports against a 10 ns virtual clock, which the longest path (3.7 ns once STA has broken the loops) meets with room to spare, so the flow's timing repair finds nothing to fix and no stage cell is resized. The flow does buffer every port, with one `sky130_fd_sc_hd__clkdlybuf4s50_1` each, and adds a tap cell every 14 um of each row and fill cells. Synthesis flattens the top, so the cells keep their names under the instance (`pipeline.stage1_true`). The die is 49.68 um by 48.96 um, set by hand in `config.mk` because the power grid's met4 straps need a core at least about 29 um wide. The routed block has 214 instances (8 C-elements, 4 NORs, 6 port buffers, 16 taps and 180 fill cells).

## Running it

| Command | What it does |
|---|---|
| `make block` | runs the flow in `build/block/flow` and copies `6_final.odb` and `6_final.gds` to `build/block/` |
| `signoff run signoff/umkeep.toml --only routed` | DRC in Magic and KLayout, LVS of the routed GDS against the block's netlist, and the check that the block uses `umkeep__c2_1` as it is drawn now |

`make block` needs the cells' LEF, GDS and typical Liberty, so on a fresh clone it builds them first, characterisation at the typical corner included, and `make -j` runs the flow while the slow and fast corners are characterised. Every run starts the flow from an empty folder, and `doc/runtime.md` gives its time in CI. The flow uses as many cores as `nproc` gives, and `make block BLOCK_CORES=4` holds it to fewer on a shared machine.
