# ogslice

ogslice is a library of radiation-tolerant cells for IHP SG13G2, drawn as KLayout PCells with `klayout.db`. Its cells are double-height slices (7.56 um, rails VSS, VDD, VSS on a 0.48 um site) with rigid p+ and n+ guard rings. They tile into a clock and lock-detect macro and place and route in OpenROAD. Devices are sg13_lv_nmos and sg13_lv_pmos at 1.2 V, with ptap1 and ntap1 taps.

The slice template is described in `doc/slice_template.rst`, each built cell in `doc/cells/`, the routed block in `doc/routed_block.rst`, the cells still to come in `doc/planned_cells.rst`, the strike benches and their results in `doc/single_event.rst`, and the state of the design review in `doc/design_review.rst`.

## Cells

| cell | function | ports |
|---|---|---|
| ogslice_tapend | tap and row end, supply via stacks to Metal4 | VDD VSS |
| ogslice_dice_latch_1 | DICE latch, transparent while GATE_A and GATE_B are both high, gate pin doubled | D GATE_A GATE_B Q VDD VSS |
| ogslice_dice_srlatch_1 | DICE SR latch, reset dominant, each control pin doubled | SA SB RESET_BA RESET_BB Q VDD VSS |
| ogslice_fill_1, ogslice_fill_2, ogslice_fill_4 | fill slice, rails, guard bars and NWell only | VDD VSS |

The other cells of the plan are listed in `signoff/pending` until they are built.

## Tools

The build needs these tools on the PATH and the process kit `ihp-sg13g2` under `$PDK_ROOT`.

| tool | used for |
|---|---|
| KLayout (Python module `klayout`) | layout generation, the kit's DRC and LVS decks |
| Magic | LEF views |
| Netgen | LVS inside signoff |
| ngspice | benches and characterisation |
| OpenROAD | the routed block |
| OpenSTA (`sta`) | the tests that time the libraries at their output limits and through the SR latch's reset release |
| OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) | `def2stream.py` and `generate_klayout_tech.py`, which stream the routed block's GDS |
| Icarus Verilog | functional models |
| signoff | the project's sign-off command |
| liberty-parser (Python package, installed into `.venv`) | reading Liberty wherever the project reads it |

`.ci/run` installs what Debian packages can bring and stops with a message when a tool is missing.

## Use

```
make          # every cell's GDS, LEF and extracted netlist, the tt and ss Liberty, and the routed block
make check    # the tests, then signoff run signoff/ogslice.toml
```

`make` creates `.venv` with `pip install -e .[test]` on first use. After a layout change, copy `build/lef/CELL.lef` to `lef/`, because signoff compares the committed LEF with the rebuilt one. After a schematic change, `make cdl` rewrites the committed CDL views, which the tests compare with the generator's output. `make lib` characterises the DICE latch and the DICE SR latch with ngspice on their extracted netlists, ss first because its slews set both libraries' output limits, and writes `build/lib/ogslice_tt_1p20V_27C.lib` and `build/lib/ogslice_ss_1p08V_125C.lib`; copy them to `lib/` after a change, because signoff compares the committed Liberty with the rebuilt one. The method is described in `doc/characterisation.rst`, and `.venv/bin/python benches/kit_conventions.py` makes its comparison of capacitance and energy definitions on the kit's own cells. `make verilog` then writes the specify blocks of those cells' Verilog models from the committed tt Liberty. `make block` places and routes the block of `block/` into `build/block/` and prints its size, cell count, utilisation and wire length. `make pictures` draws each cell into `build/pictures/`. `make spacing-case` runs the node spacing check on its test structure. `make study` finds the critical charge of every net with diffusion and of every sensitive pair of both DICE cells at tt and ss, each at -40, 27, 125 and 150 C, and writes `doc/tables/critical_charge.rst`, which `doc/single_event.rst` includes. It is not part of `make check` or CI because of its cost, and CI runs only the single nets at tt 27 and 125 C. `make sizing` sweeps the DICE latch's write drivers, ring and output inverter on its schematic and runs the latch as drawn on its extracted netlist, and writes `doc/tables/dice_latch_sizing.rst` and `doc/tables/dice_latch_sizing_extracted.rst`, which the latch's reference page includes; like `make study` it is not part of CI because of its cost. `make balance` prints the reference paper's drive-balance figures. `python -m ogslice.checks.netlists build/extracted/CELL.spice NET ...` prints the wiring capacitance of nets in an extracted netlist.

Row cells are drawn by the column generator: `ogslice/cells/columns.py` places each row's columns in the order that the cell's parameters give, with shared diffusion, and `ogslice/cells/router.py` routes them on Metal2 and Metal3. A column holds an nmos under a pmos on one gate x, and may leave either band empty. A cell whose order cannot be routed fails to build with the name of the net.

The primitives load as the KLayout library `ogslice` in the GUI with

```
KLAYOUT_PYTHONPATH=$PWD klayout -e -rm ogslice/primitives/library.py
```

## Sign-off

`signoff run signoff/ogslice.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure, check, cell, fault and study of the plan that is not met or not built yet, one row each with its reason. No release is cut while that list holds a row.

The specification's part of the configuration, `signoff/ogslice.limits.toml`, is locked and equals the copy kept with the plan.
