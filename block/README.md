# Umkeep block

The block is where our row cells meet the kit's in a placed and routed design. It is written as a structural netlist (`umkeep_block.v`) and taken to GDS by the OpenROAD flow scripts on the sky130hd platform, with our LEF, GDS and typical Liberty from `build/` added to the kit's. Sign-off's `routed` check then runs DRC and LVS on the result and checks that it holds every row cell as it is drawn now.

The top, `umkeep_block`, holds a four-stage 1-bit dual-rail WCHB pipeline (`wchb_pipeline`, instance `pipeline`), the environment on its right (`output_join`, instance `environment`) and, beside them, a clocked voter part (`voted_register`, instance `voter`). Each of our five cells has its own place. c2rn_1 is every rail of the pipeline, because each rail must be cleared by reset. ac2p_1 gates the bits out of the environment, because its asymmetric reset lets a low `accept` stall the pipeline only between bits. c2_1 joins the environment's two acknowledges, because both of its inputs are low during reset, so it needs no reset pin. vote3e_1 votes three flip-flops, because it gives the majority and a flag of any disagreement in one cell, and dicelat_1 holds the voted bit, because it keeps its value under a strike on any one of its nodes.

## The WCHB pipeline

Each stage k holds one dual-rail bit on the rails t_k and f_k and tells the stage on its left whether it is empty on e_k.

```
umkeep__c2rn_1 stage2_true (.A(t1), .B(e3), .RESET_B(reset_b), .Y(t2));
umkeep__c2rn_1 stage2_false (.A(f1), .B(e3), .RESET_B(reset_b), .Y(f2));
sky130_fd_sc_hd__nor2_1 stage2_enable (.A(t2), .B(f2), .Y(e2));
```

A rail's C-element rises when its data arrives from the left and the right stage is empty (e_{k+1} high), and falls when the left rail has returned to zero and the right stage has taken the bit (e_{k+1} low). In between it holds its value. The NOR (`sky130_fd_sc_hd__nor2_1`) raises e_k when both rails are low, so a stage asks for new data once it has passed its bit on and returned to neutral. Each e_k drives both C-elements of stage k-1, so a stage's enable is the acknowledge of the one before it.

Every rail is a `umkeep__c2rn_1`, whose RESET_B clears it. A C-element powers up in either state, and clearing only the first stage would not be enough: stage 2 would then see A = 0 from stage 1 and B = x from stage 3's NOR, and hold x. With every rail cleared while `reset_b` is low, every enable is high and the pipeline leaves reset empty.

| Instance | Cell | Inputs | Output |
|---|---|---|---|
| `stage<k>_true` | `umkeep__c2rn_1` | t_{k-1}, e_{k+1}, reset_b | t_k |
| `stage<k>_false` | `umkeep__c2rn_1` | f_{k-1}, e_{k+1}, reset_b | f_k |
| `stage<k>_enable` | `sky130_fd_sc_hd__nor2_1` | t_k, f_k | e_k |

Here t_0 and f_0 are `l_t` and `l_f`, e_5 is the environment's `r_e`, and e_1, t_4 and f_4 leave the block as `l_e`, `r_t` and `r_f`.

## The environment

The pipeline's output goes both to the consumer outside the block, which acknowledges each bit on `r_a`, and to a gate inside the block that lets a bit through only while `accept` is high. Stage 4 is acknowledged once both have taken the bit, and enabled again once both have let it go, which is a two-way fork's acknowledge.

| Instance | Cell | Inputs | Output | Why this cell |
|---|---|---|---|---|
| `output_valid` | `sky130_fd_sc_hd__or2_1` | t_4, f_4 | valid | completion of the dual-rail bit |
| `output_gate` | `umkeep__ac2p_1` | valid (A), accept (B) | taken | taken rises once the bit is valid and accept is high, and falls as soon as the bit returns to neutral, whatever accept does. A low accept therefore stalls the pipeline between bits, never in the middle of a handshake. A symmetric C-element here would hold taken high until accept fell, so a steady accept would deadlock the second bit |
| `output_acknowledge` | `umkeep__c2_1` | taken, r_a | acknowledge | joins the two acknowledges: it rises when both are high and falls when both are low |
| `output_enable` | `sky130_fd_sc_hd__inv_1` | acknowledge | r_e | stage 4's enable |

Both state-holding cells of the environment come out of reset in a known state without a reset pin of their own. While `reset_b` is low, t_4 and f_4 are low, so valid is low and ac2p_1's A low clears taken. Both inputs of c2_1 are then low (the consumer holds `r_a` low during reset), so its own guard clears acknowledge, and r_e is high.

The consumer must keep the four-phase protocol on `r_a`, and `accept` must change cleanly, because a runt pulse on it while a bit is valid can leave taken between the rails.

## The voter part

The voter part holds one bit in three kit flip-flops and votes them, so a wrong value in any one flip-flop is outvoted and only raises the flag. All three take `vote_d` on the rising edge of `clock`. The DICE latch is open while the clock is low, so it takes the voted bit once the flip-flops have settled after the edge, and it closes on the next rising edge, before they change again. `vote_q` therefore shows the bit taken at a rising edge from the falling edge after it until the falling edge one cycle later, so it holds steady through the next rising edge. `vote_flag` is vote3e_1's E. It follows the flip-flops directly, so when sampled on the clock it is high for exactly the cycles in which they disagree. It is a clocked output and must never set anything asynchronously, because it can pulse high after a rising edge on which all three flip-flops change from 0 to 1.

| Instance | Cell | Inputs | Output | Why this cell |
|---|---|---|---|---|
| `flop_a`, `flop_b`, `flop_c` | `sky130_fd_sc_hd__dfxtp_1` | clock (CLK), vote_d (D) | a, b, c | three copies of the bit, each in its own flip-flop, so an upset in one leaves two right |
| `vote` | `umkeep__vote3e_1` | a (A), b (B), c (C) | voted (Y), vote_flag (E) | the majority of the three copies and, from the same inputs, a flag that is high unless all three agree. The kit's maj3_1 would give the majority, but the flag would need gates of its own |
| `hold_gate` | `sky130_fd_sc_hd__inv_1` | clock | gate | opens the latch while the clock is low |
| `hold` | `umkeep__dicelat_1` | voted (D), gate (GATE) | vote_q | holds the voted bit through the rising edge. Its four interlocked nodes keep the value under a strike on any one of them, where a strike on one node flips the kit's dlxtp_1, so the held bit is as hard as the vote that feeds it |

The latch closes on the same rising edge on which the flip-flops change, so the voted bit must not reach D before the gate has fallen. The flip-flops' clock-to-Q and the vote are the margin, and STA checks it as dicelat_1's hold against GATE falling.

The voter part has no reset. The flip-flops power up unknown, so the flag is known from the first rising edge (after the flip-flops' clock-to-Q) and `vote_q` from the falling edge after it, when the latch first opens onto known flip-flops.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `reset_b` | input | active-low reset, clears every rail of the pipeline |
| `l_t` | input | true rail of the data from the left |
| `l_f` | input | false rail of the data from the left |
| `l_e` | output | enable to the left, high when stage 1 is empty and ready for data |
| `r_t` | output | true rail of the data to the right |
| `r_f` | output | false rail of the data to the right |
| `r_a` | input | the right consumer's acknowledge, high once it has taken the bit, low once the bit has returned to neutral; low during reset |
| `accept` | input | lets bits leave the pipeline while high |
| `clock` | input | the voter part's clock, rising edge |
| `vote_d` | input | the bit that the three flip-flops take on the rising edge |
| `vote_q` | output | the voted bit, held by the latch through the next rising edge |
| `vote_flag` | output | high while the three flip-flops disagree, valid when sampled on the clock |

## Gate-level test

`make block-test` simulates the block netlist in Icarus Verilog with our Verilog models from `build/verilog/` and the kit's functional models. It holds `reset_b` low, checks that no port and no inner net of the pipeline or the environment is x or z after reset, passes a fixed sequence of bits through with `accept` high, then holds `accept` low until the pipeline is full (two bits, because each WCHB stage is a half buffer) and checks that the bits come out in order once it rises. It then clocks the voter part at a 10 ns period with 64 random bits from a fixed seed and checks `vote_q` and `vote_flag` against a reference model in the high and the low phase of every cycle. After that, each flip-flop in turn has its Q forced to the complement of its bit for exactly one cycle, from its clock-to-Q after one rising edge to the same point after the next, and `vote_q` must stay right while `vote_flag` is high in that cycle and low in every other. Any x or z on the voter part's nets fails the test, on the flag from the first rising edge and on `vote_q` from the falling edge after it. `make test` runs it.

Two planted faults hold the test to its purpose, and sign-off's faults check applies each in a copy of the project. `block_reset_open` (`tests/faults/block_reset_open.patch`) leaves the RESET_B of stage 3's true rail open, and the test must fail with nets x or z after reset. `block_vote_miswired` (`tests/faults/block_vote_miswired.patch`) takes vote3e_1's C from `flop_b` instead of `flop_c`, which random bits alone never show because the three flip-flops always agree. With `flop_b` forced, two of the votes are wrong, and the test must fail with `vote_q` wrong with flop_b forced.

## What the flow adds

The pipeline has no clock, and its enable loops are combinational loops to STA. `constraint.sdc` times its ports against a 10 ns virtual clock, well above the longest path that STA finds once it has broken the loops. The voter part has a real 10 ns clock on `clock`, and `vote_d`, `vote_q` and `vote_flag` are timed against it. The flow builds a small clock tree of kit buffers for it, and the inverter that drives the latch's GATE hangs on one of its leaves. Every path has slack at the typical corner, so the flow's timing repair finds nothing to fix, and our cells keep their instances and their masters. Even with a failing path, repair could not resize or swap our cells, because OpenSTA finds no other cell equivalent to any of them (not even dlxtp_1 to dicelat_1), whether or not a repair step matches footprints (the one after global routing does not). The flow buffers the ports, adds a tap cell every 14 um of each row and fills the rest. Synthesis flattens the top, so the cells keep their names under the instance (`pipeline.stage1_true`, `voter.hold`). The die is set by hand in `config.mk`, because the power grid's met4 straps need a core at least about 29 um wide, and that core also holds the voter part.

## Running it

| Command | What it does |
|---|---|
| `make block` | runs the flow in `build/block/flow` and copies `6_final.odb` and `6_final.gds` to `build/block/` |
| `make block-test` | the gate-level test in Icarus Verilog |
| `signoff run signoff/umkeep.toml --only routed` | DRC in Magic and KLayout, LVS of the routed GDS against the block's netlist, and the check that the block uses every row cell as it is drawn now |

`make block` needs the cells' LEF, GDS and typical Liberty, so on a fresh clone it builds them first, characterisation at the typical corner included, and `make -j` runs the flow while the slow and fast corners are characterised. Every run starts the flow from an empty folder, and `doc/runtime.md` gives its time in CI. The flow uses as many cores as `nproc` gives, and `make block BLOCK_CORES=4` holds it to fewer on a shared machine.
