# cedar_pdffr_1

explicit-pulsed D flip-flop, rising edge, asynchronous active-low reset, drive 1.

| pin | direction | function |
|---|---|---|
| CLK | input | clock; captures on the rising edge |
| D | input | data |
| RESET_B | input | asynchronous, active low: clears Q (Q=0) whatever CLK does |
| Q | output | Q = D at the last rising edge of CLK |
| VPWR, VGND | supply | met1 rails, 0.48 um, on the row edges |
| VPB, VNB | bulk | nwell, pwell |

Footprint 9.20 x 2.72 um
(20 unithd sites); largest load on Q: 50.0 fF
(the Liberty's max_capacitance). Views: `cedar_pdffr_1.cdl`, `cedar_pdffr_1.tcl` (drawing),
`cedar_pdffr_1.lef`, `cedar_pdffr_1__<corner>.lib`, `cedar_pdffr_1.v`. Layout: `build/cedar_pdffr_1/cedar_pdffr_1.png`, made by `make`.

Measured beside sky130_fd_sc_hd__dfrtp_1 in the same run: both extracted by Magic
with parasitic R and C from their layouts (the kit cell from the kit's GDS), same
models (libs.tech/combined), same bench: input transition 60 ps (10-90%), load
5 fF, setup and hold by search to a 10% Tcq push-out (recovery likewise; removal: the edge leaves Q as RESET_B set it).

## tt_025C_1v80

| | cedar_pdffr_1 | dfrtp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 435 | 386 | 1.13 |
| setup, worst of D rise/fall (ps) | -167 | 131 | - |
| hold, worst of D rise/fall (ps) | 531 | -41 | - |
| Tsu + Tcq, worst data edge (ps) | 218 | 516 | 0.42 |
| Dmin = Th - Tcq (ps) | 159 | -399 | - |
| recovery, RESET_B release to the edge (ps) | -233 | -171 | - |
| removal, the edge to RESET_B release (ps) | 441 | 237 | - |
| RESET_B fall to Q (ps) | 158 | 212 | 0.74 |
| energy/cycle, D toggling (fJ) | 153.8 | 81.1 | 1.90 |
| energy/cycle, D idle (fJ) | 131.9 | 36.6 | 3.60 |
| leakage, mean of 4 states (nW) | 0.09 | 0.09 | 0.99 |
| area (um2) | 25.02 | 25.02 | 1.00 |

## ss_100C_1v60

| | cedar_pdffr_1 | dfrtp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 691 | 637 | 1.09 |
| setup, worst of D rise/fall (ps) | -257 | 240 | - |
| hold, worst of D rise/fall (ps) | 818 | -62 | - |
| Tsu + Tcq, worst data edge (ps) | 352 | 877 | 0.40 |
| Dmin = Th - Tcq (ps) | 216 | -651 | - |
| recovery, RESET_B release to the edge (ps) | -367 | -274 | - |
| removal, the edge to RESET_B release (ps) | 646 | 387 | - |
| RESET_B fall to Q (ps) | 223 | 332 | 0.67 |
| energy/cycle, D toggling (fJ) | 118.7 | 63.7 | 1.86 |
| energy/cycle, D idle (fJ) | 100.8 | 29.0 | 3.48 |
| leakage, mean of 4 states (nW) | 0.12 | 0.09 | 1.23 |
| area (um2) | 25.02 | 25.02 | 1.00 |

## ff_n40C_1v95

| | cedar_pdffr_1 | dfrtp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 305 | 269 | 1.13 |
| setup, worst of D rise/fall (ps) | -112 | 89 | - |
| hold, worst of D rise/fall (ps) | 429 | -26 | - |
| Tsu + Tcq, worst data edge (ps) | 149 | 358 | 0.42 |
| Dmin = Th - Tcq (ps) | 179 | -284 | - |
| recovery, RESET_B release to the edge (ps) | -165 | -125 | - |
| removal, the edge to RESET_B release (ps) | 393 | 165 | - |
| RESET_B fall to Q (ps) | 124 | 154 | 0.81 |
| energy/cycle, D toggling (fJ) | 197.9 | 95.2 | 2.08 |
| energy/cycle, D idle (fJ) | 175.9 | 42.8 | 4.11 |
| leakage, mean of 4 states (nW) | 0.14 | 0.13 | 1.10 |
| area (um2) | 25.02 | 25.02 | 1.00 |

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
| tt_025C_1v80 | 397 | counts / counts | 272 | +46% | helps | 1.53 | 12.38 |
| ss_100C_1v60 | 623 | counts / counts | 470 | +32% | helps | 1.63 | 10.83 |
| ff_n40C_1v95 | 328 | counts / counts | 166 | +98% | helps | 1.59 | 13.16 |
| ss_n40C_1v60 | 0 | not ended / not ended | 519 | -100% | helps | 1.07 | 10.83 |

## Targets

- Tsu+Tcq at tt_025C_1v80: 0.42 x (218 against 516 ps) (goal <= 0.60 x dfrtp_1's): met
- Tsu+Tcq at ss_100C_1v60: 0.40 x (352 against 877 ps) (goal <= 0.60 x dfrtp_1's): met
- area: 1.00 x (25.02 against 25.02 um2) (goal <= 1.00 x dfrtp_1's): met
- energy per cycle, D idle, at tt_025C_1v80: 3.60 x (131.9 against 36.6 fJ) (goal <= 1.00 x dfrtp_1's): **missed** (docs/unmet.md)
- setup at tt_025C_1v80: -167 ps (goal < 0 ps): met
- Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80: 159 ps (dfrtp_1: -399 ps) (goal <= 0 ps (a flop feeds another with no delay between, as dfrtp_1 does)): **missed** (docs/unmet.md)
- largest load on the output: 50 fF (max_capacitance, captures held at every corner) (goal >= 175 fF (dfrtp_1's max_capacitance, kit Liberty tt_025C_1v80)): **missed** (docs/unmet.md)
- write margin at tt_025C_1v80: +46% (pulse 397 ps, minimum write width 272 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ff_n40C_1v95: +98% (pulse 328 ps, minimum write width 166 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ss_100C_1v60: +32% (pulse 623 ps, minimum write width 470 ps) (goal >= +30% (pulse width / minimum write width - 1)): met
- write margin at ss_n40C_1v60: -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 519 ps) (goal >= +30% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- capture at ss_n40C_1v60: not captured (Q differs from the Verilog model) (goal 40 random bits captured after extraction): **missed** (docs/unmet.md)
