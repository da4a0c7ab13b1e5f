# Benches

The benches are plain ngspice decks in `benches/`. `signoff run` runs each one at every corner of `signoff/umkeep.toml` on the netlists that `signoff extract` writes, and a post step in Python (`python -m umkeep.analysis`) reads the waveforms that the deck wrote and prints the figures that the specification's rows judge. The keeper and strike benches are the exceptions. Each is a command that writes its own decks and drives ngspice itself, on the models and extracted netlists that sign-off hands it. The keeper bench splits its circuit into three decks, so that each analysis solves only the instances that it reads, and each run of the strike bench depends on the last.

## wchb

The wchb bench is a four-stage 1-bit dual-rail WCHB pipeline with an eager environment. Each stage has a `umkeep__c2rn_1` on each rail and a kit `sky130_fd_sc_hd__nor2_1` for its enable, wired as in the block (`block/README.md`). Nets follow one rule so that the analysis can group them: the rails of channel k are `dk_t` and `dk_f`, and the enable of stage k is `ek`.

| Part | Cells | What it does |
|---|---|---|
| source | two and3_1, two inv_1, dfxtp_1 | sends a token as soon as stage 1 is empty (e1 high) and withdraws it once stage 1 has taken it (e1 low). The flip-flop toggles on each falling e1, so the tokens alternate between true and false |
| stages 1 to 4 | eight c2rn_1, four nor2_1 | the pipeline, cleared while `reset_b` is low |
| sink | nor2_1 | acknowledges every token at once (e5) |

`reset_b` is low for the first 100 ps and rises by 150 ps, which clears every rail, and a start signal holds the source off until 200 ps. Only the source's flip-flop, a kit cell with no reset, starts from `.ic`. The run is 50 ns long with a 5 ps largest step, and the deck writes every node with `wrdata`, the inner node `_O` of each C-element included (`xd1_t.o`, as the extraction names it).

The post step turns each waveform into events where it crosses half the supply, and takes each node's fan-in from the deck's instance lines: a kit cell's output is driven by all of its inputs, and one of our cells adds its inner nodes, driven by the variables of their rules. A C-element therefore counts as two transitions (`_O`, then Y), and a nor2 as one. From the last event of the run, the tracer follows each event back to its last-arriving input until the chain repeats, and the repeating part is the critical cycle. Both rails of a channel stand for one signal, so a cycle that passes the true rail on one token and the false rail on the next is one cycle and not two.

| Figure | Meaning |
|---|---|
| `cycle_transitions` | transitions on the traced critical cycle |
| `cycle_summed_ps` | the delays along it, added up |
| `cycle_time_ps` | the cycle time measured at the sink, the mean of the last four periods of e5 rising |
| `cycle_error_pct` | the difference of the two, in percent of the cycle time |

The reference (Quasi-delay-insensitive circuit, section "Weak condition half buffer (WCHB)") gives a WCHB pipeline cycle of 10 transitions. The tracer's own tests check this count on the reference's dataless reshuffling, simulated at gate level with equal delays. With c2_1's first sizes, in the run of commit 7acc646 at tt_025C_1v80, the bench traced this cycle through stages 2 to 4:

| Step | Transition | Delay (ps) |
|---|---|---|
| stage 4 false rail resets | `xd4_f.o+`, `d4_f-` | 226, 163 |
| stage 4 enable rises | `e4+` | 149 |
| stage 3 true rail sets | `xd3_t.o-`, `d3_t+` | 92, 170 |
| stage 3 enable falls | `e3-` | 75 |
| stage 2 true rail resets | `xd2_t.o+`, `d2_t-` | 209, 161 |
| stage 3 true rail resets | `xd3_t.o+`, `d3_t-` | 223, 161 |
| cycle | 10 transitions | 1628 |

This is the hand count's cycle: three C-element resets, one set and the two enable edges between them. As a second calculation, the same cycle from the typical Liberty, taken at the bench's loads (4.4 fF on a rail, which drives a C-element's A and its own NOR, and 4.5 fF on an enable, which drives two B pins), gives 392 ps for each reset (A to Y falling), 236 ps for the set (B to Y rising), and 145 ps and 81 ps for the NOR's rise and fall from the kit's own table, 1638 ps in all, against 1630 ps measured.

With c2_1's split keeper the resets were faster, and the cycle moved to the sets of stages 2 and 3. Every rail is now a c2rn_1, whose pull-down stack has a third nfet, so its sets are slower still, and the cycle that the bench traces at tt_025C_1v80 is `xd3_f.o- d3_f+ e3- xd2_f.o+ d2_f- e2+ xd1_t.o- d1_t+ xd2_t.o- d2_t+ xd3_t.o-`, three sets, one reset and the two enable edges between them, still 10 transitions, 1566 ps summed against 1575 ps measured.

## ring

The ring bench closes the same stages into rings of four and of six, on the same reset, so both rings start empty. Stage 1 takes its true rail from an or2 of the last stage's true rail and an injector, an and2 that offers a true token whenever stage 1 is empty. The last stage's enable is stage 1's, through an and2 with a close signal. Until 20 ns that signal holds the last stage off, so the injector fills the ring through stage 1 until stage 1 stays full and the injector stalls. The link is then closed, and the full ring must stay where it is.

The post step counts the stages that hold a token at the end of the 30 ns run, a stage holding one when either rail is above half the supply. It refuses a ring in which any node still moves in the last quarter of the run, and a stage with both rails high. A WCHB ring of N stages holds N/2 tokens, because every token needs an empty stage behind it (the same reference section), so the figures must be 2 and 3.

| Figure | Meaning |
|---|---|
| `tokens_4` | tokens held by the ring of four |
| `tokens_6` | tokens held by the ring of six |

Note that the injector and the last stage never compete for stage 1. An injector that offers a token while the last stage can also deliver one lets the two merge on the or2, and in a first version of this bench, with the link closed from the start, the ring of four settled with one token that circulated and met every new offer.

## keeper

The keeper bench shows that the networks of each staticized cell win their fights with its keeper at every corner, that the keeper holds the node against coupled noise, and that the latch's write stacks overpower its weak pull-ups. It runs in both configurations, at the three corners of `signoff/umkeep.toml` and the five of `signoff/skew.toml`, the corners at which the rows are judged, which are not the weakest points of the span (README, Sign-off). Every instance is a copy of the extracted cell, and the decks reach the storage node by its hierarchical name (`xd_c2_1_up_hold.o`, as the extraction names `_O`). Note that `_O` is `o` only in the extraction, so `signoff sim --schematic` cannot run the C-elements' parts of the bench as they stand.

| Part | Instances of each cell | What it does |
|---|---|---|
| fight | one a state | Y is held at the stored value by a source, and `_O` is forced to half the supply by another. The operating point gives the current into `_O` with the inputs in a holding state (both networks off) and in each state that switches the node. |
| threshold | one | `_O` is swept from 0 to the supply with Y free, and the output's switching threshold is where Y equals `_O`. |
| switching | one a switching state | From the held state, the inputs move at 0.5 ns to the state that switches the node, and `_O` must pass the threshold and end more than 10% of the supply past it. |
| noise | two | With the inputs holding, an aggressor that swings the full supply with 20 ps edges couples onto `_O` through 1 fF, rising at 2 ns and falling at 4 ns, once with 0 stored and once with 1. Y has no load but its own wiring, which is the worst case. |

| Cell | Holding state | Up edge switches at | Down edge switches at |
|---|---|---|---|
| c2_1 | A = 1, B = 0 | A = B = 0 | A = B = 1 |
| ac2p_1 | A = 1, B = 0 | A = 0 with B low, and with B high | A = B = 1 |
| c2rn_1 | A = 1, B = 0, RESET_B = 1 | A = B = 0 with RESET_B high, and RESET_B = 0 with A high or B high | A = B = RESET_B = 1 |

The bench is the command `python -m umkeep.analysis keeper benches/keeper`, which runs its parts as three decks, each holding only the instances that its own analysis reads.

| Deck | Instances | Analysis | Files written |
|---|---|---|---|
| `benches/keeper/fight.sp` | the 15 fight instances and the 4 write instances of dicelat_1 | `op` | `keeper_fight.txt`, `keeper_write.txt` |
| `benches/keeper/threshold.sp` | the 3 threshold instances | `op` for the supply, then `dc vsweep 0 $&supply 0.002` | `keeper_threshold.txt` |
| `benches/keeper/switching.sp` | the 9 switching and 6 noise instances, the input edges and the aggressor | `tran 1p 6n 0 1p` | `keeper_tran.txt` |

The command puts each part's title line first, then includes the models of `$SIGNOFF_HEADER` and the cells of `$SIGNOFF_NETLIST`, then the rest of the part. It runs the three decks side by side, one single-threaded ngspice each, each in its own folder under the run's folder (`fight/`, `threshold/` and `switching/`). ngspice reads the start-up file of its working folder ahead of the one that sign-off names, so each folder's file repeats sign-off's lines (such as `set ngbehavior=hsa`) before its own `set num_threads=1`, and the decks run as sign-off runs a deck. An ngspice run that fails stops the command with the path of its deck, and a missing part, header or netlist stops it before ngspice starts.

The keeper current is the current into the node in the holding state. A switching state adds the network's, so the network current is the difference, and the ratio is the network's over the keeper's. A cell with several switching states is judged at its weakest, the one with the least ratio. The command then reads the files that the decks write and prints these figures for each cell.

| Figure | Meaning |
|---|---|
| `c2_1_up_ratio`, `c2_1_down_ratio` | network over keeper current, storage node at half the supply, weakest switching state. The up edge is `_O` rising against the keeper nfet |
| `c2_1_up_keeper_ua`, `c2_1_up_network_ua` | the two currents behind the up ratio, and the same for down |
| `c2_1_threshold_v` | the output's switching threshold |
| `c2_1_up_switch_ps`, `c2_1_down_switch_ps` | from the input edge to `_O` passing the threshold |
| `c2_1_noise_0_pct`, `c2_1_noise_1_pct` | the largest excursion of Y from its level, in percent of the supply, holding 0 and 1 on `_O` |
| `c2_1_noise_pct` | the larger of the two |

dicelat_1 has no staticizer, and its fight is the write. While GATE is high, a stack of two series nfets pulls each storage node low against the node's weak pull-up, X1 and X3 when D is high and X0 and X2 (through `_D`) when D is low. The write part has one instance with GATE low and one with GATE high for each value of D. In each of them the two nodes that D writes are forced to half the supply and the other two to 0, so every forced node has its pull-up on and its interlock nfet off, as in the stored state that the write overturns. With GATE low the current into the node is the pull-up's alone, and with GATE high the stack adds its own, so the stack current is the difference, as in the fight above. The X nodes keep their names in the extraction, so `xw_dicelat_1_0_on1.x0` reaches X0 on the schematic and on the layout alike.

The fight deck writes these currents to a file of their own, `keeper_write.txt`, with one source a node and state (`vwrite_dicelat_1_x0_hold`, `vwrite_dicelat_1_x0_on1`). The command refuses a latch whose forced nodes are not exactly those whose pull-up the cell source marks `[weak]`.

| Figure | Meaning |
|---|---|
| `dicelat_1_write_ratio` | the least of the four nodes' write ratios, judged by `keeper_write_dicelat_1` |
| `dicelat_1_write_x0_ratio` | X0's write-stack current over its pull-up's, node at half the supply, and the same for X1 to X3 |
| `dicelat_1_write_x0_stack_ua`, `dicelat_1_write_x0_pullup_ua` | the two currents behind X0's ratio, and the same for X1 to X3 |

A noise run whose output ends away from its rail has lost its value, and its excursion is the whole swing, so the noise row fails. A cell whose node never passes the threshold, a keeper current that does not hold the node, or a missing or garbled file stops the command with an error, and sign-off counts the row as failed.

Note that the ratio and the switching run say different things. A node whose output threshold is well below half the supply can switch with a ratio under 1, as c2_1's first sizes did at sf_n40C_1v95 (ratio 0.88, and `_O` still crossed 0.75 V after 490 ps). The ratio is the margin that the specification asks for.

As a second calculation, `tests/after_signoff/test_keeper_second.py` builds the pull-up and pull-down networks and the keepers from the schematic sizes alone, drives each at its switching state with the node forced to half the supply, and compares both ratios with the bench's at sf_n40C_1v95 in the skew run. They must agree within 10%, and the test also checks that a ratio of twice or half the value, or the other edge's, falls outside that band.

The same test builds each DICE node's write stack (the term of its pull-down that holds GATE) and its pull-up from the schematic sizes, turns each on alone with the node at half the supply, and compares both currents and their ratio with the bench's at fs_100C_1v60, node by node, within 5%. A ratio of twice or half the value, or the pull-up's current over the stack's, must fall outside that band. With the first sizes the devices alone gave 1.1342 at every node, and the bench 1.134 on the schematic and on the extracted layout. With the chosen sizes the bench gives 2.322 at every node on the extracted layout, and the test passes.

Up to commit 7d219e9 the bench was one deck of all 37 instances, so its dc sweep solved every fight, switching and noise instance at each of its 901 to 976 points, and its transient carried the fight and threshold instances at every step. The table gives the CPU time (user and system) of `signoff sim CONFIG keeper --corner CORNER` at 7d219e9 and at 68c7641, the first commit of the three decks, and the ngspice CPU of each deck that the command printed at 68c7641. Both times include sign-off's extraction of the four cells. The machine was shared with other jobs, so the one-deck run took 161 s in one configuration and 212 s in the other at tt_025C_1v80.

| Corner | Configuration | One deck (s) | Three decks (s) | fight, threshold, switching (s) |
|---|---|---|---|---|
| tt_025C_1v80 | skew | 211.5 | 25.4 | 1.3, 2.5, 16.0 |
| sf_n40C_1v95 | skew | 215.4 | 27.5 | 1.4, 2.8, 17.0 |
| fs_n40C_1v95 | skew | 144.5 | 24.9 | 1.6, 2.6, 14.4 |
| sf_100C_1v60 | skew | 175.5 | 26.8 | 1.4, 2.6, 16.4 |
| fs_100C_1v60 | skew | 174.8 | 28.0 | 1.0, 2.1, 18.9 |
| ss_100C_1v60 | umkeep | 183.6 | 28.5 | 1.5, 2.7, 18.1 |
| ff_n40C_1v95 | umkeep | 206.6 | 26.9 | 1.4, 2.6, 16.2 |
| tt_025C_1v80 | umkeep | 161.2 | 29.1 | 1.5, 2.7, 17.7 |

The eight runs took 1473 s before and 217 s after. Of the 49 figures printed at each corner, only `c2rn_1_noise_1_pct` changed, in its fourth digit at fs_n40C_1v95 and ff_n40C_1v95. Taken at full precision from the files of the two runs, the noise figures moved by at most 0.022% (`ac2p_1_noise_1_pct` at fs_n40C_1v95), the switching times by at most 0.001%, and the fight, write and threshold figures by less than one part in a billion.

## energy

The energy bench takes the supply energy of c2_1, ac2p_1, c2rn_1, vote3e_1 and the kit's maj3_1 over one output cycle, each on its own supply, with inputs of 53.1 ps (20% to 80%) and 3.39 fF on each output, a point of the kit's table index. A rises, B rises and the output rises, then A falls, B falls and the output falls. maj3_1 and vote3e_1 are used as C-elements, each with its C input taken from its own majority output, and c2rn_1's RESET_B is held high by a source of its own, so every cell makes one rise and one fall from the same inputs. vote3e_1's flag E also rises twice (at 100 and 011) and falls twice (at 111 and 000) in the cycle, with 3.39 fF of its own, so its figure is the cost of a majority with a flag against a majority alone. ac2p_1's output falls with A, the others' with B. The figure is the charge that VPWR gives from 0.4 ns to the end of the run, times the supply, and it includes the charge of the load.

Without vote3e_1, a designer would build the same Y and E from kit cells, maj3_1 for Y and E = a31oi_1(A, B, C, nor3_1(A, B, C)), which take 17 sites and 28 transistors. The bench drives this group as it drives vote3e_1, on a supply of its own (`vpwr_vote3e_1_kit`), with C taken from the group's X and 3.39 fF on X and on E, so both outputs make the same edges as vote3e_1's. Sign-off supplies every kit cell that a deck instantiates, extracted from the kit's layout or, with `--schematic`, from the kit's SPICE netlist, so nor3_1 and a31oi_1 need nothing beyond their instances.

| Figure | Meaning |
|---|---|
| `c2_1_cycle_fj`, `ac2p_1_cycle_fj`, `c2rn_1_cycle_fj`, `vote3e_1_cycle_fj`, `maj3_1_cycle_fj` | supply energy over the cycle |
| `c2_1_ratio`, `ac2p_1_ratio`, `c2rn_1_ratio`, `vote3e_1_ratio` | each cell's over maj3_1's, judged by the stretch rows `energy_c2_1`, `energy_ac2p_1`, `energy_c2rn_1` and `energy_vote3e_1`, which gate nothing |
| `vote3e_1_kit_cycle_fj` | the kit group's supply energy over the cycle |
| `vote3e_1_kit_ratio` | vote3e_1's over the kit group's, judged by the stretch row `energy_vote3e_1_kit` |
| `c2_1_high_pct`, `c2_1_low_pct` and the same for the other cells and the kit group (`vote3e_1_kit_high_pct`, read on X) | each output's level after its rise and after its fall, in percent of the supply, to show that both edges happened |

dicelat_1 and the kit's dlxtp_1 share a D and a GATE source of their own. GATE is high until 200 ps, which stores D low, and then D rises before a GATE pulse and falls before a second one, so each latch makes two writes, Q rising and then falling. `dicelat_1_write_fj` and `dlxtp_1_write_fj` are half the supply energy over the same window, the energy per output transition, and `dicelat_1_ratio` is judged by the stretch row `energy_dicelat_1`. The charge into D and GATE comes from the sources and is not counted, so dlxtp_1 pays for its own clock inverters while dicelat_1's four GATE nfets load the driver. Q's lowest level after the first write and highest after the second are printed as `dicelat_1_high_pct` and `dicelat_1_low_pct`.

## strike

The strike bench finds how much charge a storage node can take before the cell loses its value. A double-exponential current, I(t) = Q (exp(-t / 50 ps) - exp(-t / 5 ps)) / 45 ps, whose integral is Q, is driven into one storage node, or into the two nodes of a pair with Q on each. A node that holds a 1 is pulled down and a node that holds a 0 is pulled up. The stored value is read from the output 2 ns after the strike starts, once the nodes have settled. The bench runs at the three corners of `signoff/umkeep.toml`, as the command `python -m umkeep.analysis strike` over the cell sources it is given, with the models and extracted netlists that sign-off passes in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

Every cell is held in the first input state in which its behaviour neither sets nor resets the output, and each case starts from `.ic` on all of its storage nodes. For our cells the storage nodes come from the cell source: the switch-level model settles both stored states in the holding state, and the storage nodes are the internal nodes that differ between the two. For the kit's dlxtp_1 they come from the kit's schematic, as the one pair of nets that drive each other, where a net drives another if a transistor that it gates reaches the other through channels that avoid the ports and supplies. The extraction drops a leading underscore and the kit's `#`, so `_O` is `o`, and dlxtp_1's pair is `a_560_47` and `a_713_21`.

| Cell | Holding state | Storage nodes | Cases, for each stored value |
|---|---|---|---|
| dicelat_1 | D = 0, GATE = 0 | X0, X1, X2, X3 | each node alone, X0 with X2, X1 with X3 |
| c2_1 | A = 0, B = 1 | `_O` | `_O` |
| ac2p_1 | A = 1, B = 0 | `_O` | `_O` |
| c2rn_1 | A = 0, B = 1, RESET_B = 1 | `_O` | `_O` |
| kit dlxtp_1 | D = 0, GATE = 0 | a_560_47, a_713_21 | each node alone |

Every case is swept over 1, 2, 5, 10, 20, 50 and 100 fC. A cell that stores its bit on more than one node of the same value is hardened, and its single-node cases give a hold figure, the largest swept charge up to which no single-node strike flips the output. Every other case has a critical charge, the least charge that flips the output. It is bisected between the last holding and the first flipping sweep point until the two are within 1% of the flipping charge, in at most 12 steps, and the flipping end is reported. Each critical charge is then struck again at 0.9 and 1.1 times its value, and must hold and flip. In the sweep and the sense strikes the output must stand within 10% of a rail when it is read, or the run stops. Near the critical charge the nodes can take longer than 2 ns to resolve, as dicelat_1's X1 and X3 pair did at tt_025C_1v80 (Q at 1.57 V), so the bisection reads the output by the side of half the supply.

Each case is its own instance in one deck, with 3.39 fF on its output, and each round of the search (a sweep point, a bisection step for every open bracket, or a sense strike) is one transient in which every case takes its own charge. The current is a B source, one for each struck node, that multiplies a shared unit current by a DC source that `alter` sets to the case's charge. The unit current is a B source of its own, whose voltage is the double exponential written as an expression of time. ngspice must step at most 1 ps while the current is above 0.5% of its peak (the first 300 ps), and a 1 ps tmax would hold the whole 2.1 ns run to that step, so a PWL source that stays at 0 V puts a breakpoint every 1.875 ps over those 300 ps instead. After each breakpoint ngspice restarts at a tenth of the gap or less and at most doubles its step, so no step exceeds 8/15 of the gap, which is 1 ps. Every round checks this on its waveforms and stops the run if a step of that span is longer. Outside it the step is at most 20 ps. A round took 822 time points at each corner in the runs of 9073ec7, against 1687 for b1cc8ff, whose current was a PWL with a breakpoint at each 1 ps sample that cost about four steps. A zero-volt source in series reads each strike's current, and its integral from the start of the strike to the reading is the delivered charge. `charge_error_pct` was 0.0115 in those runs, the trapezoid's error over those steps, and 0.0385 for b1cc8ff, whose samples carried 0.9996 of the charge they claimed.

The hardened cell's single-node cases are only swept, so they run in an ngspice session of their own, and the critical cases in a second one, which keeps the eight DICE instances that the bisection never strikes out of its rounds. The two sessions run side by side when the process may use two cores (or `UMKEEP_JOBS` is 2 or more). `strike_report.txt` in the run's folder holds the figures and every case's sweep, critical charge and sense strikes. `make strike-reports` copies those of the last `signoff run` into `doc/strike/`, where the datasheets read theirs, and `tests/after_signoff/test_strike_reports.py` compares the committed reports with each new run within 2%, twice the bisection's resolution. The same test reads the waveforms of the single-node session's last round (100 fC on each case at tt_025C_1v80) again with numpy, and requires dicelat_1's excursion of Q to match the report's within 0.1 of a percent and each strike's integrated charge to be 100 fC within 1%.

| Figure | Meaning |
|---|---|
| `dicelat_1_single_hold_fc` | largest swept charge that no single-node strike flips, over the four nodes and both stored values, judged by `strike_single_dicelat_1` (at least 100) |
| `dicelat_1_pair_flip_fc` | least critical charge of the two pairs and both stored values, judged by `strike_pair_dicelat_1` (at most 100) |
| `dicelat_1_q_excursion_pct` | largest excursion of Q during a single-node strike that holds, in percent of the supply, for the datasheet |
| `dlxtp_1_qcrit_fc` | least critical charge of dlxtp_1's two nodes and both stored values, judged by the stretch row `strike_dlxtp_1` |
| `c2_1_qcrit_fc`, `ac2p_1_qcrit_fc`, `c2rn_1_qcrit_fc` | least critical charge of `_O` over both stored values, for the datasheets, with no row |
| `charge_error_pct` | largest difference between the charge a strike claims and the integral of its current, over every strike of the run, judged by `strike_charge` (at most 1) |
| `sense_ok` | 1 when every critical charge holds at 0.9 and flips at 1.1 times its value, judged by `strike_sense` |

Note that the double exponential does not change when its two time constants are swapped, so neither the integral nor the peak time can show such a swap. The unit tests read the deck's expression of the current and check it against the formula at given times, the peak at 12.79 ps and its integral against the exact 1 fC.

As a second simulation, `tests/after_signoff/test_strike_second.py` runs the same bench at tt_025C_1v80 on the kit's schematic netlist of dlxtp_1, which has the same eighteen devices but no wiring and no drain or source areas or perimeters, and requires the extracted figure to be 1 to 1.5 times the schematic one. Extraction only adds capacitance, so the extracted cell cannot need less charge, and it needs less than in proportion, because part of the struck charge is carried off by the restoring current of the feedback devices, which is the same in both netlists. In both netlists the least critical charge is on a_560_47 holding 1, with 6.484 fC on the schematic and 8.672 fC on the extraction, a ratio of 1.34. The extraction adds 0.99 fF of wiring on a_560_47 and 1.13 fF on a_713_21 (0.30 fF of it between the two nodes), and its diffusion areas raise the junction capacitance on the nodes by 1.9 to 2.7 times. The schematic keeps some junction capacitance, because the models count the sidewall along the gate edge even with no area or perimeter given. The test also measures each node's capacitance from its admittance at 1 GHz while the cell holds, and requires the growth to lie between 1 and 1.5. It is 1.43 to 1.47, within 5% of the summed wiring and junction increase.

| Struck node, stored level | Schematic (fC) | Extracted (fC) | Ratio | Node capacitance, schematic (fF) | Node capacitance, extracted (fF) | Wiring added (fF) | Junction, schematic and extracted (fF) |
|---|---|---|---|---|---|---|---|
| a_560_47 at 1 | 6.484 | 8.672 | 1.34 | 2.69 | 3.96 | 0.99 | 0.28 and 0.54 |
| a_560_47 at 0 | 12.66 | 15.16 | 1.20 | 2.92 | 4.22 | 0.99 | 0.29 and 0.57 |
| a_713_21 at 1 | 20.94 | 28.67 | 1.37 | 3.64 | 5.24 | 1.13 | 0.31 and 0.82 |
| a_713_21 at 0 | 28.91 | 33.59 | 1.16 | 3.61 | 5.17 | 1.13 | 0.29 and 0.79 |

The extracted charges are those of `signoff run signoff/umkeep.toml`, and the schematic ones and both capacitance columns those of the test, on a helper's clone of the strike bench's first commit, 19f4508. The CI runs of afa4cdb gave the same extracted charges, and the test passed in both. On 9073ec7, whose current is an expression of time, the test gave the same four schematic charges. The wiring column is the sum of the extracted netlist's capacitors on each node. The junction column is the sum of ngspice's capbd and capbs at the operating point over the devices whose drain or source is on the node, from a one-off run that is not part of the test.

## Results

The figures of c2_1, ac2p_1 and c2rn_1 come from `signoff run signoff/umkeep.toml` and `signoff run signoff/skew.toml` in `.ci/run` on a clean clone of commit aa50d79, and the same figures came from both runs on the working tree before it was committed. Those of dicelat_1 come from the same two runs in `.ci/run` on a clean clone of commit b42c442. Every row of the four cells holds at every corner of both configurations. The pipeline and rings are of c2rn_1.

| Corner | Transitions | Cycle time (ps) | Error (%) | Tokens of 4 | Tokens of 6 |
|---|---|---|---|---|---|
| tt_025C_1v80 | 10 | 1575 | 0.611 | 2 | 3 |
| ss_100C_1v60 | 10 | 2673 | 0.541 | 2 | 3 |
| ff_n40C_1v95 | 10 | 1091 | 0.656 | 2 | 3 |

The keeper rows of c2_1 hold with the least up ratio 2.33 at sf_n40C_1v95, where the pfet pull-up is slow and the nfet keeper fast, and the least down ratio 6.22 at fs_100C_1v60. The noise rows are judged at the three corners of the main configuration, and the bench prints the figure at the skewed ones too.

| Corner | Configuration | Up ratio | Down ratio | Up keeper (uA) | Up network (uA) | Down keeper (uA) | Down network (uA) | Threshold (V) | Noise (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | both | 4.51 | 10.03 | 18.5 | 83.4 | 9.82 | 98.5 | 0.803 | 3.10 |
| ss_100C_1v60 | umkeep | 5.87 | 9.18 | 8.68 | 51.0 | 5.26 | 48.3 | 0.742 | 3.58 |
| ff_n40C_1v95 | umkeep | 3.29 | 9.96 | 35.3 | 116.1 | 16.4 | 163.0 | 0.847 | 2.76 |
| sf_n40C_1v95 | skew | 2.33 | 14.55 | 32.8 | 76.4 | 10.8 | 156.9 | 0.747 | 3.06 |
| fs_n40C_1v95 | skew | 4.61 | 6.89 | 26.5 | 121.9 | 16.3 | 112.5 | 0.942 | 2.71 |
| sf_100C_1v60 | skew | 4.39 | 15.23 | 12.1 | 53.0 | 5.37 | 81.8 | 0.659 | 3.53 |
| fs_100C_1v60 | skew | 8.39 | 6.22 | 9.31 | 78.1 | 8.28 | 51.5 | 0.849 | 3.31 |

The second simulation of the networks and keepers alone, from the schematic sizes, gives 2.327 and 14.547 at sf_n40C_1v95 against the bench's 2.327 and 14.55.

ac2p_1 and c2rn_1 keep c2_1's split keeper. ac2p_1's pull-up is A's pfet alone, 0.75 um wide, which conducts about as much as c2_1's series pair of 1.50 um devices, and its pull-down is c2_1's. c2rn_1 keeps c2_1's pull-up pair with a 1.50 um reset pfet beside it, and its pull-down stack has a third 0.42 um nfet for RESET_B. Its weakest up state is therefore c2_1's (A = B = 0), and its down ratio is about two thirds of c2_1's. The least ratio of the three cells at the judged corners is ac2p_1's up ratio, 2.30 at sf_n40C_1v95.

| Corner | Configuration | ac2p_1 up | ac2p_1 down | ac2p_1 noise (%) | c2rn_1 up | c2rn_1 down | c2rn_1 noise (%) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | both | 4.47 | 10.03 | 3.20 | 4.51 | 7.09 | 2.05 |
| ss_100C_1v60 | umkeep | 6.03 | 9.18 | 3.63 | 5.87 | 6.28 | 2.31 |
| ff_n40C_1v95 | umkeep | 3.08 | 9.96 | 2.89 | 3.29 | 7.23 | 1.89 |
| sf_n40C_1v95 | skew | 2.30 | 14.55 | 3.14 | 2.33 | 10.65 | 2.08 |
| fs_n40C_1v95 | skew | 4.43 | 6.89 | 2.85 | 4.61 | 4.91 | 1.79 |
| sf_100C_1v60 | skew | 4.48 | 15.23 | 3.57 | 4.38 | 10.66 | 2.33 |
| fs_100C_1v60 | skew | 8.40 | 6.22 | 3.40 | 8.39 | 4.24 | 2.15 |

The energy over one output cycle, in fJ, with each cell's ratio to maj3_1 in parentheses:

| Corner | c2_1 | ac2p_1 | c2rn_1 | vote3e_1 | maj3_1 |
|---|---|---|---|---|---|
| tt_025C_1v80 | 58.6 (1.17) | 64.9 (1.29) | 66.3 (1.32) | 146.8 (2.93) | 50.2 |
| ss_100C_1v60 | 46.0 (1.15) | 51.0 (1.28) | 52.3 (1.31) | 109.2 (2.74) | 39.8 |
| ff_n40C_1v95 | 69.3 (1.19) | 77.0 (1.32) | 77.8 (1.33) | 174.9 (3.00) | 58.3 |

vote3e_1's figures come from `signoff run signoff/umkeep.toml` at commit adf0ae8. At ss_100C_1v60 its Y is still falling when the run reads it, at 24% of the supply at 4.4 ns, 0.9 ns after B falls, so that corner's figure misses the end of the fall. The flag's two cycles take most of the difference from maj3_1, and the study in `doc/studies/vote3e_1.md` compares the ways of making it.

Beside the kit group that gives the same Y and E, vote3e_1's energy over the cycle is as follows, in fJ. The figures come from `signoff sim signoff/umkeep.toml energy` at each corner, on the extracted netlists and with `--schematic`, at commit f19f24e, and vote3e_1's extracted figures are those of the table above.

| Corner | vote3e_1, extracted | Group, extracted | Ratio | vote3e_1, schematic | Group, schematic | Ratio |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 146.8 | 133.3 | 1.10 | 94.8 | 99.4 | 0.95 |
| ss_100C_1v60 | 109.2 | 99.1 | 1.10 | 72.5 | 78.4 | 0.93 |
| ff_n40C_1v95 | 174.9 | 154.0 | 1.14 | 111.9 | 116.0 | 0.96 |

On the schematics vote3e_1 takes 4% to 7% less than the group, and on the extracted netlists 10% to 14% more, so its circuit costs no more than the kit's and the difference is its wiring, 30 transistors spread over 29 sites against the group's 28 over 17. The group's X is down to 1.8% of the supply at 4.4 ns at ss_100C_1v60, so only vote3e_1's figure misses the end of a fall there, and that corner's extracted ratio reads low.

As a second simulation, `tests/after_signoff/test_energy_second.py` runs the group alone at tt_025C_1v80 on the netlists of sign-off's run, each kit cell on a supply of its own and wired by port name, and integrates the supply currents from ngspice's points with numpy. The bench's figure must agree with it within 2%, and the test also checks that twice or half the figure, or twice the energy of either half of the cycle, falls outside that band. On the typical run of f19f24e it gives 133.26 fJ against the bench's 133.26 fJ, with 51.8 fJ while X rises and 81.5 fJ while it falls.

dicelat_1's write ratio is the same at all four nodes, because the four are sized alike. Its least is 2.32 at fs_100C_1v60, where the nfet stack is slow and the pfet pull-up fast.

| Corner | Configuration | Write ratio |
|---|---|---|
| tt_025C_1v80 | both | 3.85 |
| ss_100C_1v60 | umkeep | 2.94 |
| ff_n40C_1v95 | umkeep | 4.16 |
| sf_n40C_1v95 | skew | 5.75 |
| fs_n40C_1v95 | skew | 2.74 |
| sf_100C_1v60 | skew | 5.62 |
| fs_100C_1v60 | skew | 2.32 |

At tt_025C_1v80 the energy bench gives 86.3 fJ per write for dicelat_1 and 60.4 fJ for dlxtp_1, a ratio of 1.43. The characterisation's own figure, GATE rising with Q moving and then falling, is 88.3 fJ against 62.6 fJ (`doc/datasheets/dicelat_1.md`), so the two ways of measuring agree within 3%.

The strike figures, in fC, come from `signoff run signoff/umkeep.toml` on the working tree at commit cb181e5, and the two CI runs of afa4cdb wrote the same reports, which `doc/strike/` holds with each case. dicelat_1 holds every single-node strike up to the sweep's limit at every corner. The bench strikes the two same-value pairs, and the pair that holds 1 is the weaker of them (X1 and X3 with 0 stored, X0 and X2 with 1), because only the long weak pull-ups restore it. Two neighbouring nodes struck in opposite senses, such as X2 pulled up and X3 pulled down with 0 stored, flip Q with less charge than either same-value pair, because each struck node turns off the other's restoring device. The pair that holds 0 takes 19 to 33 fC. dlxtp_1 is weakest on a_560_47 holding 1, the node that its clocked input stage drives. Each C-element flips at about dlxtp_1's charge, and c2rn_1 at about a third more.

| Corner | dicelat_1 single | dicelat_1 pair | Q excursion (%) | c2_1 | ac2p_1 | c2rn_1 | dlxtp_1 | Charge error (%) | Sense |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 100 | 14.45 | 102.2 | 9.219 | 9.375 | 12.03 | 8.672 | 0.0385 | 1 |
| ss_100C_1v60 | 100 | 12.5 | 102.6 | 7.969 | 8.047 | 10.31 | 6.914 | 0.0386 | 1 |
| ff_n40C_1v95 | 100 | 15.94 | 101.7 | 10.39 | 10.47 | 13.12 | 10.16 | 0.0386 | 1 |

