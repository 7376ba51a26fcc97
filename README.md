# Lumora

Lumora is a small library of multi-supply standard cells for the IHP SG13G2 kit:
level shifters, header switches, retention flops and isolation cells that sit in
rows beside the kit's sg13g2_stdcell cells. Each cell is a hand-written CDL
schematic, a sizing table, a few lines of pin data and a layout generator. The
layout (GDS) and the LEF abstract are written from those sources. Our own ngspice
characterisation of the extracted layouts gives the Liberty of each corner, and the
Verilog models take their delays from it. The machine's `signoff` command judges
them all.

## Setting up a fresh machine

Two commands, from the repository's root:

    make          # builds the library into build/: layouts, LEF, extraction, characterisation, Liberty, Verilog, datasheets, and the wake-up block's netlist
    make test     # unit tests, the rule-pair DRC, the wake-up block's netlist checks and testbench, then the whole sign-off

`make` creates a Python environment in build/venv from requirements.txt
(gdstk, numpy, klayout, pytest, liberty-parser, all taken by these names from PyPI) with the
system's python3, which needs Debian's python3-venv. The kit is found through
`PDK_ROOT`, which defaults to the machine's kit folder, and OpenROAD-flow-scripts
through `FLOW_HOME`, for the kit platform's power grid.

The project needs these tools of the machine, and installs none of them:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, originality, abutment, models, specification, faults |
| KLayout and the kit's run_drc.py, run by `$PYTHON_EXE` | the rule-pair DRC test of the rule table |
| OpenROAD, with the ihp-sg13g2 platform of OpenROAD-flow-scripts | the grid-pad test: pdngen's via stacks on the rails, which set the cells' Metal2 inset |
| Magic, Netgen, ngspice | called by `signoff` |
| OpenSTA (`sta`), Yosys | the Liberty tests: each reads the library without a warning; the wake-up block's synthesis and its timing report at ss |
| Icarus Verilog, Verilator | the Verilog tests: compile, lint and the retention testbench; the wake-up block's testbench |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/lumora.toml` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending with its reason, and the list must be empty before a release.

## Cells

| cell | function | supplies | area | state |
|---|---|---|---|---|
| LUSHRCC_X1 | Y = A, from VDDL to VDD | VDD rail, VDDL Metal2 pin, VSS | 18.144 um2 | drawn checks, models and the shifter_rcc rows pass; datasheet doc/cells/LUSHRCC_X1.rst |
| LUISOLO_X1 | Y = A & ISO_N, clamps low | VDD rail, VSS | 9.072 um2 | drawn checks, models and the clamp_iso rows pass; datasheet doc/cells/LUISOLO_X1.rst |
| LUHDR_X4 | VDD = TVDD while SLEEP is low | TVDD Metal2 pin, VDD rail (switched), VSS | 59.875 um2 | drawn checks and the header_x4 rows pass; datasheet doc/cells/LUHDR_X4.rst |
| LURDFF_X1 | D flop with SAVE and RESTORE | VDD rail, TVDD Metal2 pin, VSS | 94.349 um2 | drawn checks, models and the retention_x1 rows pass; datasheet doc/cells/LURDFF_X1.rst |

The areas and states are those of `signoff run signoff/lumora.toml` on the current sources.

## Characterising the retention flop

LURDFF_X1 is characterised on its extracted netlist by lumora/flopchar.py, one
corner at a time, and `make` runs it for tt and ss:

    build/venv/bin/python -m lumora.flopchar --corner tt --corner ss

Each corner writes build/char/CORNER/LURDFF_X1.json in the form that
lumora/characterise.py gives the other cells.

Delays, slews and energies come from one transient per load and side state, in
which every measured output edge follows an opposite edge of the same output one
clock period earlier. Each table entry is that of the slowest side state, which
is SAVE for the clock arcs and SAVE with CLK for the reset arcs. RESTORE is held
low, as sign-off's `legal` holds it, except for the two edges that give its
capacitance, which come with the clock low.

Setup, hold, recovery, removal and the least pulse widths are bisected with one
flop copy in each deck. A deck's time grows faster than its number of copies,
because each copy's edges set the time steps of all of them, so one copy a deck
is the cheapest way. Constraints are searched with SAVE high, which adds the
balloon's write stacks to the slave's load and reaches no device of the master.
We judge a value as sign-off does. It works when, against a reference run with
the data, reset or pulse edge far from the clock:

- Q and Q_N end at their new (or held) levels,
- no output glitches by more than 2 % of the swing beyond the reference,
- each switching output's delay is pushed out by under 1 %.

We take the least value that works, to 8.8 ps or finer. The flop must then be
disturbed 30 % short of that value, which for a negative setup or hold means 30 %
of its size further below zero. Entries where it is not are listed under `notes`
in the JSON and printed by the characteriser.

Sign-off does not simulate the least pulse widths, so tests/test_flop_pulses.py
simulates each of them again at tt and ss in decks of its own: the flop must work
17.6 ps above the Liberty's width and be disturbed 30 % short of it. The same file
clocks the flop at tt with Q toggling and compares the energy of each half period,
from VDD and from TVDD, with the Liberty's clock-to-Q and pin energies.

## Benches and datasheets

Each first-wave cell has a bench of its own, which `signoff` runs as a command on
the extracted netlist at every corner and temperature that the specification's
rows name. A bench is a Python module that writes its ngspice decks on signoff's
model header and prints its figures as `name = value`. It can also be run alone
at a corner of the specification, on the netlists that `make` extracts:

    build/venv/bin/python -m lumora.clampbench --corner ss --temp 125

| bench | module | cell | method |
|---|---|---|---|
| shifter_rcc | lumora/shifterbench.py | LUSHRCC_X1 | doc/benches/shifter_rcc.rst |
| header_x4 | lumora/headerbench.py | LUHDR_X4 | doc/benches/header_x4.rst |
| retention_x1 | lumora/retentionbench.py | LURDFF_X1 | doc/benches/retention_x1.rst |
| clamp_iso | lumora/clampbench.py | LUISOLO_X1 | doc/benches/clamp_iso.rst |

`make` writes a datasheet for every cell in build/doc/cells/, and
`make update-views` copies them to doc/cells/, which sign-off compares with the
build. A datasheet takes the bench figures from views/bench/values.csv, whose first
line names the sign-off run that made them. After a whole
`signoff run signoff/lumora.toml`, `make update-bench` refreshes that file from the
run, and `make update-views` the datasheets.

## The wake-up block

The block in block/ proves the cells in use. AON_L counts 32 kHz ticks on VDDL and steps the
switched domain through sleep and wake-up. AON_H shifts the controller's signals to 1.2 V,
synchronises SW's clock enable and clamps SW's outputs. SW adds the events of each active window
to a total that eight LURDFF_X1 keep through every sleep, on VVDD from its LUHDR_X4 headers.
doc/block.rst describes the design, the sequence, the port clock and the header count.

| step | command | output |
|---|---|---|
| synthesis, kit Liberty at typ and ours at tt, hierarchy kept per domain | `make block-netlist` | build/block/wakeup.v, wakeup.json, synth_stat.txt, synth_ss_timing.txt |
| header count of SW at ss | `make block-netlist` | build/block/headers.rst |
| netlist checks (domains, AON_L's cell types, library cells used, enable synchroniser) | `make block-sim` | printed |
| testbench on the RTL with supply-aware models of our cells, and on the netlist | `make block-sim` | build/block/rtl_sim.log, netlist_sim.log |

`make` runs the first step after the library, and `make test` the others. Both steps take the
library as built, so that signoff's three block faults rebuild only the block. The block is not
placed and routed yet.

## Where things are

| path | content |
|---|---|
| lumora/layers.py | kit layers read by name from sg13g2.lyp |
| lumora/rules.py, lumora/rulepairs.py | rule table and its pair test against the kit's DRC deck |
| lumora/primitives.py, lumora/template.py | MOS strips, contacts, vias, pins; the row template |
| lumora/cells/ | one layout generator per family (the retention flop is its core in flop.py and its balloon block in balloon.py) |
| lumora/lef.py, lumora/library.py | LEF writer; the build of every cell's views |
| lumora/spice.py, lumora/characterise.py, lumora/flopchar.py | ngspice runs, the characteriser of combinational cells and of the retention flop |
| lumora/energyreport.py | energy per transition beside the nearest kit cell, from both Liberty files |
| lumora/bench.py and lumora/*bench.py | the benches' command line and setting, and one bench per cell |
| lumora/datasheet.py | datasheets from cells.toml, both Liberty files, the layout and the bench figures |
| lumora/liberty.py | Liberty builder, one library per corner from the characterisation JSON, and its reader |
| lumora/verilog.py | Verilog models, supply-aware under `USE_POWER_PINS`, with specify delays from the Liberty |
| lumora/kitdrc.py | the kit's DRC runner and report reader |
| lumora/bench.py, lumora/headerbench.py | bench command lines for signoff; the header_x4 bench of LUHDR_X4 |
| lumora/kitcheck.py | our characteriser's delays on sg13g2_inv_1 and sg13g2_and2_1 against the kit's Liberty |
| lumora/assembly.py, lumora/islands.py | cells placed together for layout tests; well clearance around TVDD islands |
| lumora/stacking.py | our cells across shared rails at every site offset, packed into few rows for the stacked-row DRC test |
| lumora/gridpads.py | the power grid's Metal2 pads on the rails, read from pdngen, and their clearance to a cell's Metal2 |
| lumora/blocknet.py, lumora/headercount.py | the wake-up block's netlist checks and its header count |
| block/ | the wake-up block's RTL, testbench, synthesis script, AON_L's don't-use list, planned floorplan and timing script |
| cells/ | CDL schematics, sizes.toml, cells.toml (pins, functions, related supplies, kind) |
| views/lef/, views/lib/, views/verilog/ | committed LEF, Liberty and Verilog views, refreshed by `make update-views` |
| views/bench/values.csv | bench figures of the last whole sign-off run, refreshed by `make update-bench` |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tests/ | unit tests; cases/ holds inputs we wrote, faults/ the planted faults |
| doc/ | design review table, characterisation method, energy beside the kit (generated), bench methods, datasheets (generated) |
