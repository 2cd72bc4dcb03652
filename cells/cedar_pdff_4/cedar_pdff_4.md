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

## Targets

- Tsu+Tcq at tt_025C_1v80: 0.44 x dfxtp_4's (target <= 0.60): met
- Tsu+Tcq at ss_100C_1v60: 0.45 x dfxtp_4's (target <= 0.60): met
- area: 25.02 um2, 1.05 x dfxtp_4's (target <= 1): **missed**
- energy per cycle with D idle at tt: 3.76 x dfxtp_4's (target <= 1): **missed**
- setup time at tt: -127 ps, negative
