# cedar_pdffn_1

explicit-pulsed D flip-flop, falling edge, drive 1.

| pin | direction | function |
|---|---|---|
| CLK_N | input | clock; captures on the falling edge |
| D | input | data |
| Q | output | Q = D at the last falling edge of CLK_N |
| VPWR, VGND | supply | met1 rails, 0.48 um, on the row edges |
| VPB, VNB | bulk | nwell, pwell |

Footprint 7.36 x 2.72 um
(16 unithd sites); largest load on Q: 50.0 fF
(the Liberty's max_capacitance). Views: `cedar_pdffn_1.cdl`, `cedar_pdffn_1.tcl` (drawing),
`cedar_pdffn_1.lef`, `cedar_pdffn_1__<corner>.lib`, `cedar_pdffn_1.v`. Layout: `build/cedar_pdffn_1/cedar_pdffn_1.png`, made by `make`.

Measured beside sky130_fd_sc_hd__dfrtn_1 in the same run: both extracted by Magic
with parasitic R and C from their layouts (the kit cell from the kit's GDS), same
models (libs.tech/combined), same bench: input transition 60 ps (10-90%), load
5 fF, setup and hold by search to a 10% Tcq push-out.
dfrtn_1's RESET_B is held inactive (high) throughout.

## tt_025C_1v80

| | cedar_pdffn_1 | dfrtn_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 440 | 432 | 1.02 |
| setup, worst of D rise/fall (ps) | -192 | 163 | - |
| hold, worst of D rise/fall (ps) | 445 | 86 | - |
| Tsu + Tcq, worst data edge (ps) | 196 | 534 | 0.37 |
| Dmin = Th - Tcq (ps) | 57 | -285 | - |
| energy/cycle, D toggling (fJ) | 109.9 | 81.3 | 1.35 |
| energy/cycle, D idle (fJ) | 89.8 | 36.6 | 2.46 |
| leakage, mean of 4 states (nW) | 0.04 | 0.09 | 0.51 |
| area (um2) | 20.02 | 25.02 | 0.80 |

## ss_100C_1v60

| | cedar_pdffn_1 | dfrtn_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 698 | 700 | 1.00 |
| setup, worst of D rise/fall (ps) | -294 | 310 | - |
| hold, worst of D rise/fall (ps) | 717 | 113 | - |
| Tsu + Tcq, worst data edge (ps) | 309 | 919 | 0.34 |
| Dmin = Th - Tcq (ps) | 115 | -496 | - |
| energy/cycle, D toggling (fJ) | 89.4 | 63.7 | 1.40 |
| energy/cycle, D idle (fJ) | 73.5 | 28.9 | 2.54 |
| leakage, mean of 4 states (nW) | 0.06 | 0.09 | 0.60 |
| area (um2) | 20.02 | 25.02 | 0.80 |

## ff_n40C_1v95

| | cedar_pdffn_1 | dfrtn_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 319 | 313 | 1.02 |
| setup, worst of D rise/fall (ps) | -145 | 96 | - |
| hold, worst of D rise/fall (ps) | 300 | 63 | - |
| Tsu + Tcq, worst data edge (ps) | 149 | 357 | 0.42 |
| Dmin = Th - Tcq (ps) | 6 | -199 | - |
| energy/cycle, D toggling (fJ) | 124.3 | 95.7 | 1.30 |
| energy/cycle, D idle (fJ) | 100.9 | 42.7 | 2.36 |
| leakage, mean of 4 states (nW) | 0.06 | 0.13 | 0.45 |
| area (um2) | 20.02 | 25.02 | 0.80 |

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
| tt_025C_1v80 | 0 | counts / runt | 161 | -100% | helps | 2.17 | 8.10 |
| ss_100C_1v60 | 676 | counts / counts | 302 | +124% | helps | 2.67 | 7.08 |
| ff_n40C_1v95 | 0 | counts / runt | 100 | -100% | helps | 2.56 | 9.03 |
| ss_n40C_1v60 | 0 | counts / runt | 345 | -100% | helps | 1.77 | 7.00 |

## Targets

- Tsu+Tcq at tt_025C_1v80: 0.37 x (196 against 534 ps) (goal <= 0.60 x dfrtn_1's): met
- Tsu+Tcq at ss_100C_1v60: 0.34 x (309 against 919 ps) (goal <= 0.60 x dfrtn_1's): met
- area: 0.80 x (20.02 against 25.02 um2) (goal <= 1.00 x dfrtn_1's): met
- energy per cycle, D idle, at tt_025C_1v80: 2.46 x (89.8 against 36.6 fJ) (goal <= 1.00 x dfrtn_1's): **missed** (docs/unmet.md)
- setup at tt_025C_1v80: -192 ps (goal < 0 ps): met
- Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80: 57 ps (dfrtn_1: -285 ps) (goal <= 0 ps (a flop feeds another with no delay between, as dfrtn_1 does)): **missed** (docs/unmet.md)
- largest load on the output: 50 fF (max_capacitance, captures held at every corner) (goal >= 175 fF (dfrtn_1's max_capacitance, kit Liberty tt_025C_1v80)): **missed** (docs/unmet.md)
- write margin at tt_025C_1v80: -100% (pulse 0 ps: q0 runt, minimum write width 161 ps) (goal >= +0% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- write margin at ff_n40C_1v95: -100% (pulse 0 ps: q0 runt, minimum write width 100 ps) (goal >= +0% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- write margin at ss_100C_1v60: +124% (pulse 676 ps, minimum write width 302 ps) (goal >= +30% (pulse width / minimum write width - 1)): met
- write margin at ss_n40C_1v60: -100% (pulse 0 ps: q0 runt, minimum write width 345 ps) (goal >= +30% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- capture at ss_n40C_1v60: captured (goal 40 random bits captured after extraction): met
