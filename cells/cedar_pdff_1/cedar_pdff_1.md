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
| Tcq, worst of Q rise/fall (ps) | 334 | 330 | 1.01 |
| setup, worst of D rise/fall (ps) | -125 | 119 | - |
| hold, worst of D rise/fall (ps) | 433 | -38 | - |
| Tsu + Tcq, worst data edge (ps) | 186 | 431 | 0.43 |
| Dmin = Th - Tcq (ps) | 122 | -350 | - |
| energy/cycle, D toggling (fJ) | 134.5 | 79.8 | 1.69 |
| energy/cycle, D idle (fJ) | 117.5 | 35.5 | 3.31 |
| leakage, mean of 4 states (nW) | 0.42 | 0.07 | 5.68 |
| area (um2) | 21.27 | 20.02 | 1.06 |

## ss_100C_1v60

| | cedar_pdff_1 | dfxtp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 516 | 527 | 0.98 |
| setup, worst of D rise/fall (ps) | -192 | 220 | - |
| hold, worst of D rise/fall (ps) | 665 | -63 | - |
| Tsu + Tcq, worst data edge (ps) | 311 | 724 | 0.43 |
| Dmin = Th - Tcq (ps) | 163 | -568 | - |
| energy/cycle, D toggling (fJ) | 104.2 | 62.7 | 1.66 |
| energy/cycle, D idle (fJ) | 90.0 | 28.0 | 3.21 |
| leakage, mean of 4 states (nW) | 2.29 | 0.09 | 25.18 |
| area (um2) | 21.27 | 20.02 | 1.06 |

## ff_n40C_1v95

| | cedar_pdff_1 | dfxtp_1 | ratio |
|---|---:|---:|---:|
| Tcq, worst of Q rise/fall (ps) | 249 | 239 | 1.04 |
| setup, worst of D rise/fall (ps) | -87 | 83 | - |
| hold, worst of D rise/fall (ps) | 333 | -24 | - |
| Tsu + Tcq, worst data edge (ps) | 134 | 307 | 0.44 |
| Dmin = Th - Tcq (ps) | 123 | -248 | - |
| energy/cycle, D toggling (fJ) | 166.3 | 93.6 | 1.78 |
| energy/cycle, D idle (fJ) | 148.9 | 41.4 | 3.6 |
| leakage, mean of 4 states (nW) | 0.14 | 0.11 | 1.25 |
| area (um2) | 21.27 | 20.02 | 1.06 |

## Targets

- Tsu+Tcq at tt_025C_1v80: 0.43 x dfxtp_1's (target <= 0.60): met
- Tsu+Tcq at ss_100C_1v60: 0.43 x dfxtp_1's (target <= 0.60): met
- area: 21.27 um2, 1.06 x dfxtp_1's (target <= 1): **missed**
- energy per cycle with D idle at tt: 3.31 x dfxtp_1's (target <= 1): **missed**
- setup time at tt: -125 ps, negative
