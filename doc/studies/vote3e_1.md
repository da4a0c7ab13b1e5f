# Form study of vote3e_1

vote3e_1 gives the majority Y of A, B and C, and a flag E that is high unless all three inputs agree. E rises with an input in some states and falls with it in others, so no single static gate on A, B, C and the majority's own nodes gives it (Umkeep architecture, section The DICE latch and the voter, and Design review of the architecture, finding R21). Two forms work, a node on the inputs followed by one more gate, or one gate on the inputs and their inverted copies, and this study decides between them. The project keeps the form with the least energy per cycle at tt_025C_1v80, and then the one with the least width.

## Forms

In the nor3 form, a NOR3 node `_N` is high only when all three inputs are low, and E is pulled down by `_N` or by all three inputs high:

```
A | B | C -> _N-
~A & ~B & ~C -> _N+
_N | A & B & C -> E-
~_N & (~A | ~B | ~C) -> E+
```

In the inverted form, three inverters give `_A`, `_B` and `_C`, and one gate pulls E down when the inputs are all high or all low:

```
A -> _A-
~A -> _A+
...
A & B & C | _A & _B & _C -> E-
(~A | ~B | ~C) & (~_A | ~_B | ~_C) -> E+
```

In both, the flag gate drives E itself, and with 0.42 um devices it pulls E up through two pfets in series. That is too weak for a drive-1 output. At ss_100C_1v60 the characteriser finds E short of its rail at the end of a window, because its windows give an output 1 ns plus 60 ps per fF of load to settle within 2% of the supply. So each form is also drawn with an inverter on E, as Y has one, which puts E's complement on the flag gate:

| Form | Flag gate | Then |
|---|---|---|
| nand3_inverter | `_E = ~(_H & (A \| B \| C))`, with the all-high node `_H` (a NAND3) | one inverter to E |
| nor3_inverters | `F = ~(_N \| A & B & C)` from the NOR3 node, which is E's own sense | two inverters to E |
| inverted_inverter | `_E = ~((A \| B \| C) & (_A \| _B \| _C))` | one inverter to E |

Every form shares the majority (`_Y`, then the inverter to Y), whose rows are taken from `cells/vote3e_1.prs` as it stands. The nodes of each form are 0.42/0.15, except that an inverter that drives E takes E's rows from the cell (0.52 um nfet, 0.79 um pfet). With the sum-of-products majority the nor3 form has 28 devices, the inverted form 32, nand3_inverter 30, nor3_inverters 32 and inverted_inverter 34.

## Writings

The layout generator places one row along an Euler path of both diffusion rows and routes a channel above it, and the orders it tries follow the rules as they are written. The same function written another way can route in one form and not in the other. So every candidate is one form with one writing of the majority. Each of five writings is tried with the two forms that drive E from the flag gate, and the two sums of products, which drew best, with the three forms that end in an inverter. The pull-up of `_Y` is always the dual of its pull-down, term for term. The rules of each form are written as above, after the majority and Y.

Before the study, writings of the inverted form were screened with the generator's last pass alone, as it stood at commit 64b304c, which keeps few nets open between columns and uses the thorough router. The placer's grouped pass, which keeps each node's transistors together, came after the screen and is the only pass that draws the nand3_inverter candidates. The screen called the generator's own functions, unchanged, from a scratch script that is not part of the study, and its widths and failures match those that the full generator gives for the candidates below. Sizes were not varied, since the candidates share one table.

| Lever varied, inverted form | Writings | Routed |
|---|---|---|
| order of the four groups of rules, guards as first written | 24 | none |
| which of E's stacks and pull-up groups is written first, each stack and group forwards or reversed, with six majority writings | 96 | none |
| every lever at random | 96 | 7, 15.64 to 17.48 um |
| order of the terms and of the factors in a sum-of-products majority, dual pull-up | 48 | 36, 14.72 to 16.56 um |
| the same with the pull-up as first written | 48 | 12, 16.56 to 17.48 um |
| pivot, factor and term order of a factored majority | 48 | 4, 15.64 um |
| the same factored writings in the nor3 form, for comparison | 48 | 30, 12.42 to 14.72 um |

So the lever is the majority's writing, not E's. With the majority as first written (`A & B | A & C | B & C`), every order of the last pass reaches 7 nets on the 7 tracks at its densest column and no track assignment is found. Writing the first term as `B & A` gives orders that route. The generator's message on a failure names only the first order's fault, which is "no tracks join the terminals of E" here.

## Method

`studies/vote3e_1.py` writes each candidate's source into `build/studies/vote3e_1/NAME` and runs the following. The energy bench holds every cell of the library, each on a supply of its own, so the other cells' GDS and CDL are copied from `build/` as `make` drew them.

| Run | Command | Figures taken |
|---|---|---|
| logic | `python -m umkeep.cli check NAME/vote3e_1.prs` | must pass, with E judged against the behaviour |
| schematic | `python -m umkeep.cli cdl NAME/vote3e_1.prs -o NAME/cdl/umkeep__vote3e_1.cdl` | device count |
| layout | `python -m umkeep.cli layout NAME/vote3e_1.prs --gds ... --lef ...` | width from the LEF's SIZE line, in um and in sites of 0.46 um, or the generator's message |
| energy | `signoff sim signoff/umkeep.toml energy -D variant=NAME -D views=build/studies/vote3e_1/NAME -j 1 --corner tt_025C_1v80` | `vote3e_1_cycle_fj`, `vote3e_1_ratio`, `vote3e_1_high_pct` and `vote3e_1_low_pct` on the extracted netlist, and `maj3_1_cycle_fj` |
| energy, schematic | the same with `--schematic` | the same figures on the schematics |
| extract | `signoff extract signoff/umkeep.toml umkeep__vote3e_1 -D variant=NAME -D views=... --to NAME/extracted` | the netlist that sign-off simulates |
| characterize | `python -m umkeep.cli characterize NAME/vote3e_1.prs --corner ss_100C_1v60 --netlists NAME/extracted` | whether every output settles within 2% of its rail in every window, the characteriser's message where one does not |

The bench drives vote3e_1 like maj3_1, with C taken from Y, 53.1 ps input edges and 3.39 fF on each of Y and E. Over one cycle Y rises and falls once and E twice. The bench judges Y only, and E is covered by the logic run. A candidate can be kept when it is drawn, its logic passes, Y reaches at least 90% of the supply and falls below 10% in every energy run, and it characterises at ss_100C_1v60, the slowest corner. The chosen candidate is then characterised at all three corners by the library's own build. Among those, the one with the least extracted energy is chosen, and then the one with the least width. A candidate that is not drawn cannot be kept, and its schematic figure shows what its form costs before wiring. Every candidate has a schematic run, so the two forms also compare like with like on the schematic.

## Results

The chosen candidate is in bold. Each row names the commit of the study that made its figures.

<!-- table begins -->
<!-- Generated by studies/vote3e_1.py; do not edit by hand. -->

| Candidate | Form | Devices | Width (um) | Sites | Energy per cycle, extracted (fJ) | Energy per cycle, schematic (fJ) | Ratio to maj3_1, extracted / schematic | Y high / low, extracted; schematic (%) | Settles at ss_100C_1v60 | Logic | Run | Chosen |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_sop | nor3 | 28 | 12.42 | 27 | 129.1 | 84.4 | 2.57 / 2.43 | 100.0 / 0.0 ; 100.0 / 0.0 | no (E ends the window of A falling at 1.520 V, not settled at 1.600 V) | pass | cef0e4f | no |
| nor3_sop_ba | nor3 | 28 | 12.42 | 27 | 129.2 | 83.2 | 2.57 / 2.40 | 100.0 / -0.2 ; 100.0 / 0.0 | no (E ends the window of A falling at 1.521 V, not settled at 1.600 V) | pass | cef0e4f | no |
| nor3_factored_a | nor3 | 26 | 12.88 | 28 | 138.5 | 85.3 | 2.76 / 2.46 | 100.0 / -0.3 ; 100.0 / 0.0 | no (E ends the window of A falling at 1.508 V, not settled at 1.600 V) | pass | cef0e4f | no |
| nor3_factored_b | nor3 | 26 | 12.42 | 27 | 138.7 | 83.7 | 2.76 / 2.41 | 100.0 / -0.3 ; 100.0 / 0.0 | no (E ends the window of A falling at 1.506 V, not settled at 1.600 V) | pass | cef0e4f | no |
| nor3_factored_c | nor3 | 26 | 12.42 | 27 | 135.2 | 81.8 | 2.69 / 2.36 | 100.0 / 0.0 ; 100.0 / 0.0 | no (E ends the window of A falling at 1.523 V, not settled at 1.600 V) | pass | cef0e4f | no |
| inverted_sop | inverted | 32 | not drawn (vote3e_1: no order routes in 256 orders; first failure: no tracks join the terminals of E) | - | - | 89.6 | - / 2.58 | - ; 100.0 / 0.0 | - | pass | fb23651 | no |
| inverted_sop_ba | inverted | 32 | 14.72 | 32 | 162.2 | 88.4 | 3.23 / 2.55 | 100.0 / -0.0 ; 100.0 / 0.0 | no (E ends the window of A rising at 1.557 V, not settled at 1.600 V) | pass | fb23651 | no |
| inverted_factored_a | inverted | 30 | not drawn (vote3e_1: no order routes in 256 orders; first failure: no tracks join the terminals of E) | - | - | 90.5 | - / 2.61 | - ; 100.0 / 0.0 | - | pass | fb23651 | no |
| inverted_factored_b | inverted | 30 | not drawn (vote3e_1: no order routes in 256 orders; first failure: no tracks join the terminals of E) | - | - | 88.9 | - / 2.56 | - ; 100.0 / 0.0 | - | pass | fb23651 | no |
| inverted_factored_c | inverted | 30 | 15.64 | 34 | 164.8 | 87.0 | 3.28 / 2.51 | 100.0 / -0.0 ; 100.0 / 0.0 | no (E ends the window of A rising at 1.560 V, not settled at 1.600 V) | pass | fb23651 | no |
| nand3_inverter_sop | nand3_inverter | 30 | 13.34 | 29 | 148.9 | 96.0 | 2.97 / 2.77 | 100.1 / 0.1 ; 100.0 / 0.0 | yes | pass | fb23651 | no |
| **nand3_inverter_sop_ba** | nand3_inverter | 30 | 13.34 | 29 | 146.8 | 94.8 | 2.93 / 2.73 | 100.0 / 0.1 ; 100.0 / 0.0 | yes | pass | fb23651 | yes |
| nor3_inverters_sop | nor3_inverters | 32 | not drawn (vote3e_1: no order routes in 256 orders; first failure: channel density 12 exceeds 7 tracks at x = 6.825, 7.255) | - | - | 109.9 | - / 3.17 | - ; 100.0 / 0.0 | - | pass | adf0ae8 | no |
| nor3_inverters_sop_ba | nor3_inverters | 32 | not drawn (vote3e_1: no order routes in 256 orders; first failure: channel density 12 exceeds 7 tracks at x = 6.365, 6.795) | - | - | 108.8 | - / 3.14 | - ; 100.0 / 0.0 | - | pass | adf0ae8 | no |
| inverted_inverter_sop | inverted_inverter | 34 | not drawn (vote3e_1: no order routes in 256 orders; first failure: channel density 10 exceeds 7 tracks at x = 6.630, 7.050, 7.150, 7.580, 8.520, 8.530) | - | - | 104.5 | - / 3.01 | - ; 100.0 / 0.0 | - | pass | adf0ae8 | no |
| inverted_inverter_sop_ba | inverted_inverter | 34 | not drawn (vote3e_1: no order routes in 256 orders; first failure: channel density 10 exceeds 7 tracks at x = 6.630, 7.050, 7.150, 7.580, 8.520, 8.530) | - | - | 103.3 | - / 2.98 | - ; 100.0 / 0.0 | - | pass | adf0ae8 | no |

maj3_1 used as a C-element, from the same energy runs: 50.2 fJ extracted; 34.7 fJ schematic.
Runs: `python3 studies/vote3e_1.py` at the commit in the Run column, folders build/studies/vote3e_1/NAME/energy (extracted from the drawn layout), schematic (`--schematic`) and characterize (ss_100C_1v60).

| Majority writing | _Y pull-down | _Y pull-up |
|---|---|---|
| sop | `A & B \| A & C \| B & C -> _Y-` | `~A & ~B \| ~A & ~C \| ~B & ~C -> _Y+` |
| sop_ba | `B & A \| A & C \| B & C -> _Y-` | `~B & ~A \| ~A & ~C \| ~B & ~C -> _Y+` |
| factored_a | `A & (B \| C) \| B & C -> _Y-` | `~A & (~B \| ~C) \| ~B & ~C -> _Y+` |
| factored_b | `A & C \| B & (A \| C) -> _Y-` | `~A & ~C \| ~B & (~A \| ~C) -> _Y+` |
| factored_c | `C & A \| B & (A \| C) -> _Y-` | `~C & ~A \| ~B & (~A \| ~C) -> _Y+` |

| Form | Rules after the majority's and `_Y -> Y-`, `~_Y -> Y+` |
|---|---|
| nor3 | `A \| B \| C -> _N-`, `~A & ~B & ~C -> _N+`, `_N \| A & B & C -> E-`, `~_N & (~A \| ~B \| ~C) -> E+` |
| inverted | `A -> _A-`, `~A -> _A+`, `B -> _B-`, `~B -> _B+`, `C -> _C-`, `~C -> _C+`, `A & B & C \| _A & _B & _C -> E-`, `(~A \| ~B \| ~C) & (~_A \| ~_B \| ~_C) -> E+` |
| nand3_inverter | `A & B & C -> _H-`, `~A \| ~B \| ~C -> _H+`, `(A \| B \| C) & _H -> _E-`, `~A & ~B & ~C \| ~_H -> _E+`, `_E -> E-`, `~_E -> E+` |
| nor3_inverters | `A \| B \| C -> _N-`, `~A & ~B & ~C -> _N+`, `_N \| A & B & C -> F-`, `~_N & (~A \| ~B \| ~C) -> F+`, `F -> _E-`, `~F -> _E+`, `_E -> E-`, `~_E -> E+` |
| inverted_inverter | `A -> _A-`, `~A -> _A+`, `B -> _B-`, `~B -> _B+`, `C -> _C-`, `~C -> _C+`, `(A \| B \| C) & (_A \| _B \| _C) -> _E-`, `~A & ~B & ~C \| ~_A & ~_B & ~_C -> _E+`, `_E -> E-`, `~_E -> E+` |
<!-- table ends -->

## Reading the table

Every candidate whose flag gate drives E itself misses at ss_100C_1v60, where E ends a window of A at 1.51 to 1.56 V against 1.60 V, so none of them can be kept, whatever its energy. They show what each form of the flag gate costs, though. On the schematic the inverted form takes 5.2 fJ more a cycle than the nor3 form for each of the five writings, which fits its three inverter outputs switching twice a cycle each, where `_N` switches twice in all. Drawn, the two inverted candidates that route take 162.2 and 164.8 fJ against 129.1 fJ for nor3_sop, and they are 5 and 7 sites wider.

With an inverter on E, nand3_inverter is the only form that the generator draws, and both of its writings characterise at ss_100C_1v60. On the schematic it takes 94.8 to 96.0 fJ, against 103.3 to 104.5 fJ for inverted_inverter and 108.8 to 109.9 fJ for nor3_inverters, which pays for its second inverter. So the node form is also the cheaper one with an inverter, and the forms that are not drawn would not be kept even if they were.

The study picks nand3_inverter_sop_ba, 13.34 um (29 sites) and 146.8 fJ, 2.93 times maj3_1. It takes 17.6 fJ a cycle and two sites more than nor3_sop_ba, whose E does not settle. nand3_inverter_sop is the same width and 2.1 fJ higher. The chosen rules and sizes are those of `cells/vote3e_1.prs`:

```
rules
  B & A | A & C | B & C -> _Y-
  ~B & ~A | ~A & ~C | ~B & ~C -> _Y+
  _Y -> Y-
  ~_Y -> Y+
  A & B & C -> _H-
  ~A | ~B | ~C -> _H+
  (A | B | C) & _H -> _E-
  ~A & ~B & ~C | ~_H -> _E+
  _E -> E-
  ~_E -> E+
```

The factored majorities save two devices, but drawn in the nor3 form they take 6 to 10 fJ more than the sums of products, while their schematics are within 3 fJ of nor3_sop's, so the difference comes from the layout.
