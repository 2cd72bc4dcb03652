# cedar_pdffs_1

explicit-pulsed D flip-flop, rising edge, asynchronous active-low set, drive 1.

| pin | direction | function |
|---|---|---|
| CLK | input | clock; captures on the rising edge |
| D | input | data |
| SET_B | input | asynchronous, active low: sets Q (Q=1) whatever CLK does |
| Q | output | Q = D at the last rising edge of CLK |
| VPWR, VGND | supply | met1 rails, 0.48 um, on the row edges |
| VPB, VNB | bulk | nwell, pwell |

Footprint 9.66 x 2.72 um
(21 unithd sites); largest load on Q: 50.0 fF
(the Liberty's max_capacitance). Views: `cedar_pdffs_1.cdl`, `cedar_pdffs_1.tcl` (drawing),
`cedar_pdffs_1.lef`, `cedar_pdffs_1__<corner>.lib`, `cedar_pdffs_1.v`. Layout: `build/cedar_pdffs_1/cedar_pdffs_1.png`, made by `make`.

Measured beside sky130_fd_sc_hd__dfstp_1 in the same run: both extracted by Magic
with parasitic R and C from their layouts (the kit cell from the kit's GDS), same
models (libs.tech/combined), same bench: input transition 60 ps (10-90%), load
5 fF, setup and hold by search to a 10% Tcq push-out (recovery likewise; removal: the edge leaves Q as SET_B set it).

## tt_025C_1v80

| | cedar_pdffs_1 | dfstp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 382 | 496 | 0.77 |
| setup, worst of D rise/fall (ps) | -143 | 86 | - |
| hold, worst of D rise/fall (ps) | 469 | -12 | - |
| Tsu + Tcq, worst data edge (ps) | 228 | 553 | 0.41 |
| Dmin = Th - Tcq (ps) | 98 | -391 | - |
| recovery, SET_B release to the edge (ps) | -306 | -127 | - |
| removal, the edge to SET_B release (ps) | 616 | 147 | - |
| SET_B fall to Q (ps) | 62 | 338 | 0.18 |
| energy/cycle, D toggling (fJ) | 154.1 | 87.6 | 1.76 |
| energy/cycle, D idle (fJ) | 125.8 | 36.1 | 3.48 |
| leakage, mean of 4 states (nW) | 0.09 | 0.10 | 0.89 |
| area (um2) | 26.28 | 26.28 | 1.00 |

## ss_100C_1v60

| | cedar_pdffs_1 | dfstp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 616 | 848 | 0.73 |
| setup, worst of D rise/fall (ps) | -209 | 161 | - |
| hold, worst of D rise/fall (ps) | 714 | -11 | - |
| Tsu + Tcq, worst data edge (ps) | 407 | 961 | 0.42 |
| Dmin = Th - Tcq (ps) | 108 | -616 | - |
| recovery, SET_B release to the edge (ps) | -505 | -203 | - |
| removal, the edge to SET_B release (ps) | 937 | 240 | - |
| SET_B fall to Q (ps) | 80 | 567 | 0.14 |
| energy/cycle, D toggling (fJ) | 119.7 | 69.0 | 1.73 |
| energy/cycle, D idle (fJ) | 95.9 | 28.6 | 3.35 |
| leakage, mean of 4 states (nW) | 0.10 | 0.10 | 0.99 |
| area (um2) | 26.28 | 26.28 | 1.00 |

## ff_n40C_1v95

| | cedar_pdffs_1 | dfstp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 279 | 344 | 0.81 |
| setup, worst of D rise/fall (ps) | -96 | 66 | - |
| hold, worst of D rise/fall (ps) | 393 | -20 | - |
| Tsu + Tcq, worst data edge (ps) | 155 | 380 | 0.41 |
| Dmin = Th - Tcq (ps) | 142 | -287 | - |
| recovery, SET_B release to the edge (ps) | -205 | -89 | - |
| removal, the edge to SET_B release (ps) | 525 | 102 | - |
| SET_B fall to Q (ps) | 55 | 243 | 0.23 |
| energy/cycle, D toggling (fJ) | 196.6 | 102.8 | 1.91 |
| energy/cycle, D idle (fJ) | 168.2 | 42.0 | 4.00 |
| leakage, mean of 4 states (nW) | 0.11 | 0.13 | 0.83 |
| area (um2) | 26.28 | 26.28 | 1.00 |

## Margins

After extraction. Pulse: the width of P at the latch between its 50% crossings
(the real generator, the bench's clock), the narrower of the writes of Q=1 and
Q=0. A pulse counts only when P peaks within 10% of VDD, PB falls within
10% of ground and the generator ends it by 0.75 of the clock's active
phase after the edge; else it failed (collapsed, a runt, or not ended: the clock
ended it), width 0, margin -100%. Minimum write width: the narrowest ideal pulse
that writes both values, by bisection; the generator is overridden (its clock
held inactive, ideal sources on P and PB with the real pulse's height,
trough and edges); a write counts when Q is within 10% of the new rail a period
later and never left that band. Margin: pulse / minimum write width - 1. Fight:
the writer's mean current over the keeper's, from the writer turning on to X
crossing 50% ("helps": the keeper, fed from the pulse nets, carries the write's
way). Noise: the largest charge a 50 ps current pulse into X holds with the
latch closed, the lesser of Q=0 and Q=1 (Q never crosses 50%). Each figure is
checked by char/verify_margins.tcl with decks and criteria of its own.

| corner | pulse (ps) | pulse, Q=1 / Q=0 | minimum write width (ps) | margin | fight, writing Q=1 | fight, writing Q=0 | noise charge held (fC) |
|---|---:|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 401 | counts / counts | 267 | +50% | helps | 1.31 | 11.51 |
| ss_100C_1v60 | 640 | counts / counts | 488 | +31% | helps | 1.45 | 10.20 |
| ff_n40C_1v95 | 336 | counts / counts | 159 | +111% | helps | 1.32 | 12.69 |
| ss_n40C_1v60 | 0 | not ended / not ended | 588 | -100% | helps | 0.95 | 10.07 |

## Targets

- Tsu+Tcq at tt_025C_1v80: 0.41 x (228 against 553 ps) (goal <= 0.60 x dfstp_1's): met
- Tsu+Tcq at ss_100C_1v60: 0.42 x (407 against 961 ps) (goal <= 0.60 x dfstp_1's): met
- area: 1.00 x (26.28 against 26.28 um2) (goal <= 1.00 x dfstp_1's): met
- energy per cycle, D idle, at tt_025C_1v80: 3.48 x (125.8 against 36.1 fJ) (goal <= 1.00 x dfstp_1's): **missed** (docs/unmet.md)
- setup at tt_025C_1v80: -143 ps (goal < 0 ps): met
- Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80: 98 ps (dfstp_1: -391 ps) (goal <= 0 ps (a flop feeds another with no delay between, as dfstp_1 does)): **missed** (docs/unmet.md)
- largest load on the output: 50 fF (max_capacitance, captures held at every corner) (goal >= 168 fF (dfstp_1's max_capacitance, kit Liberty tt_025C_1v80)): **missed** (docs/unmet.md)
- write margin at tt_025C_1v80: +50% (pulse 401 ps, minimum write width 267 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ff_n40C_1v95: +111% (pulse 336 ps, minimum write width 159 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ss_100C_1v60: +31% (pulse 640 ps, minimum write width 488 ps) (goal >= +30% (pulse width / minimum write width - 1)): met
- write margin at ss_n40C_1v60: -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 588 ps) (goal >= +30% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- capture at ss_n40C_1v60: not captured (Q differs from the Verilog model) (goal 40 random bits captured after extraction): **missed** (docs/unmet.md)
