# cedar

An add-on standard-cell library for SKY130 that drops into designs built on
`sky130_fd_sc_hd`: explicit-pulsed flip-flops built on the pulse generator of
Venkatraman, Garg and Khatri (GLSVLSI'08, section 3), re-sized for SKY130, drawn
on the `unithd` site and signed off with the kit's own decks.

## Two commands

On a fresh machine with the tools below and `PDK_ROOT` pointing at the folder
that holds `sky130A` (and `FLOW_HOME` at OpenROAD-flow-scripts' `flow/`):

    make -j$(nproc)         # build every cell and every view
    make -j$(nproc) test    # run the checks CI runs; ends with "N passed, N failed"

`make` draws each cell in Magic from its Tcl procedure, extracts it with
parasitic R and C, characterises it at the three corners, measures it beside
its kit reference cell, and regenerates the committed views of every cell:

| view | file | made by |
|---|---|---|
| LEF | `cells/<cell>/<cell>.lef` | Magic `lef write` from the layout (`flow/lef.tcl`) |
| Liberty, per corner | `cells/<cell>/<cell>__<corner>.lib` | `char/nldm.tcl` (ngspice) and `views/liberty.tcl` |
| Verilog with `specify` | `cells/<cell>/<cell>.v` | `views/verilog.tcl` from `cells/library.tcl` |
| datasheet | `cells/<cell>/<cell>.md` | `char/measure.tcl` (cell and kit reference) and `char/report.tcl` |

and, in `build/` (ignored): GDS and `.mag` (`build/<cell>/`), extracted
netlists, the layout picture `build/<cell>/<cell>.png`, the merged Liberty of
each corner `build/lib/cedar__<corner>.lib`, DRC/LVS/STA reports, and the
kit's ngspice models trimmed to the standard-cell devices
(`build/models/sky130.lib`, from `libs.tech/combined`: the same sections and
parameters, read where they lie, 3x faster to load).

`make test` builds what the checks read, continuing past a failing step so
that every check reports, then runs `tests/run.tcl` and `tests/checks/*.tcl`:

- DRC: Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc`, on the cell
  between two `tapvpwrvgnd_1` and in an abutment array (the cell next to itself,
  `inv_1` and `dfxtp_1` on both sides, mirrored rows above and below sharing
  VPWR and VGND in other orders, taps in the rows; kit cells from the kit GDS,
  written without Magic's hierarchical fix-ups, as a DEF-to-GDS merge gives).
- LVS: netgen against the hand-written CDL, judged from netgen's JSON (bad nets,
  bad elements, property errors, device and pin lists), not its summary line.
- capture of 40 random bits after extraction at tt and ss, and at the cell's
  max_capacitance at every corner, against the Verilog model in Icarus with the
  same stimulus; for a cell with an asynchronous reset or set, the pin is
  asserted and released in both clock phases, once during a pulse.
- negative setup at tt; views equal to the committed ones; Liberty read by
  OpenSTA without warnings with a timed path through each cell, a setup check
  using the negative setup, and recovery and removal checks of the
  asynchronous pins; one clock-to-Q arc per cell re-simulated by another bench
  between the table's indexes within 10% of the interpolated table; LEF well
  formed, read by OpenROAD without warnings, its pins on the layout's shapes and
  labels; two on-grid access points per signal pin (`make pinaccess`, kit cells
  listed beside); no cell equal to a kit cell of its width.
- the block (`make block`): a 204-flop pipelined datapath with every cedar cell,
  placed and routed by OpenROAD-flow-scripts (sky130hd, cedar through
  `ADDITIONAL_LEFS/LIBS/GDS`), routing DRC, Magic and KLayout DRC of the merged
  GDS, netgen LVS against the routed netlist, OpenSTA at tt and ss with the
  routed parasitics. `make sweep` runs the utilisation sweep (not in CI).
- the damage suite: each check also runs on a damaged copy in `build/damage/`
  and must fail there (a li1 spacing cut by 0.01 um, a node's only contact
  removed, an inner node cut, D and CLK swapped in the CDL and in the netlist,
  the kit flop's positive setup, a Liberty with its delays halved, a Liberty
  without its constraint arcs, a Verilog model cut short, a LEF coordinate
  changed, a LEF pin moved off its shape, a LEF pin shrunk, an unknown site, a
  kit cell saved under a cedar name, and in the block a cedar cell moved onto a
  kit cell, two wires crossed, a cedar cell replaced). One line per fault says
  caught or missed.

One cell or one step: `make drc|lvs|pex|sim|measure|liberty|lef CELL=cedar_pdff_1`.

## Tools

Used where they lie; none of their files are copied in. On this project's
machines they are all on `PATH` and the kit is at `/opt/pdk`; `make` stops
with a message naming whatever is missing (`PDK_ROOT`, the kit, `FLOW_HOME`,
a tool). Versions used:

| tool | version | used for |
|---|---|---|
| Magic | 8.3.629 | drawing, DRC (`drc(full)`), extraction with R and C, LEF, GDS merge |
| netgen | 1.5.321 | LVS against the hand-written CDL and of the block |
| KLayout | 0.30.8 | the kit's DRC deck, layout pictures, the look-alike XOR |
| ngspice | 45 | benches (KLU solver), with `libs.tech/combined` models |
| OpenSTA | 3.1.0 | reading the Liberty, block sign-off |
| OpenROAD / ORFS | 26Q2 | reading the LEF, placing and routing the block |
| Yosys | 0.69 | synthesis of the block (through ORFS) |
| Icarus Verilog | 13.0 | the Verilog models |
| tclsh | 8.6 | every script and bench driver |
| GNU make | 4.4 | the build |

Benches run `CEDAR_JOBS` ngspice processes at once (default: the number of
cores). Setup, hold, recovery, removal and pulse-width searches run as tasks,
each driving one ngspice session through a pipe (the circuit loaded once, a
source altered per trial).

## Time

Measured on this project's machine (x86-64, 8 cores) on a clean clone of main,
restricted to two cores: `taskset -c 0,1 tests/stages.sh` (each stage after the
other, each running its own steps on both cores; `make test` alone overlaps them).

| stage | what | seconds |
|---|---|---:|
| layout | Magic drawing of 6 cells, kit cells read from the kit GDS | 2 |
| drc | Magic and KLayout DRC, cell between taps and abutment array | 76 |
| lvs | extraction and netgen | 2 |
| pex | extraction with R and C | 2 |
| sim | capture tests at tt and ss, at max_capacitance at three corners | 100 |
| measure | characterisation (18 cell-corners) and kit reference benches, datasheets | 2206 |
| liberty, lef, pinaccess | writers, OpenSTA and OpenROAD reads, pin access | 4 |
| damage | planted faults | 92 |
| rest of `make test` | block (ORFS, merged GDS DRC/LVS/STA), re-simulation, look-alike XOR, checks | 791 |
| total | `264 passed, 0 failed` | 3275 (54.6 min) |

Characterisation time per cell and corner in that run (two characterisations
sharing the two cores, each at about half speed), seconds:

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| cedar_pdff_1 | 163 | 190 | 134 |
| cedar_pdff_2 | 225 | 224 | 208 |
| cedar_pdff_4 | 238 | 255 | 265 |
| cedar_pdffn_1 | 169 | 160 | 134 |
| cedar_pdffr_1 | 335 | 370 | 256 |
| cedar_pdffs_1 | 295 | 328 | 285 |

One flop at one corner alone on two cores (`taskset -c 4,5 tclsh char/nldm.tcl
...`): cedar_pdff_1 at tt 90 s; the slowest, cedar_pdffs_1 at ss, 213 s. The
characterisation is two thirds of the CI time; the margin to the 60-minute limit
on two cores is about 5 minutes.

## Layout of the repository

| path | what |
|---|---|
| `cells/library.tcl` | what each cell is: kind, pins, kit reference, max output load |
| `cells/<cell>/<cell>.cdl` | hand-written schematic, the LVS reference, with the sizing rationale |
| `cells/<cell>/<cell>.tcl` | the Magic drawing of the cell |
| `tech/rules.tcl` | the design rules and grid the layout library uses |
| `layout/lib.tcl` | shared geometry: frame, rails, implant and HVTP bands, device chains, contacts, wires, pins |
| `char/corners.tcl` | the corner table |
| `flow/` | build, DRC, LVS, extraction, LEF, test arrays, kit reference cells, checks; `flow/block/` the block |
| `char/` | ngspice driver, models, flop benches, characterisation, capture test, datasheet |
| `views/` | Verilog and Liberty writers |
| `mk/` | Make fragments: LEF, Liberty, pin access, damage, look-alike check, block |
| `tests/run.tcl`, `tests/checks/` | the checks; `tests/cases/` the planted faults and the block's RTL |

## Cells

Figures are ratios against the kit cell measured in the same run (each
datasheet has them per corner); "missed" targets are reported, not hidden.

| cell | kit reference | sites | Tsu+Tcq tt | Tsu+Tcq ss | area | clock energy, D idle, tt | max load on Q |
|---|---|---:|---:|---:|---:|---:|---:|
| `cedar_pdff_1` | dfxtp_1 | 17 | 0.45 | 0.43 | 1.06 (missed) | 3.53 (missed) | 50 fF |
| `cedar_pdff_2` | dfxtp_2 | 18 | 0.41 | 0.41 | 1.06 (missed) | 3.57 | 140 fF |
| `cedar_pdff_4` | dfxtp_4 | 20 | 0.44 | 0.45 | 1.05 (missed) | 3.76 | 260 fF |
| `cedar_pdffr_1` | dfrtp_1 | 20 | 0.42 | 0.40 | 1.00 | 3.60 | 50 fF |
| `cedar_pdffs_1` | dfstp_1 | 21 | 0.41 | 0.42 | 1.00 | 3.48 | 50 fF |
| `cedar_pdffn_1` | dfrtn_1 | 16 | 0.37 | 0.34 | 0.80 | 2.46 | 50 fF |

Every cell is clean in Magic `drc(full)` and the kit's KLayout deck between taps
and in the abutment array, matches its CDL in netgen, captures random data after
extraction at tt and ss as its Verilog model does, and routes in the block.
Tsu+Tcq is at most 0.45x the kit cell's at tt and ss (target 0.60); setup is
negative at every corner. Where cedar pays: hold is 0.3-0.9 ns (the pulse is
open after the edge; the block needs hold buffers, see `docs/block.md`), the
clock costs 2.5-3.8x the kit cell's energy per idle cycle, the clock pin is 8-9 fF
against the kit's ~2 fF, and `cedar_pdff_2/4` drive less load than
`dfxtp_2/4` (max 0.14 / 0.26 pF against the kit Liberty's 0.30 / 0.55 pF).
`cedar_pdff_1/2/4` do not capture at ss, -40 C, 1.60 V (not a library corner):
the pulse then spans the whole clock phase.
