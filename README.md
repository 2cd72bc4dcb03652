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

`make` draws each cell in Magic from its Tcl procedure, extracts it, measures it
and the kit's reference cell after extraction at the three corners, and
regenerates the committed views: `cells/<cell>/<cell>.v` (Verilog with `specify`)
and `cells/<cell>/<cell>.md` (the measured comparison). Everything else goes to
`build/` (ignored): GDS, `.mag`, extracted netlists, DRC and LVS reports,
simulation results.

`make test` builds what the checks read, continuing past a failing step so that
every check reports, then runs `tests/run.tcl`: DRC (Magic `drc(full)` and the
kit's KLayout deck, between taps and in an abutment array), LVS (netgen, judged
from its JSON), capture of random data after extraction against the Verilog
model at tt and ss, negative setup, and up-to-date views. Each check also runs
on a damaged copy (a li1 spacing cut by 0.01 um, D and CLK swapped in the CDL and
in the netlist, the kit flop's positive setup) and must fail there.

One cell or one step: `make drc|lvs|pex|sim|measure CELL=cedar_pdff_1`.

## Tools

Used where they lie; none of their files are copied in. Versions used:

| tool | version | used for |
|---|---|---|
| Magic | 8.3.629 | drawing, DRC (`drc(full)`), extraction with R and C |
| netgen | 1.5.321 | LVS against the hand-written CDL |
| KLayout | 0.30.8 | the kit's DRC deck `sky130A_mr.drc`, layout pictures |
| ngspice | 45 | benches, with `libs.tech/combined/sky130.lib.spice` |
| Icarus Verilog | 13.0 | the Verilog models |
| tclsh | 8.6 | every script and bench driver |
| GNU make | 4.4 | the build |

The process kit is `sky130A` under `$PDK_ROOT` (open_pdks). A missing
`PDK_ROOT` or kit stops the build with a message naming it.

## Layout of the repository

| path | what |
|---|---|
| `cells/library.tcl` | what each cell is: kind, pins, the kit cell it is measured against |
| `cells/<cell>/<cell>.cdl` | hand-written schematic, the LVS reference, with the sizing rationale |
| `cells/<cell>/<cell>.tcl` | the Magic drawing of the cell |
| `cells/<cell>/<cell>.v`, `.md` | generated views, committed |
| `tech/rules.tcl` | the design rules and grid the layout library uses |
| `layout/lib.tcl` | shared geometry: frame and rails, device chains, contacts, wires, pins |
| `flow/` | build, DRC (Magic, KLayout), LVS, extraction, test arrays, kit reference cells |
| `char/corners.tcl` | the corner table |
| `char/` | ngspice driver, flop benches, measurement, capture test, comparison report |
| `views/` | view generators |
| `tests/run.tcl`, `tests/cases/` | the checks and the planted faults they must catch |

## Cells

| cell | what | state |
|---|---|---|
| `cedar_pdff_1` | pulsed D flip-flop, rising edge, drive 1 (17 sites) | DRC/LVS clean, measured; see `cells/cedar_pdff_1/cedar_pdff_1.md` |
