# cedar

An add-on standard-cell library for SKY130 that drops into designs built on
`sky130_fd_sc_hd`: explicit-pulsed flip-flops built on the pulse generator of
Venkatraman, Garg and Khatri (GLSVLSI'08, section 3), re-sized for SKY130, drawn
on the `unithd` site and signed off with the kit's own decks.

## Two commands

On a fresh machine with the tools below and `PDK_ROOT` pointing at the folder
that holds `sky130A`:

    make -j$(nproc)         # build every cell and every view
    make -j$(nproc) test    # run the checks CI runs; ends with "N passed, N failed"

`make` draws each cell in Magic from its Tcl procedure, extracts it with
parasitic R and C, characterises it at the three corners and measures it beside
the kit's reference cell, and regenerates the committed views of every cell:

| view | file | made by |
|---|---|---|
| LEF | `cells/<cell>/<cell>.lef` | Magic `lef write` from the layout (`flow/lef.tcl`) |
| Liberty, per corner | `cells/<cell>/<cell>__<corner>.lib` | `char/nldm.tcl` (ngspice) and `views/liberty.tcl` |
| Verilog with `specify` | `cells/<cell>/<cell>.v` | `views/verilog.tcl` from `cells/library.tcl` |
| datasheet | `cells/<cell>/<cell>.md` | `char/measure.tcl` (cell and kit reference) and `char/report.tcl` |

and, in `build/` (ignored): GDS and `.mag` (`build/<cell>/`), extracted
netlists, the layout picture `build/<cell>/<cell>.png`, the merged Liberty of
each corner `build/lib/cedar__<corner>.lib`, DRC/LVS/STA reports.

`make test` builds what the checks read, continuing past a failing step so
that every check reports, then runs `tests/run.tcl` and `tests/checks/*.tcl`:

- DRC: Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc`, on the cell
  between two `tapvpwrvgnd_1` and in an abutment array (the cell next to itself,
  `inv_1` and `dfxtp_1` on both sides, a row and a mirrored row sharing VPWR,
  taps in the rows).
- LVS: netgen against the hand-written CDL, judged from netgen's JSON (bad nets,
  bad elements, property errors, device and pin lists), not its summary line.
- capture of 40 random bits after extraction at tt and ss, against the Verilog
  model in Icarus with the same stimulus.
- negative setup at tt; views equal to the committed ones; Liberty read by
  OpenSTA without warnings with a timed path through each cell and a setup check
  using the negative setup; one arc per cell re-simulated within 10% of its table;
  LEF well formed, read by OpenROAD without warnings, its pins on the layout's
  shapes and labels; two on-grid access points per signal pin (`make pinaccess`,
  kit cells listed beside); no cell equal to a kit cell of its width.
- the damage suite: each check also runs on a damaged copy in `build/damage/`
  and must fail there (a li1 spacing cut by 0.01 um, a node's only contact removed,
  an inner node cut, D and CLK swapped in the CDL and in the netlist, the kit
  flop's positive setup, a Liberty with its delays halved, a LEF pin moved off
  its shape, a LEF pin shrunk, an unknown site, a kit cell saved under a cedar
  name). One line per fault says caught or missed.

One cell or one step: `make drc|lvs|pex|sim|measure|liberty|lef CELL=cedar_pdff_1`.

## Tools

Used where they lie; none of their files are copied in. Versions used:

| tool | version | used for |
|---|---|---|
| Magic | 8.3.629 | drawing, DRC (`drc(full)`), extraction with R and C, LEF |
| netgen | 1.5.321 | LVS against the hand-written CDL |
| KLayout | 0.30.8 | the kit's DRC deck, layout pictures, the look-alike XOR |
| ngspice | 45 | benches, with `libs.tech/combined/sky130.lib.spice` |
| OpenSTA | 3.1.0 | reading the Liberty |
| OpenROAD | 26Q2 | reading the LEF |
| Icarus Verilog | 13.0 | the Verilog models |
| tclsh | 8.6 | every script and bench driver |
| GNU make | 4.4 | the build |

The process kit is `sky130A` under `$PDK_ROOT` (open_pdks). A missing
`PDK_ROOT` or kit stops the build with a message naming it. Benches run
`CEDAR_JOBS` ngspice processes at once (default: the number of cores).

## Time

Measured on 2 cores (`taskset -c 0,1`) for the one cell there is now, per
corner: extraction seconds; comparison bench (`char/measure.tcl`) about 1.5 min
for cedar_pdff_1 and 2 min for dfxtp_1; full Liberty characterisation
(`char/nldm.tcl`) 4.6 min at tt. The whole `make test` on a clean clone: see
the closing notes of the issue that last measured it.

## Layout of the repository

| path | what |
|---|---|
| `cells/library.tcl` | what each cell is: kind, pins, kit reference, max output load |
| `cells/<cell>/<cell>.cdl` | hand-written schematic, the LVS reference, with the sizing rationale |
| `cells/<cell>/<cell>.tcl` | the Magic drawing of the cell |
| `tech/rules.tcl` | the design rules and grid the layout library uses |
| `layout/lib.tcl` | shared geometry: frame and rails, device chains, contacts, wires, pins |
| `char/corners.tcl` | the corner table |
| `flow/` | build, DRC, LVS, extraction, LEF, test arrays, kit reference cells, checks |
| `char/` | ngspice driver, flop benches, characterisation, capture test, datasheet |
| `views/` | Verilog and Liberty writers |
| `mk/` | Make fragments: LEF, Liberty, pin access, damage, look-alike check |
| `tests/run.tcl`, `tests/checks/` | the checks; `tests/cases/` the planted faults |

## Cells

| cell | what | state |
|---|---|---|
| `cedar_pdff_1` | pulsed D flip-flop, rising edge, drive 1, 17 sites | DRC/LVS clean, characterised; Tsu+Tcq 0.43x dfxtp_1's; area 1.06x and idle clock energy 3.3x dfxtp_1's (targets missed); output load limited to 50 fF — see `cells/cedar_pdff_1/cedar_pdff_1.md` and its CDL |
