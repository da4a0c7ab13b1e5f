# Write sizing of dicelat_1

dicelat_1 is written by pulling down only. While GATE is high, two series nfets (GATE at the rail, D or _D at the node) pull one pair of X nodes low against each node's `[weak]` pfet_01v8_hvt pull-up, and the other pair then rises through its own pull-ups. The stack has to win that fight by a margin: the write ratio, the stack's current over the pull-up's with the node at half the supply, must be at least 2.0 on the least of the four nodes at every corner of both configurations (row `keeper_write_dicelat_1`). With the first sizes, 0.42/0.15 for every device, it was 1.13 at fs_100C_1v60, where the nfets are slow and the pfets fast.

One row of the sizes table covers a whole guard. `X0 -` sizes the interlock nfet and both write nfets of X0's pull-down, and `X0 +` sizes its pull-up. So we have two levers, a longer pull-up or a wider pull-down, and the four X nodes are always sized alike. A wider pull-down adds gate to GATE and D, which carry the write nfets, and to every X node, which carries its neighbour's interlock nfet. A longer pull-up adds gate only to the X nodes. The chosen sizes read as follows in `cells/dicelat_1.prs`:

```
sizes
  # node edge  w     l
  X0     -     0.42  0.15
  X0     +     0.42  0.35
  X1     -     0.42  0.15
  X1     +     0.42  0.35
  ...
```

## Candidates

Every candidate is dicelat_1's source with other sizes on the eight X rows, and the other rows as they stand in `cells/dicelat_1.prs`. The candidates are:

- the first sizes (probe), 0.42/0.15 on both rows,
- longer pull-ups, 0.42 um wide and 0.25, 0.30, 0.35 or 0.40 um long, on 0.42/0.15 pull-downs,
- wider pull-downs of 0.55 and 0.65 um in one finger, and 0.84 um in two fingers of 0.42 um (the n row holds at most 0.65 um), on 0.42/0.15 pull-ups,
- three mixes of a 0.55 or 0.65 um pull-down with a 0.25 or 0.30 um pull-up.

Pull-up lengths are taken in steps of 0.05 um. The kit's pfet_01v8_hvt model for a 0.42 um device fails ngspice's parameter check at ss_100C_1v60 when it is 0.44 um long, and between about 0.45 and 0.60 um (Keeper sizing of c2_1, section Method), so no candidate goes past 0.40 um.

## Method

`studies/dicelat_1_write.py` writes each candidate's source, its schematic (`umkeep.cli cdl`) and its layout (`umkeep.cli layout`) into `build/studies/dicelat_1/NAME`, and runs the following at every corner of both configurations (tt_025C_1v80, sf_n40C_1v95, fs_n40C_1v95, sf_100C_1v60, fs_100C_1v60, ss_100C_1v60 and ff_n40C_1v95) with the combined sky130 models:

| Run | Deck | Figures taken |
|---|---|---|
| fight | operating point of the schematic with the X nodes forced | write ratio of each node, and the least of the four |
| write | transient of the schematic through two writes | whether each write stores its value, the delay from GATE to Q at ss_100C_1v60, the write energy at tt_025C_1v80 |
| layout | `umkeep.cli layout` | width in sites, from the SIZE line of the LEF |
| models | ngspice's own check of the model parameters, every device size of every candidate | whether each device has a valid model |
| lengths | one 0.42 um pull-up of each length from 0.15 to 0.42 um, at half the supply | the pull-up's current, to see how the model follows the length |

The fight deck forces the node under test to half the supply and its two neighbours to 0, which is the stored state that the write overturns, so the pull-up is on and the interlock nfet is off. With GATE low the current into the node is the pull-up's alone, and with GATE high and D at the written value the stack adds its own, so the stack's current is the difference. This is the way the keeper bench measures `keeper.dicelat_1_write_ratio`. When the study was run, `signoff sim signoff/skew.toml keeper --schematic` stopped at the bench's `.ic` line at tt_025C_1v80 and fs_100C_1v60, the corners tried, and printed no figure, so the ratios in the table come from the study's own deck.

The write deck starts from a stored 0. D rises 0.5 ns before a 1 ns GATE pulse that stores 1, and falls 0.5 ns before a second pulse that stores 0. Every edge takes 53.1 ps from 20% to 80%, and Q carries 3.39 fF, as in the energy bench. A write has stored its value when Q and the four X nodes are within 10% of their rails 0.9 ns (first write) and 1.9 ns (second write) after GATE falls. The delay runs from GATE at half the supply to Q at half the supply, and both writes are given. The write energy is half the energy of the two writes. It is the charge drawn from VPWR, plus the charge into D and GATE while each is high (which a driver takes from its own supply), times the supply.

A candidate holds when its least ratio is at least 2.0 at all seven corners, every write stores its value at every corner, and every device passes the model check. Among those, the one with the least write energy is chosen, and then the one with the least width.

## Results

Ratios are listed in the order of the table's header, and all four nodes give the same ratio, so the least is named at X0. A width in parentheses is the column count of the placer's first order, given where the generator could not route the candidate. The chosen candidate is in bold. The second table is the lengths run.

<!-- table begins -->
<!-- Generated by studies/dicelat_1_write.py; do not edit by hand. -->

| Candidate | X pull-down w/l | X pull-up w/l | Sites | Write ratio, tt_025C_1v80, sf_n40C_1v95, fs_n40C_1v95, sf_100C_1v60, fs_100C_1v60, ss_100C_1v60, ff_n40C_1v95 | Least ratio | GATE to Q at ss_100C_1v60, Q rising / falling (ps) | Write energy at tt_025C_1v80, cell + pins (fJ) | Holds |
|---|---|---|---|---|---|---|---|---|
| probe | 0.42/0.15 | 0.42/0.15 | 29 | 2.12 / 3.86 / 1.56 / 3.01 / 1.13 / 1.86 / 2.41 | 1.13 (X0, fs_100C_1v60) | 239 / 349 | 37.5 + 10.9 = 48.4 | no |
| up_l25 | 0.42/0.15 | 0.42/0.25 | 29 | 2.82 / 4.57 / 2.01 / 4.11 / 1.66 / 2.51 / 3.23 | 1.66 (X0, fs_100C_1v60) | 231 / 416 | 38.2 + 10.9 = 49.1 | no |
| up_l30 | 0.42/0.15 | 0.42/0.30 | 29 | 3.32 / 5.10 / 2.36 / 4.86 / 1.98 / 2.91 / 3.67 | 1.98 (X0, fs_100C_1v60) | 227 / 456 | 38.4 + 10.9 = 49.3 | no |
| **up_l35** | 0.42/0.15 | 0.42/0.35 | 29 | 3.85 / 5.75 / 2.74 / 5.62 / 2.32 / 2.94 / 4.16 | 2.32 (X0, fs_100C_1v60) | 230 / 453 | 38.7 + 10.9 = 49.6 | yes |
| up_l40 | 0.42/0.15 | 0.42/0.40 | 29 | 4.36 / 6.42 / 3.11 / 6.36 / 2.66 / 1.24 / 4.67 | 1.24 (X0, ss_100C_1v60) | 233 / 259 | 39.2 + 10.9 = 50.1 | no |
| down_w55 | 0.55/0.15 | 0.42/0.15 | 29 | 2.75 / 4.94 / 2.14 / 3.65 / 1.51 / 2.67 / 3.01 | 1.51 (X0, fs_100C_1v60) | 191 / 325 | 39.8 + 13.8 = 53.6 | no |
| down_w65 | 0.65/0.15 | 0.42/0.15 | 29 | 3.43 / 6.05 / 2.72 / 4.44 / 1.93 / 3.30 / 3.83 | 1.93 (X0, fs_100C_1v60) | 174 / 323 | 41.5 + 16.0 = 57.5 | no |
| down_w84 | 0.84/0.15 in 2 fingers | 0.42/0.15 | (26 columns) | 4.25 / 7.72 / 3.12 / 6.03 / 2.27 / 3.72 / 4.82 | 2.27 (X0, fs_100C_1v60) | 173 / 349 | 46.2 + 20.0 = 66.2 | yes |
| down_w55_up_l25 | 0.55/0.15 | 0.42/0.25 | 29 | 3.66 / 5.84 / 2.77 / 4.98 / 2.22 / 3.60 / 4.04 | 2.22 (X0, fs_100C_1v60) | 190 / 401 | 40.8 + 13.8 = 54.6 | yes |
| down_w65_up_l25 | 0.65/0.15 | 0.42/0.25 | 29 | 4.57 / 7.16 / 3.52 / 6.06 / 2.82 / 4.46 / 5.13 | 2.82 (X0, fs_100C_1v60) | 173 / 401 | 42.6 + 16.0 = 58.6 | yes |
| down_w55_up_l30 | 0.55/0.15 | 0.42/0.30 | 29 | 4.31 / 6.53 / 3.24 / 5.89 / 2.65 / 4.17 / 4.59 | 2.65 (X0, fs_100C_1v60) | 188 / 445 | 41.2 + 13.8 = 54.9 | yes |

Runs: `python3 studies/dicelat_1_write.py` at commit 5aa8daa-dirty, folders build/studies/dicelat_1/NAME/fight and write, one per corner, on the schematic written by `umkeep.cli cdl`.

| Corner | L 0.15 | L 0.20 | L 0.25 | L 0.28 | L 0.30 | L 0.32 | L 0.34 | L 0.35 | L 0.36 | L 0.38 | L 0.40 | L 0.42 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 46.4 | 41.2 | 34.9 | 31.6 | 29.6 | 27.9 | 26.3 | 25.6 | 24.9 | 23.7 | 22.6 | 21.6 |
| sf_n40C_1v95 | 40.7 | 39.8 | 34.4 | 32.3 | 30.8 | 29.3 | 27.9 | 27.3 | 26.7 | 25.5 | 24.4 | 23.5 |
| fs_n40C_1v95 | 72.2 | 67.1 | 55.9 | 50.8 | 47.6 | 44.8 | 42.3 | 41.1 | 40.0 | 38.0 | 36.1 | 34.5 |
| sf_100C_1v60 | 27.1 | 23.1 | 19.9 | 17.9 | 16.8 | 15.8 | 14.9 | 14.5 | 14.2 | 13.5 | 12.9 | 12.3 |
| fs_100C_1v60 | 45.4 | 37.0 | 31.0 | 27.8 | 26.0 | 24.3 | 22.8 | 22.2 | 21.6 | 20.4 | 19.4 | 18.4 |
| ss_100C_1v60 | 26.0 | 22.1 | 19.2 | 17.4 | 16.6 | 16.1 | 16.1 | 16.4 | 17.2 | 21.6 | 39.0 | 12.4 |
| ff_n40C_1v95 | 67.6 | 61.5 | 50.5 | 46.7 | 44.4 | 42.2 | 40.1 | 39.1 | 38.2 | 36.5 | 34.9 | 33.5 |

Current in uA of one pfet_01v8_hvt 0.42 um wide, source and body at the supply, gate at ground and drain at half the supply. Runs: the same command, folders build/studies/dicelat_1/lengths/CORNER.
<!-- table ends -->

## Reading the table

fs_100C_1v60 is the hardest of the seven corners for every candidate but one. Lengthening the pull-up is the cheap lever. From 0.15 to 0.35 um the write energy grows by 1.2 fJ (48.4 to 49.6 fJ), while a 0.55 um pull-down alone costs 5.2 fJ more and still misses the row (1.51). More than half of the pull-down's cost is on the pins, because GATE and D carry the write nfets. up_l30 misses the row narrowly, with 1.98 at fs_100C_1v60, and up_l35 is the shortest pull-up of the 0.05 um steps that holds.

up_l40 fails at ss_100C_1v60 (1.24) although its pull-up is the longest. The lengths run shows why. At ss_100C_1v60 the model's current stops falling with length at about 0.32 um and rises again to 39.0 uA at 0.40 um, 2.4 times its value at 0.35 um, while at every other corner it keeps falling. The chosen 0.35 um pull-up is at the start of this range. Its current at ss_100C_1v60 is 16.4 uA, against 16.6 uA at 0.30 um, a fall of 1% where the other corners fall by 11% to 15%. So up_l35's figures at ss_100C_1v60 are those of a pull-up that the model makes stronger than the trend would. Its ratio there (2.94) errs on the safe side, and its delay with Q falling (453 ps) on the fast side.

The write that stores 0 is the slower one, because Q falls as X1 rises through its weak pull-up. A longer pull-up slows it (349 ps for probe, 453 ps for up_l35 at ss_100C_1v60), and a wider pull-down speeds up the other write (239 ps to 191 ps with 0.55 um).

Every candidate that the generator routed is 29 sites wide, so width does not separate them. The 0.84 um pull-down doubles the nfets of every X guard and did not route.

## Choice

up_l35 holds the row with the least write energy, 49.6 fJ, and its least ratio is 2.32 at fs_100C_1v60. Its sizes are `X0 -` to `X3 -` at 0.42/0.15 and `X0 +` to `X3 +` at 0.42/0.35, with the other rows unchanged.

The keeper bench on the extracted cell agrees. `signoff run signoff/skew.toml` on the working tree before commit gave 3.85, 5.75, 2.74, 5.62 and 2.32 at tt_025C_1v80, sf_n40C_1v95, fs_n40C_1v95, sf_100C_1v60 and fs_100C_1v60, the same as the schematic to two decimals, because the write fight is a DC figure that wiring does not touch. Energy is another matter. The study's figures are on the schematic, and on the extracted cell the energy bench gives 86.1 fJ per write at tt_025C_1v80 against 39.0 fJ on the schematic (`signoff sim signoff/umkeep.toml energy`, with and without `--schematic`), because each X net runs most of the 29-site cell in met1. The candidates share that layout, so the order of the table holds.

If the model's behaviour at ss_100C_1v60 near 0.35 um is not acceptable for the slow corner's Liberty, down_w55_up_l25 is the next choice. It costs 5.0 fJ more (54.6 fJ), holds with a least ratio of 2.22, keeps its pull-up at 0.25 um, where the current still falls with length at every corner, and writes faster at ss_100C_1v60 (190 and 401 ps).
