# cedar_pdff_4

explicit-pulsed D flip-flop, rising edge, drive 4.

| pin | direction | function |
|---|---|---|
| CLK | input | clock; captures on the rising edge |
| D | input | data |
| Q | output | Q = D at the last rising edge of CLK |
| VPWR, VGND | supply | met1 rails, 0.48 um, on the row edges |
| VPB, VNB | bulk | nwell, pwell |

Footprint 9.20 x 2.72 um
(20 unithd sites); largest load on Q: 260.0 fF
(the Liberty's max_capacitance). Views: `cedar_pdff_4.cdl`, `cedar_pdff_4.tcl` (drawing),
`cedar_pdff_4.lef`, `cedar_pdff_4__<corner>.lib`, `cedar_pdff_4.v`. Layout: `build/cedar_pdff_4/cedar_pdff_4.png`, made by `make`.

Measured beside sky130_fd_sc_hd__dfxtp_4 in the same run: both extracted by Magic
with parasitic R and C from their layouts (the kit cell from the kit's GDS), same
models (libs.tech/combined), same bench: input transition 60 ps (10-90%), load
5 fF, setup and hold by search to a 10% Tcq push-out.

## tt_025C_1v80

| | cedar_pdff_4 | dfxtp_4 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 385 | 346 | 1.11 |
| setup, worst of D rise/fall (ps) | -127 | 122 | - |
| hold, worst of D rise/fall (ps) | 465 | -37 | - |
| Tsu + Tcq, worst data edge (ps) | 205 | 469 | 0.44 |
| Dmin = Th - Tcq (ps) | 136 | -372 | - |
| energy/cycle, D toggling (fJ) | 165.2 | 94.5 | 1.75 |
| energy/cycle, D idle (fJ) | 127.4 | 33.9 | 3.76 |
| leakage, mean of 4 states (nW) | 0.07 | 0.09 | 0.73 |
| area (um2) | 25.02 | 23.77 | 1.05 |

## ss_100C_1v60

| | cedar_pdff_4 | dfxtp_4 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 627 | 550 | 1.14 |
| setup, worst of D rise/fall (ps) | -192 | 220 | - |
| hold, worst of D rise/fall (ps) | 725 | -65 | - |
| Tsu + Tcq, worst data edge (ps) | 345 | 770 | 0.45 |
| Dmin = Th - Tcq (ps) | 192 | -600 | - |
| energy/cycle, D toggling (fJ) | 128.0 | 74.3 | 1.72 |
| energy/cycle, D idle (fJ) | 97.0 | 26.8 | 3.62 |
| leakage, mean of 4 states (nW) | 0.09 | 0.10 | 0.87 |
| area (um2) | 25.02 | 23.77 | 1.05 |

## ff_n40C_1v95

| | cedar_pdff_4 | dfxtp_4 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 271 | 256 | 1.06 |
| setup, worst of D rise/fall (ps) | -83 | 83 | - |
| hold, worst of D rise/fall (ps) | 389 | -23 | - |
| Tsu + Tcq, worst data edge (ps) | 145 | 339 | 0.43 |
| Dmin = Th - Tcq (ps) | 162 | -263 | - |
| energy/cycle, D toggling (fJ) | 209.6 | 111.2 | 1.89 |
| energy/cycle, D idle (fJ) | 170.4 | 39.5 | 4.31 |
| leakage, mean of 4 states (nW) | 0.10 | 0.13 | 0.82 |
| area (um2) | 25.02 | 23.77 | 1.05 |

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
| tt_025C_1v80 | 413 | counts / counts | 348 | +19% | helps | 1.81 | 16.77 |
| ss_100C_1v60 | 650 | counts / counts | 572 | +14% | helps | 2.01 | 14.67 |
| ff_n40C_1v95 | 351 | counts / counts | 228 | +54% | helps | 1.74 | 18.71 |
| ss_n40C_1v60 | 0 | not ended / not ended | 702 | -100% | helps | 1.25 | 15.40 |

## Targets

- Tsu+Tcq at tt_025C_1v80: 0.44 x (205 against 469 ps) (goal <= 0.60 x dfxtp_4's): met
- Tsu+Tcq at ss_100C_1v60: 0.45 x (345 against 770 ps) (goal <= 0.60 x dfxtp_4's): met
- area: 1.05 x (25.02 against 23.77 um2) (goal <= 1.00 x dfxtp_4's): **missed** (docs/unmet.md)
- energy per cycle, D idle, at tt_025C_1v80: 3.76 x (127.4 against 33.9 fJ) (goal <= 1.00 x dfxtp_4's): **missed** (docs/unmet.md)
- setup at tt_025C_1v80: -127 ps (goal < 0 ps): met
- Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80: 136 ps (dfxtp_4: -372 ps) (goal <= 0 ps (a flop feeds another with no delay between, as dfxtp_4 does)): **missed** (docs/unmet.md)
- largest load on the output: 260 fF (max_capacitance, captures held at every corner) (goal >= 547 fF (dfxtp_4's max_capacitance, kit Liberty tt_025C_1v80)): **missed** (docs/unmet.md)
- write margin at tt_025C_1v80: +19% (pulse 413 ps, minimum write width 348 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ff_n40C_1v95: +54% (pulse 351 ps, minimum write width 228 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ss_100C_1v60: +14% (pulse 650 ps, minimum write width 572 ps) (goal >= +30% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- write margin at ss_n40C_1v60: -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 702 ps) (goal >= +30% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- capture at ss_n40C_1v60: not captured (Q differs from the Verilog model) (goal 40 random bits captured after extraction): **missed** (docs/unmet.md)
