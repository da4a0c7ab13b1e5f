# Umkeep

Umkeep adds state-holding and hardened standard cells to the sky130_fd_sc_hd row: C-elements, a DICE latch, a voter with a disagree flag and a guard-gate latch. Each cell is written once, as a production-rule file with a sizing table in `cells/`, and Umkeep generates its CDL schematic, Verilog model, GDS layout and LEF abstract. The cells use the kit's 2.72 um row, its `unithd` site and its tap cells, so a block that mixes them with kit cells goes through OpenROAD unchanged.

Today the library holds one cell, `umkeep__c2_1`, a C-element with a weak-feedback staticizer. `cells/LIBRARY` lists the cells in build order.

## Set-up and use

On a fresh machine of the project's kind, from the repository's root:

| Command | What it does |
|---|---|
| `make` | makes the Python environment in `.venv` and writes every view of every listed cell under `build/` |
| `make test` | runs the unit tests, `umkeep check` and `signoff run signoff/umkeep.toml` |

`make views` copies the built CDL, Verilog and LEF over the committed `cdl/`, `verilog/` and `lef/`, which sign-off compares with `build/` on every run. `make check` alone runs the switch-level check of the rules against the behaviour.

The project needs the machine's `signoff` command, with ngspice, Magic, Netgen, KLayout, Yosys and Icarus Verilog, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the rest.

## Sign-off

`signoff run signoff/umkeep.toml` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. That list also holds every cell, bench, block part and planted fault of the plan that is not built yet, so it is empty only when the whole library is done.

The specification's limits are in `signoff/umkeep.limits.toml` and `signoff/skew.limits.toml`, copies of locked files that are never edited here.

## Cell source

```
cell c2_1
inputs A B
outputs Y

behaviour
  Y set   A & B
  Y reset ~A & ~B

rules
  A & B -> _O-
  ~A & ~B -> _O+
  _O -> Y-
  ~_O -> Y+
  staticizer _O weak

sizes
  # node edge   w     l
  _O     -      0.55  0.15
  ...
```

The behaviour is the specification and the rules are the implementation. The Verilog model is written from the behaviour and the schematic and layout from the rules, so `umkeep check` and sign-off's logic check can catch a wiring mistake in the rules. Widths are at least 0.42 um and lengths at least 0.15 um.
