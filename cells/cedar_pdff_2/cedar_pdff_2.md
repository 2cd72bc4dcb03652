# cedar_pdff_2

explicit-pulsed D flip-flop, rising edge, drive 2.

| pin | direction | function |
|---|---|---|
| CLK | input | clock; captures on the rising edge |
| D | input | data |
| Q | output | Q = D at the last rising edge of CLK |
| VPWR, VGND | supply | met1 rails, 0.48 um, on the row edges |
| VPB, VNB | bulk | nwell, pwell |

Footprint 8.28 x 2.72 um
(18 unithd sites); largest load on Q: 140.0 fF
(the Liberty's max_capacitance). Views: `cedar_pdff_2.cdl`, `cedar_pdff_2.tcl` (drawing),
`cedar_pdff_2.lef`, `cedar_pdff_2__<corner>.lib`, `cedar_pdff_2.v`. Layout: `build/cedar_pdff_2/cedar_pdff_2.png`, made by `make`.

Measured beside sky130_fd_sc_hd__dfxtp_2 in the same run: both extracted by Magic
with parasitic R and C from their layouts (the kit cell from the kit's GDS), same
models (libs.tech/combined), same bench: input transition 60 ps (10-90%), load
5 fF, setup and hold by search to a 10% Tcq push-out.

## tt_025C_1v80

| | cedar_pdff_2 | dfxtp_2 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 334 | 324 | 1.03 |
| setup, worst of D rise/fall (ps) | -131 | 118 | - |
| hold, worst of D rise/fall (ps) | 478 | -37 | - |
| Tsu + Tcq, worst data edge (ps) | 180 | 438 | 0.41 |
| Dmin = Th - Tcq (ps) | 167 | -357 | - |
| energy/cycle, D toggling (fJ) | 151.5 | 84.7 | 1.79 |
| energy/cycle, D idle (fJ) | 126.6 | 35.5 | 3.57 |
| leakage, mean of 4 states (nW) | 0.06 | 0.08 | 0.73 |
| area (um2) | 22.52 | 21.27 | 1.06 |

## ss_100C_1v60

| | cedar_pdff_2 | dfxtp_2 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 529 | 518 | 1.02 |
| setup, worst of D rise/fall (ps) | -206 | 220 | - |
| hold, worst of D rise/fall (ps) | 725 | -62 | - |
| Tsu + Tcq, worst data edge (ps) | 303 | 734 | 0.41 |
| Dmin = Th - Tcq (ps) | 216 | -576 | - |
| energy/cycle, D toggling (fJ) | 117.3 | 66.6 | 1.76 |
| energy/cycle, D idle (fJ) | 96.5 | 28.0 | 3.44 |
| leakage, mean of 4 states (nW) | 0.08 | 0.09 | 0.85 |
| area (um2) | 22.52 | 21.27 | 1.06 |

## ff_n40C_1v95

| | cedar_pdff_2 | dfxtp_2 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 241 | 233 | 1.04 |
| setup, worst of D rise/fall (ps) | -86 | 83 | - |
| hold, worst of D rise/fall (ps) | 396 | -23 | - |
| Tsu + Tcq, worst data edge (ps) | 124 | 315 | 0.39 |
| Dmin = Th - Tcq (ps) | 187 | -256 | - |
| energy/cycle, D toggling (fJ) | 194.7 | 99.5 | 1.96 |
| energy/cycle, D idle (fJ) | 169.3 | 41.4 | 4.09 |
| leakage, mean of 4 states (nW) | 0.08 | 0.12 | 0.70 |
| area (um2) | 22.52 | 21.27 | 1.06 |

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
| tt_025C_1v80 | 400 | counts / counts | 286 | +40% | helps | 1.39 | 12.08 |
| ss_100C_1v60 | 640 | counts / counts | 502 | +28% | helps | 1.50 | 10.57 |
| ff_n40C_1v95 | 332 | counts / counts | 173 | +92% | helps | 1.39 | 13.32 |
| ss_n40C_1v60 | 0 | not ended / not ended | 597 | -100% | helps | 0.92 | 10.97 |

## Targets

- Tsu+Tcq at tt_025C_1v80: 0.41 x (180 against 438 ps) (goal <= 0.60 x dfxtp_2's): met
- Tsu+Tcq at ss_100C_1v60: 0.41 x (303 against 734 ps) (goal <= 0.60 x dfxtp_2's): met
- area: 1.06 x (22.52 against 21.27 um2) (goal <= 1.00 x dfxtp_2's): **missed** (docs/unmet.md)
- energy per cycle, D idle, at tt_025C_1v80: 3.57 x (126.6 against 35.5 fJ) (goal <= 1.00 x dfxtp_2's): **missed** (docs/unmet.md)
- setup at tt_025C_1v80: -131 ps (goal < 0 ps): met
- Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80: 167 ps (dfxtp_2: -357 ps) (goal <= 0 ps (a flop feeds another with no delay between, as dfxtp_2 does)): **missed** (docs/unmet.md)
- largest load on the output: 140 fF (max_capacitance, captures held at every corner) (goal >= 303 fF (dfxtp_2's max_capacitance, kit Liberty tt_025C_1v80)): **missed** (docs/unmet.md)
- write margin at tt_025C_1v80: +40% (pulse 400 ps, minimum write width 286 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ff_n40C_1v95: +92% (pulse 332 ps, minimum write width 173 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ss_100C_1v60: +28% (pulse 640 ps, minimum write width 502 ps) (goal >= +30% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- write margin at ss_n40C_1v60: -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 597 ps) (goal >= +30% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- capture at ss_n40C_1v60: not captured (Q differs from the Verilog model) (goal 40 random bits captured after extraction): **missed** (docs/unmet.md)
