# bulvgen

bulvgen generates a SKY130 standard-cell library for near-threshold logic on a 0.5 V supply (VDDL) that works beside a 1.8 V domain (VDDH). Every cell is described in Python and drawn with gdstk from the project's own device primitives and wired by its own channel router. The LEF abstracts are written from the same descriptions, and the extracted netlists come from the sign-off tool. The Liberty of each logic cell at both corners comes from the project's own ngspice runs on those netlists, and the Verilog models take their functions from the cell descriptions and their delays from that Liberty. The library's central cells will be the 14-transistor mixed-logic 2-4 decoders, with level shifters and isolation cells for the crossing to VDDH. Today it holds the inverter bu_inv_1, the 14-transistor decoders bu_dec2to4_1 and bu_dec2to4i_1, the tap cell bu_tap and the fill cells bu_fill_1 and bu_fill_2. A small block of these cells is placed and routed with OpenROAD, so that sign-off can judge the cells in a real row. Three benches compare the decoders with CMOS decoders of the kit's cells and with the 12T LP decoder. The bulvgen library reference describes the template, the cells, the block and the build flow in full, and the decoder studies give the results of the benches.

## Building and checking

| command | what it does |
|---|---|
| `make` | builds the library under build/: the GDS of every cell, the LEF abstracts, the extracted netlists, the Liberty and Verilog views, the table of pass outputs and the routed block |
| `make lib` | characterises the logic cells at every corner of the specification into build/lib/CORNER/, one ngspice job per cell and corner on every core |
| `make verilog` | writes the Verilog model of every cell into build/verilog/ |
| `make block` | places and routes the block of block/ with OpenROAD and merges the cells' GDS into it, in build/block. `make block BLOCK_NETLIST=my.v BLOCK_TOP=my_top BLOCK_UTILISATION=0.5` routes a user's netlist instead, in build/block/my_top |
| `make check` | builds the library, runs the tests and then runs sign-off with `signoff run signoff/bulvgen.toml` |
| `make views` | copies the built views into the committed folders lef/, lib/, verilog/ and sta/ |
| `make devices` | runs the device current bench at tt and ss and prints the table that the library reference quotes |
| `make inverter-sizing` | draws, extracts and simulates the inverter sizing candidates at tt and ss and prints their figures and the choice |
| `make sta` | writes build/sta/pass_outputs.tcl, the pass outputs and their limits that the library's OpenSTA command `bulvgen_pass_loads` reads |
| `make paths` | times a path through every pass device of the decoders in OpenSTA and in ngspice of the extracted cells at tt and ss, with and without the library's method, and writes build/paths/report.txt |
| `make power` | compares the energy per period of a bu_dec2to4_1 driven by two bu_inv_1 in OpenSTA and in ngspice of the extracted cells at tt, in build/power, and prints the decoder's internal energy, the whole design's energy and the decoder's own total, each with its ratio |
| `make studies` | runs the decoder benches dec_levels, compare_cmos and lp12 through `signoff sim` at tt and ss and prints their figures |

Both `make` and `make check` set up their own Python environment in .venv from pyproject.toml. CI runs `make check` and never runs `make views`, so the committed views are compared with freshly built ones and are never overwritten by them. After a change that alters a view, run `make views` and commit the result.

The library is signed off only when the last line of the sign-off run reads SIGNOFF PASS. A last line of SIGNOFF OPEN means that every check that failed is listed in signoff/pending, where each row gives the reason, such as a cell, view, bench or fault that is not built yet. An open run is not a sign-off.

## Required tools

| tool | used for |
|---|---|
| Python 3.11 | the generator and its tests (`python3` on the PATH, or set `PYTHON3`) |
| make | the build |
| gdstk, from PyPI | writing GDS, installed by `make` at the version pinned in pyproject.toml |
| Magic | extraction, and the kit's full DRC rules |
| Netgen | LVS |
| KLayout | the kit's DRC deck, and merging the cells' GDS into the routed block |
| Yosys | reading the block's netlist |
| OpenROAD | placing and routing the block |
| OpenSTA (`sta`) | the tests that read the Liberty as a power tool does, and the library's command for pass outputs |
| ngspice | every simulation |
| `signoff` | the project's sign-off tool, which comes with the machine |

`PDK_ROOT` must name the folder that holds the process kits. The generator reads the latch-up rules from the Magic tech file of the kit sky130A in that folder, and the block takes the technology LEF of sky130_fd_sc_hd and KLayout's LEF/DEF layer map from the same kit.

## Where things live

| path | holds |
|---|---|
| bulvgen/ | the generator, with its template, device primitives, layout engine and router, the cell descriptions and the cell registry with its supply table, GDS and LEF writers, the characterisation conditions, the characteriser, the Liberty and Verilog writers, the comparison of OpenSTA power with ngspice and the analysis of the decoder benches |
| cells/ | the hand-written schematic of each cell |
| lef/ | the committed LEF views |
| lib/ | the committed Liberty, a file for each logic cell in lib/tt/ and lib/ss/ |
| sta/ | the OpenSTA command `bulvgen_pass_loads`, which applies the library's method for pass outputs, and the committed table of pass outputs that it reads |
| verilog/ | the committed Verilog models |
| block/ | the block's netlist, its OpenROAD script and the KLayout script that merges its GDS |
| benches/ | SPICE decks and the scripts that run them: the decoder benches that sign-off runs, the device currents, the inverter sizing study, and the device-level decks of the second review's cases in benches/review |
| signoff/ | the sign-off configuration, the locked specification limits and the pending list |
| tests/ | the tests, with planted faults in tests/faults/ |
| doc/ | the library reference, the decoder studies and the project's design review table |
| .ci/run | the CI entry point |
| build/ | everything built, never committed |
