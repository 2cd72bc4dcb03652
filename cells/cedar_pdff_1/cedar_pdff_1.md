# cedar_pdff_1

explicit-pulsed D flip-flop, rising edge, drive 1.

| pin | direction | function |
|---|---|---|
| CLK | input | clock; captures on the rising edge |
| D | input | data |
| Q | output | Q = D at the last rising edge of CLK |
| VPWR, VGND | supply | met1 rails, 0.48 um, on the row edges |
| VPB, VNB | bulk | nwell, pwell |

Footprint 7.82 x 2.72 um
(17 unithd sites); largest load on Q: 50.0 fF
(the Liberty's max_capacitance). Views: `cedar_pdff_1.cdl`, `cedar_pdff_1.tcl` (drawing),
`cedar_pdff_1.lef`, `cedar_pdff_1__<corner>.lib`, `cedar_pdff_1.v`. Layout: `build/cedar_pdff_1/cedar_pdff_1.png`, made by `make`.

Measured beside sky130_fd_sc_hd__dfxtp_1 in the same run: both extracted by Magic
with parasitic R and C from their layouts (the kit cell from the kit's GDS), same
models (libs.tech/combined), same bench: input transition 60 ps (10-90%), load
5 fF, setup and hold by search to a 10% Tcq push-out.

## tt_025C_1v80

| | cedar_pdff_1 | dfxtp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 356 | 331 | 1.08 |
| setup, worst of D rise/fall (ps) | -131 | 118 | - |
| hold, worst of D rise/fall (ps) | 474 | -37 | - |
| Tsu + Tcq, worst data edge (ps) | 192 | 432 | 0.45 |
| Dmin = Th - Tcq (ps) | 151 | -350 | - |
| energy/cycle, D toggling (fJ) | 142.2 | 79.8 | 1.78 |
| energy/cycle, D idle (fJ) | 125.0 | 35.5 | 3.53 |
| leakage, mean of 4 states (nW) | 0.05 | 0.07 | 0.68 |
| area (um2) | 21.27 | 20.02 | 1.06 |

## ss_100C_1v60

| | cedar_pdff_1 | dfxtp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 557 | 527 | 1.06 |
| setup, worst of D rise/fall (ps) | -212 | 220 | - |
| hold, worst of D rise/fall (ps) | 720 | -62 | - |
| Tsu + Tcq, worst data edge (ps) | 311 | 724 | 0.43 |
| Dmin = Th - Tcq (ps) | 197 | -566 | - |
| energy/cycle, D toggling (fJ) | 110.0 | 62.7 | 1.75 |
| energy/cycle, D idle (fJ) | 95.3 | 28.0 | 3.40 |
| leakage, mean of 4 states (nW) | 0.07 | 0.09 | 0.74 |
| area (um2) | 21.27 | 20.02 | 1.06 |

## ff_n40C_1v95

| | cedar_pdff_1 | dfxtp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 264 | 242 | 1.09 |
| setup, worst of D rise/fall (ps) | -89 | 83 | - |
| hold, worst of D rise/fall (ps) | 393 | -23 | - |
| Tsu + Tcq, worst data edge (ps) | 135 | 309 | 0.44 |
| Dmin = Th - Tcq (ps) | 174 | -249 | - |
| energy/cycle, D toggling (fJ) | 184.0 | 93.7 | 1.96 |
| energy/cycle, D idle (fJ) | 167.3 | 41.4 | 4.04 |
| leakage, mean of 4 states (nW) | 0.06 | 0.11 | 0.56 |
| area (um2) | 21.27 | 20.02 | 1.06 |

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
| tt_025C_1v80 | 380 | counts / counts | 231 | +64% | helps | 1.83 | 8.00 |
| ss_100C_1v60 | 599 | counts / counts | 402 | +49% | helps | 1.98 | 7.00 |
| ff_n40C_1v95 | 332 | counts / counts | 145 | +128% | helps | 1.93 | 8.92 |
| ss_n40C_1v60 | 0 | not ended / not ended | 530 | -100% | helps | 1.28 | 6.91 |

## Targets

- Tsu+Tcq at tt_025C_1v80: 0.45 x (192 against 432 ps) (goal <= 0.60 x dfxtp_1's): met
- Tsu+Tcq at ss_100C_1v60: 0.43 x (311 against 724 ps) (goal <= 0.60 x dfxtp_1's): met
- area: 1.06 x (21.27 against 20.02 um2) (goal <= 1.00 x dfxtp_1's): **missed** (docs/unmet.md)
- energy per cycle, D idle, at tt_025C_1v80: 3.53 x (125.0 against 35.5 fJ) (goal <= 1.00 x dfxtp_1's): **missed** (docs/unmet.md)
- setup at tt_025C_1v80: -131 ps (goal < 0 ps): met
- Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80: 151 ps (dfxtp_1: -350 ps) (goal <= 0 ps (a flop feeds another with no delay between, as dfxtp_1 does)): **missed** (docs/unmet.md)
- largest load on the output: 50 fF (max_capacitance, captures held at every corner) (goal >= 162 fF (dfxtp_1's max_capacitance, kit Liberty tt_025C_1v80)): **missed** (docs/unmet.md)
- write margin at tt_025C_1v80: +64% (pulse 380 ps, minimum write width 231 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ff_n40C_1v95: +128% (pulse 332 ps, minimum write width 145 ps) (goal >= +0% (pulse width / minimum write width - 1)): met
- write margin at ss_100C_1v60: +49% (pulse 599 ps, minimum write width 402 ps) (goal >= +30% (pulse width / minimum write width - 1)): met
- write margin at ss_n40C_1v60: -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 530 ps) (goal >= +30% (pulse width / minimum write width - 1)): **missed** (docs/unmet.md)
- capture at ss_n40C_1v60: not captured (Q differs from the Verilog model) (goal 40 random bits captured after extraction): **missed** (docs/unmet.md)
