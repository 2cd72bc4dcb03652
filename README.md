# cedar

An add-on standard-cell library for SKY130 that drops into designs built on
`sky130_fd_sc_hd`: explicit-pulsed flip-flops built on the pulse generator of
Venkatraman, Garg and Khatri (GLSVLSI'08, section 3), re-sized for SKY130, drawn
on the `unithd` site and signed off with the kit's own decks.

## Two commands

On a fresh machine with the tools of "Dependencies" below, `PDK_ROOT` pointing
at the folder that holds the kit and `FLOW_HOME` at OpenROAD-flow-scripts'
`flow/`:

    make -j$(nproc)         # build every cell and every view
    make -j$(nproc) test    # run the checks CI runs; ends with "N passed, N failed"

`bash .ci/run` is what CI runs: it installs the Debian packages of
`.ci/deps` that are absent (`apt-get update` once, then only what is missing:
a second run installs nothing), checks the tools that are not Debian packages
here and stops naming any that is missing, then runs the test command. It needs
nothing in `HOME` (CI runs it with `HOME` an empty folder).

The kit is one variable: `PDK` names it (default `sky130A`) and `PDK_ROOT` is the
folder that holds it; `tech/kit.tcl` alone reads them, and every script asks it
for the kit's files. A kit that is not there (`make lvs PDK=nokit`, or
`PDK_ROOT` an empty folder) and an unknown cell (`make lvs CELL=cedar_nocell`)
stop `make` before any step runs, with a message naming it.

Figures a cell does not yet meet are in one list, `docs/unmet.md`, made by
`make` from the measurements and the goals (`char/goals.tcl`) and printed by
`make test` before its last line. `make release` packs the library for a user
(every cell's LEF, GDS, Verilog and datasheet, the merged Liberty of each
corner, a README) into `build/release/cedar-<VERSION>.tar.gz`, and refuses,
naming the rows, while that list holds a row.

`make` draws each cell in Magic from its Tcl procedure, extracts it with
parasitic R and C, characterises it at the three corners, measures it beside
its kit reference cell, and regenerates the committed views of every cell:

| view | file | made by |
|---|---|---|
| LEF | `cells/<cell>/<cell>.lef` | Magic `lef write` from the layout (`flow/lef.tcl`) |
| Liberty, per corner | `cells/<cell>/<cell>__<corner>.lib` | `char/nldm.tcl` (ngspice) and `views/liberty.tcl` |
| Verilog with `specify` | `cells/<cell>/<cell>.v` | `views/verilog.tcl` from `cells/library.tcl` |
| datasheet | `cells/<cell>/<cell>.md` | `char/measure.tcl` (cell and kit reference), `char/margins.tcl` and `char/report.tcl` |
| figures not yet met | `docs/unmet.md` | `char/unmet.tcl` from the measurements and `char/goals.tcl` |

and, in `build/` (ignored): GDS and `.mag` (`build/<cell>/`), extracted
netlists, the layout picture `build/<cell>/<cell>.png`, the merged Liberty of
each corner `build/lib/cedar__<corner>.lib`, DRC/LVS/STA reports, and the
kit's ngspice models trimmed to the standard-cell devices
(`build/models/sky130.lib`, from `libs.tech/combined`: the same sections and
parameters, read where they lie, 3x faster to load).

`make test` builds what the checks read (`make -k checked`), continuing past a
failing step so that every check reports, then runs `tests/run.tcl` and
`tests/checks/*.tcl`. Every check reads what this run built: `tests/run.tcl`
asks make (`make -n checked`) which targets it would still remake, because
their step or one before it failed, and a check that reads one of them fails
("not built by this run"), so a view a failed generator left as committed is
not "up to date" and a report from an earlier run counts for nothing. Three
planted cases show it (`flow/redrun.tcl`): in a scratch copy, the Verilog
generator, the characteriser at ss_100C_1v60 and the extraction with R and C,
each made to fail, turn the checks that read their outputs red there, while
the same copy with the scripts intact passes them. `tests/README.md` lists
every check, what it reads and, for each planted case, the term it must trip
(made from the checks by `make tests/README.md`; a check keeps it current):

- DRC: Magic `drc(full)` and the kit's KLayout deck (`sky130A_mr.drc`), on the cell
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
- margins (`make margins`, `char/margins.tcl`), after extraction, for every
  cell `cells/library.tcl` gives a pulse, at the three corners and
  ss_n40C_1v60: the pulse's width at the latch (50% crossings of P). A pulse
  counts only when P peaks within 10% of VDD, PB falls within 10% of ground
  and the generator ends it by 3/4 of the clock's active phase after the edge;
  else it failed (collapsed, a runt, or not ended: the clock ended it), width
  0, margin -100%. The latch's minimum write width, by bisection on an ideal
  pulse (the generator overridden: its clock held inactive, ideal sources on P
  and PB with the real pulse's height, trough and edges; a write counts when Q
  is within 10% of the new rail a period later and never left that band); the
  margin (goals: 30% at both ss corners, above 0 at tt and ff, in
  `char/goals.tcl`); the writer's mean current over the keeper's at the start
  of each write; the largest charge a 50 ps current pulse into the kept node X
  holds with the latch closed (bisection). `char/verify_margins.tcl` checks
  every figure with decks and criteria of its own: the recorded write trial
  one bisection step below each bracket (must not write) and above it (must),
  by the stated criterion, a looser one (Q past 50%) and a stricter one (Q
  within 5% of the rail), all reported (right at the bracket the latch is
  metastable a period later); the noise at every corner (the largest charge
  tried, where it held); the pulses' widths, ends, peaks, troughs and verdicts
  and the fights re-measured. One table per cell in its datasheet.
- negative setup at tt for each data edge; views equal to the committed ones;
  the Liberty this run characterised (`build/<cell>/`; the committed `cells/`
  copies must equal it), read by OpenSTA without warnings at each corner. Each
  cell is a pair of flops timed as a user's block would be: the hold delay its
  Liberty asks for (Dmin, the hold requirement less the minimum clock-to-Q at
  the path's slews) is inserted between them as kit `dlygate4sd1_1` cells, and
  its asynchronous pin is released by a `dfxtp_1` synchroniser through the
  removal delay its Liberty asks for; setup, hold, recovery and removal are met
  per cell and data edge, with the delay asked and inserted stated. The tt
  setup is negative for every cell and data edge at the comparison bench's
  transitions and as OpenSTA uses it. One clock-to-Q arc per cell is
  re-simulated by another bench between the table's indexes within 10% of the
  interpolated table, the report naming each arc; LEF well formed, read by
  OpenROAD without warnings, its pins on the layout's shapes and labels; two
  on-grid access points per signal pin (`make pinaccess`, kit cells listed
  beside); no cell equal to a kit cell of its width.
- the block (`make block`): a 204-flop pipelined datapath with every cedar cell,
  placed and routed by OpenROAD-flow-scripts (sky130hd, cedar through
  `ADDITIONAL_LEFS/LIBS/GDS`), routing DRC, Magic and KLayout DRC of the merged
  GDS, netgen LVS against the routed netlist, OpenSTA at tt and ss with the
  routed parasitics. `make sweep` runs the utilisation sweep (not in CI).
- the list of figures not yet met: current, naming every figure a datasheet
  calls missed, each row backed by today's measurement, which misses the goal
  the row states; each kind of goal judged just inside and just past its limit.
  `make release` refuses while the list holds a row; from a list without rows
  it packs every view.
- bad input: `make lvs` with `PDK=nokit`, with `PDK_ROOT` an empty folder and
  with `CELL=cedar_nocell`, each in a scratch copy of the tree, stops with an
  exit code and a message naming the kit (and where it was looked for) or the
  cell (and the cells there are), nothing written in `build/` or `cells/` (both
  listed before and after).
- `HOME`: one step (`make` of a capture bench's report from nothing, in a
  scratch copy of the tree) run with `HOME` a new empty folder gives the normal
  run's extracted netlist and report byte for byte, touches no path under
  `HOME` (strace) and writes nothing outside `build/`.
- the damage suite: each check also runs on a damaged copy in `build/damage/`
  and must fail there (a li1 spacing cut by 0.01 um, a node's only contact
  removed, an inner node cut, cedar_pdff_1 with P1 lengthened to 1 um so that
  the pulse collapses (drawn and described alike, so its LVS matches its own
  CDL, while against the cell's CDL LVS names P1's L; its pulses collapse, its
  margin and its capture fail), a margins result misreporting every figure
  (brackets moved past their limits, widths, ends, peaks, troughs, verdicts,
  fights), the pulse judgement just past each of its limits, D and CLK swapped
  in the CDL and in the netlist, the kit flop's positive setup, a Liberty with
  its delays halved or one table 0.1 point past 10%, a Liberty without its
  constraint arcs, one cell's setup table set for -1 ps of slack (that cell
  alone violated) and its setup at +1 ps and 0, a Verilog model cut short, a
  LEF coordinate changed, a LEF pin moved off its shape, one cell's pin
  shrunk to no or one access point, an unknown site, a kit cell saved under a
  cedar name, goals::figures with min and max swapped, each goal one ulp past
  its limit, and in the block a cedar cell moved onto a kit cell, two wires
  crossed, a cedar cell replaced or kept one time short, one flop short; the
  unmet list with a row dropped or a met figure added; a Makefile without its
  kit or cell guard; a release from a list with a row, a package missing a
  view). Each limit's case just inside passes beside it. A planted case is caught only when its
  check fails for the reason it was planted for: each names a term (the DRC
  rule, the net or property LVS must report, the arc, the pin, the message)
  that the check's reason must match; a crash, a missing or stale report or
  another reason fails the run. One line per fault says caught, missed,
  failed for another reason, or run failure.

One cell or one step: `make drc|lvs|pex|sim|measure|margins|liberty|lef CELL=cedar_pdff_1`.

## Dependencies

Used where they lie; none of their files are copied in. `.ci/deps` is the list
`.ci/run` and the Makefile read; a check keeps this table equal to it.

| name | kind | version | where it comes from |
|---|---|---|---|
| `make` | deb | 4.4.1 | Debian 13 (GNU make) |
| `git` | deb | 2.47 | Debian 13 (the views' committed copies are compared with git) |
| `tcl8.6` | deb | 8.6.16 | Debian 13 (tclsh: every script and bench driver) |
| `python3` | deb | 3.13 | Debian 13 (OpenROAD-flow-scripts' helper scripts) |
| `time` | deb | 1.9 | Debian 13 (OpenROAD-flow-scripts times each step with /usr/bin/time) |
| `gzip` | deb | 1.13 | Debian 13 (make release) |
| `strace` | deb | 6.13 | Debian 13 (the check that nothing reads or writes HOME) |
| `magic` | tool | 8.3.629 | Magic VLSI, built from its source release; /usr/local/bin on the chip image |
| `netgen` | tool | 1.5.321 | Netgen, built from its source release; /usr/local/bin on the chip image |
| `klayout` | tool | 0.30.8 | KLayout, built from its source release; /usr/local/bin on the chip image |
| `ngspice` | tool | 45 | ngspice, built from its source release; /usr/local/bin on the chip image |
| `openroad` | tool | 26Q2 | OpenROAD, built from its source release; /usr/local/bin on the chip image |
| `sta` | tool | 3.1.0 | OpenSTA, built with OpenROAD; /usr/local/bin on the chip image |
| `yosys` | tool | 0.69 | Yosys with read_slang, built from its source release; /usr/local/bin on the chip image |
| `iverilog` | tool | 13.0 | Icarus Verilog (iverilog and vvp), built from its source release; /usr/local/bin on the chip image |
| `vvp` | tool | 13.0 | Icarus Verilog's runtime, installed with iverilog |
| `FLOW_HOME` | dir | 26Q2 | OpenROAD-flow-scripts' flow/ folder (sky130hd platform); /opt/orfs/flow on the chip image |
| `PDK_ROOT` | dir | sky130A | the folder holding the SKY130 kit named by PDK (open_pdks build with sky130_fd_sc_hd); /opt/pdk on the chip image |

`deb`: a Debian package, installed by `.ci/run` when absent. `tool`: no Debian
package on this kind of machine (the chip image has them in `/usr/local/bin`);
`.ci/run` and `make` stop naming a missing one. `dir`: a folder named by an
environment variable. Nothing is read from `HOME`: each ngspice run has its
own folder with its own `.spiceinit`, Magic gets the kit's start-up file with
`-rcfile`, OpenROAD and OpenSTA run with `-no_init`.

Benches run `CEDAR_JOBS` ngspice processes at once (default: the number of
cores). Setup, hold, recovery, removal and pulse-width searches run as tasks,
each driving one ngspice session through a pipe (the circuit loaded once, a
source altered per trial).

## Time

Measured on this project's machine (x86-64, 8 cores) on 2026-12-17, on clean
clones, each restricted to two cores with `HOME` an empty folder (`env
HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`), one run at a time: this
main took 4353 s (72.5 min), `503 passed, 0 failed`, `HOME` still empty and
the work tree clean after; the same on six cores (`taskset -c 2-7`) 1528 s
(25.5 min). The main before issue 30 (e171188), on the same machine the same
day, took 4246 s (70.8 min), `418 passed, 0 failed`, where it had measured
2887 s (48.1 min) on an earlier day: the machine ran about 1.5 times slower
(a characterisation of `cedar_pdff_1` at tt alone on one core took 162 CPU
seconds; issue 17 records 73-76 on an earlier day). **Both are over the
60-minute limit on two cores**: the
characterisation is about half the CPU time (issue 17 is to make it several
times cheaper); the checks of issue 30 (the independent margins verifier, the
planted STA and re-simulation cases, the three made-to-fail runs) add 107 s.

Characterisation time per cell and corner in the 2-core run (two
characterisations and other benches sharing the two cores), seconds:

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| cedar_pdff_1 | 203 | 170 | 148 |
| cedar_pdff_2 | 178 | 257 | 235 |
| cedar_pdff_4 | 278 | 293 | 253 |
| cedar_pdffn_1 | 174 | 177 | 158 |
| cedar_pdffr_1 | 320 | 334 | 307 |
| cedar_pdffs_1 | 327 | 376 | 314 |

Stage by stage (`taskset -c 2,3 tests/stages.sh`, each stage after the other,
each running its own steps on both cores), measured on e171188 on the earlier
day: layout 2 s, drc 53, lvs 2, pex 2, sim 76, measure (characterisation and
kit reference benches) 1543, margins 459, liberty, lef and pin access 4,
damage 107, the rest of `make test` (datasheets, unmet list, block, checks)
623; total 2871 s.

## Layout of the repository

| path | what |
|---|---|
| `cells/library.tcl` | what each cell is: kind, pins, kit reference, max output load; for a pulsed cell its pulse nets, kept node and fighting devices |
| `cells/<cell>/<cell>.cdl` | hand-written schematic, the LVS reference, with the sizing rationale |
| `cells/<cell>/<cell>.tcl` | the Magic drawing of the cell |
| `tech/rules.tcl` | the design rules and grid the layout library uses |
| `layout/lib.tcl` | shared geometry: frame, rails, implant and HVTP bands, device chains, contacts, wires, pins |
| `char/corners.tcl` | the corner table, and the kit corners the goals probe |
| `char/goals.tcl` | the goals each cell is judged by; `docs/unmet.md` lists the ones missed |
| `tech/kit.tcl` | the process kit: `PDK` and `PDK_ROOT`, read here alone |
| `.ci/run`, `.ci/deps` | CI's entry point and the list of dependencies |
| `VERSION` | the version `make release` packs |
| `flow/` | build, DRC, LVS, extraction, LEF, test arrays, kit reference cells, checks; `flow/block/` the block |
| `char/` | ngspice driver, models, flop benches, characterisation, margins, capture test, datasheet |
| `views/` | Verilog and Liberty writers |
| `mk/` | Make fragments: LEF, Liberty, pin access, damage, look-alike check, block, unmet list and release, bad-input guards, HOME |
| `tests/run.tcl`, `tests/checks/` | the checks; `tests/cases/` the planted faults and the block's RTL; `tests/README.md` the listing of every check |

## Cells

| cell | kit reference | what |
|---|---|---|
| `cedar_pdff_1` | dfxtp_1 | rising edge, drive 1 |
| `cedar_pdff_2` | dfxtp_2 | rising edge, drive 2 |
| `cedar_pdff_4` | dfxtp_4 | rising edge, drive 4 |
| `cedar_pdffr_1` | dfrtp_1 | rising edge, asynchronous active-low reset |
| `cedar_pdffs_1` | dfstp_1 | rising edge, asynchronous active-low set |
| `cedar_pdffn_1` | dfrtn_1 | falling edge |

Each datasheet (`cells/<cell>/<cell>.md`) has the figures per corner as ratios
against its kit reference measured in the same run, and its targets; the ones
not yet met are rows of `docs/unmet.md`. Every cell is clean in Magic
`drc(full)` and the kit's KLayout deck between taps and in the abutment array,
matches its CDL in netgen, captures random data after extraction at tt and ss
as its Verilog model does, and routes in the block. The block needs hold
buffers: the pulse is open after the edge, so each cell's Dmin (hold less the
shortest clock-to-Q) is above zero, a row of `docs/unmet.md` per cell. `make
sweep` writes the utilisation sweep to `build/block/block.md`.
