# Umkeep

Umkeep adds state-holding and hardened standard cells to the sky130_fd_sc_hd row: C-elements, a DICE latch, a voter with a disagree flag and a guard-gate latch. Each cell is written once, as a production-rule file with a sizing table in `cells/`, and Umkeep generates its CDL schematic, Verilog model, GDS layout and LEF abstract, Liberty at three corners from our own ngspice runs, and a one-page datasheet beside the nearest kit cell. The cells use the kit's 2.72 um row, its `unithd` site and its tap cells, so a block that mixes them with kit cells goes through OpenROAD unchanged.

Today the library holds five cells, listed in build order in `cells/LIBRARY`. Three are C-elements.

| Cell | Inputs | Y rises when | Y falls when | Nearest kit cell |
|---|---|---|---|---|
| `umkeep__c2_1` | A, B | A and B are high | A and B are low | maj3_1 |
| `umkeep__ac2p_1` | A, B | A and B are high | A is low | maj3_1 |
| `umkeep__c2rn_1` | A, B, RESET_B | A, B and RESET_B are high | A and B are low, or RESET_B is low | maj3_1 |

Each holds Y between its two conditions on a split weak-feedback staticizer, sized by the keeper study in `doc/studies/c2_1_keeper.md` for c2_1 and by the keeper bench for the other two. In ac2p_1, B acts on the rising edge only. In c2rn_1, RESET_B low clears Y, and the Liberty gives RESET_B to Y as its own arc.

The fourth is a latch hardened against a strike on one node, and the fifth a voter for triple redundancy.

| Cell | Pins | Function | Nearest kit cell |
|---|---|---|---|
| `umkeep__dicelat_1` | D, GATE, Q | Q follows D while GATE is high and holds once GATE falls | dlxtp_1 |
| `umkeep__vote3e_1` | A, B, C, Y, E | Y is the majority of A, B and C, and E is high unless all three are equal | maj3_1 |

dicelat_1 stores its bit on four nodes in the dual interlocked (DICE) arrangement. X0 and X2 hold D and X1 and X3 its complement, each node's pull-up is gated by the node before it and its pull-down by the node after it, and Q is an inverter from X1. A write pulls down only. While GATE is high, two series nfets pull X1 and X3 low when D is high, and two more pull X0 and X2 low from an inverted copy of D. The four pull-ups are marked `[weak]` in the source and must lose that fight by a ratio of at least 2.0 at every corner, which the write study in `doc/studies/dicelat_1_write.md` meets with 0.42/0.35 pull-ups. The cell is 29 sites wide, against 12 for dlxtp_1 (see its datasheet).

vote3e_1's flag depends on each input in both directions, whatever the majority, so no single static gate on A, B, C and the majority's own nodes gives it. The cell takes it from an all-high node `_H` (a NAND3) and the gate `_E = ~(_H & (A | B | C))`, followed by an inverter, beside the kit's form of majority. The study in `doc/studies/vote3e_1.md` compares the forms of the flag by their energy per cycle and width. The cell is 29 sites wide against 8 for maj3_1. The flag adds 16 transistors to the majority's 14, so the cell needs 15 gate columns against maj3_1's 7, and the generator routes it only with each node's transistors kept together, which breaks the diffusion twice in each row, and with the wider spacing and li1 lanes of its last routing pass. The kit cells that give the same Y and E, maj3_1 for Y and E = a31oi_1(A, B, C, nor3_1(A, B, C)), take 17 sites and 28 transistors in all, and the datasheet and the energy bench set vote3e_1 beside them as well as beside maj3_1. On the schematics vote3e_1 takes a little less energy a cycle than that group, and on the extracted netlists about a tenth more, which is its wiring (`doc/benches.md`).

## Set-up and use

On a fresh machine of the project's kind, from the repository's root:

| Command | What it does |
|---|---|
| `make` | makes the Python environment in `.venv` and writes every view of every listed cell under `build/`, characterisation included |
| `make block` | places and routes the block in `block/` with the OpenROAD flow scripts, into `build/block/` |
| `make block-test` | simulates the block's netlist at gate level in Icarus Verilog |
| `make test` | runs `umkeep check`, the unit tests beside every view and the block, the block's gate-level test, `signoff run` on both configurations, and the tests that read the sign-off runs (`tests/after_signoff`) beside `make variants`, in that order, and prints each step's time |
| `make variants` | runs sign-off's drawn checks and logic on each variant of the library in `tests/cases/variants/` |

`make views` copies the built CDL, Verilog, LEF, Liberty and datasheets over the committed `cdl/`, `verilog/`, `lef/`, `lib/` and `doc/datasheets/`, which sign-off compares with `build/` on every run. `make strike-reports` copies the strike bench's reports of the last `signoff run signoff/umkeep.toml` into `doc/strike/`, where the datasheets read their critical charges, and a test in `tests/after_signoff` compares the committed reports with each new run. `make check` alone runs the switch-level check of the rules against the behaviour.

## Characterisation

`signoff extract` writes the netlist that sign-off itself simulates, and `umkeep characterize` runs ngspice on exactly that netlist at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. Each input pin of a cell gets one transient deck a corner, which steps the pin through a 5 by 5 grid of input slews and loads taken from the kit's own table index. The decks take the combined library's section for the corner as its own `.param` and `.include` lines, which load in about 0.3 s, because a `.lib` line makes ngspice read every section of the file, about 9 s at each start. In one transient the pin moves the output up and down and also moves once with the output still, so the delay, slew and energy of both edges and the hidden energy come from one run. The time step is at most 5 ps up to a load of 0.031 pF and grows with the load above it, to 25 ps at the heaviest load of 0.156 pF, where the output's edge takes nanoseconds. A latch's setup, hold and pulse width come from one more ngspice session, whose trials run at steps of up to 20 ps. The decks run in a pool with one single-threaded ngspice for each core that the process may use (`UMKEEP_JOBS` sets another count), and a run that fails, or an output that does not settle at the value the behaviour gives, stops the build with the deck's path. A waveform file is removed once it has been measured, because sign-off copies the whole build for each planted fault, and one that fails its measurement stays beside its deck. `umkeep liberty` writes one file a corner in the kit's units and thresholds, with a statetable and `state_function` for a state-holding output. The Verilog model takes its specify delays from the middle of the typical tables, and a latch's model also takes its `$setuphold` and `$width` limits from there.

Every input that moves the output gets its own delay arc, taken at the slowest side state that the behaviour allows. In c2rn_1 the arcs from A and B are taken with RESET_B high, since only then do they move Y, and RESET_B to Y is an arc of its own: its fall is the clear, and its rise is the release with A and B both high. The Liberty carries no recovery or removal time between RESET_B rising and the data inputs, because sign-off's liberty and arcs checks pass every arc of c2rn_1 without one and ask for none.

The nearest kit cell named in a cell source (`nearest maj3_1`) is characterised the same way at the typical corner, from a file in `cells/kit/` that gives its behaviour only, and `umkeep datasheet` sets the two side by side in `doc/datasheets/`. The datasheet of every cell that stores a value also gives its critical charge beside that of the kit's dlxtp_1.

`umkeep compare OLD.lib NEW.lib` compares two Liberty files of our own writer entry by entry, and a cheaper characterisation is judged by comparing its Liberty with the committed one in `lib/`. A delay, slew, setup, hold or pulse width entry may move by the larger of 1% and 2 ps, an energy entry by 1%, and a leakage or pin capacitance entry by 1% unless `--static-tolerance` gives another percentage. Every other attribute, table indices included, must match exactly, and an entry that only one file holds fails. The command prints a line for each entry past its tolerance and a count, and exits with 1 when there is any, or with 2 when a file cannot be read. `--all` adds a table of the largest relative move of each cell and table kind.

The project needs the machine's `signoff` command, with ngspice, Magic, Netgen, KLayout, Yosys and Icarus Verilog, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the rest.

## Block and benches

The block in `block/` is where our cells meet the kit's in a routed design, and it uses all five. It holds a four-stage 1-bit dual-rail WCHB pipeline of c2rn_1 and the kit's nor2_1, which leaves reset empty, an output environment in which ac2p_1 gates the bits and c2_1 joins two acknowledges, and a voter part in which vote3e_1 votes three kit dfxtp_1 flip-flops and dicelat_1 holds the voted bit while the clock is low. It is placed and routed by the OpenROAD flow scripts on sky130hd with our LEF, GDS and typical Liberty, and sign-off's routed check runs DRC and LVS on it. A gate-level test in Icarus Verilog checks that the pipeline leaves reset with no x and passes bits in order, and that the voter part outvotes a wrong value forced into any one flip-flop for a cycle while its flag, sampled in both phases of the clock, is high for exactly that cycle (`block/README.md`).

The benches in `benches/` run in ngspice on the extracted cells. The wchb bench traces the critical cycle of the same pipeline, reset like the block's, which must hold exactly the 10 transitions of the WCHB reshuffling, and the ring bench fills rings of four and six stages until they stall, which must hold 2 and 3 tokens. The keeper bench forces each storage node to half the supply and compares the current of the network that switches it with the keeper's, which must lose by a ratio of at least 2.0 on both edges, and couples a 1 fF aggressor onto the node, which must move the output by at most 10% of the supply. It also holds each DICE node at half the supply with its write stack on, where the stack's current must be at least 2.0 times the weak pull-up's. The energy bench takes the supply energy of each C-element, vote3e_1, maj3_1 and the kit group that gives vote3e_1's outputs over one output cycle, and of dicelat_1 and dlxtp_1 over two writes. The strike bench drives a double-exponential current into the storage nodes of dicelat_1, the C-elements and the kit's dlxtp_1 and finds the least charge that flips each cell's output. dicelat_1 must hold under a strike of up to 100 fC on any one node, and flip when two nodes that hold the same value are struck together. `doc/benches.md` describes each bench and its results.

## Sign-off

`signoff run signoff/umkeep.toml` and `signoff run signoff/skew.toml` are the project's sign-off. The first judges the library at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. The second, of kind analog, runs the drawn checks and the keeper bench at tt_025C_1v80 and at the skewed corners sf_n40C_1v95, fs_n40C_1v95, sf_100C_1v60 and fs_100C_1v60, where the keeper rows are judged. These are not the weakest points of the corners' span: the up ratios are lower at sf with 1.60 V at -40 C, and the down and write ratios at fs with 1.95 V at 100 C, where no row is judged. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. That list also holds every cell, bench, block part and planted fault of the plan that is not built yet, so it is empty only when the whole library is done.

The configurations' names are `umkeep-$variant` and `skew-$variant`, and the library itself runs as `umkeep-library` and `skew-library`. A variant in `tests/cases/variants/NAME/` replaces some cell sources with forms and sizes that the library does not use, such as the plain weak keeper and the 0.36 um nfet, and `make variants` judges it with `-D variant=NAME -D views=build/variants/NAME` on the drawn checks and logic. The keeper study judges its candidates the same way, with `signoff sim`.

The specification's limits are in `signoff/umkeep.limits.toml` and `signoff/skew.limits.toml`, copies of locked files that are never edited here.

## Cell source

```
cell c2_1
inputs A B
outputs Y
nearest maj3_1

behaviour
  Y set   A & B
  Y reset ~A & ~B

rules
  A & B -> _O-
  ~A & ~B -> _O+
  _O -> Y-
  ~_O -> Y+
  staticizer _O split

sizes
  # node edge   w     l
  _O     -      0.42  0.15
  _O     +      1.50  0.15
  ...
  _O     keep-  0.42  0.15
  _O     tie-   0.42  2.50
  ...
```

The behaviour is the specification and the rules are the implementation. The Verilog model is written from the behaviour and the schematic and layout from the rules, so `umkeep check` and sign-off's logic check can catch a wiring mistake in the rules. Lengths are at least 0.15 um and widths at least 0.42 um, except that an nfet may be as narrow as 0.36 um when its length is 0.18 um or less. Magic extracts such an nfet as sky130_fd_pr__special_nfet_01v8, whose models stop at that length.

A rule may carry the mark `[weak]`, as in `[weak] ~X3 -> X0+`, for a network that is meant to lose a fight with the node's other network. `umkeep check` resolves such a fight in favour of the network that is not weak, and it still refuses two strong networks that can both conduct, two weak ones, and a weak mark on a node whose networks never both conduct. The layout marks nothing weak, because a weak network is only a sizing.

A node that floats in some settled state that the cell can reach, from its stored states through every input vector, is state-holding and takes a `staticizer` line. A node that is driven in every reachable state takes none, as each DICE node is. A `weak` staticizer is an inverter from the node's inverse back onto the node, sized by the `keep-` and `keep+` rows. A `split` staticizer puts a transistor whose gate is tied to its own rail between each keeper device and that rail, sized by the `tie-` and `tie+` rows, so the feedback node drives only the short keeper gates. In c2_1 the nfet keeper is a 0.42/0.15 device gated by Y in series with a 0.42/2.50 device gated by VPWR. The layout takes each tied gate's li1 straight to its rail through the other row.

A device wider than its row is folded into the fewest equal fingers that fit, and the CDL lists every finger. The n row holds 0.65 um and the p row 1.00 um, as in the kit's cells. The fingers of a series stack share their midpoints, as in the kit's nand2_2, so `_O + 1.50 0.15` in c2_1 becomes two 0.75 um A fingers from VPWR to one net `_O__p1` and two B fingers from there to `_O`. The limits hold for each finger, so an nfet between 0.65 and 0.72 um, a long nfet that would fold into fingers under 0.42 um, and a width whose fingers fall off the 5 nm grid are refused with the file, line and reason.
