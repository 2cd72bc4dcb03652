# Figures not yet met

One row per figure a cell misses, made by `make` (char/unmet.tcl) from the
measurements in build/ and the goals in char/goals.tcl: never edited by hand.
A figure that becomes met leaves the list; no release is cut while it holds a
row (`make release`). Ratios are against the kit cell measured in the same run.

| cell | figure | goal | measured | why |
|---|---|---|---|---|
| cedar_pdff_1 | area | <= 1.00 x dfxtp_1's | 1.06 x (21.27 against 20.02 um2) | each flop carries its own pulse generator (P1, P2, N1, N2, the NAND and its inverter): one site more than the kit flop; the shared generator of use case 2 spreads it over a bank |
| cedar_pdff_1 | energy per cycle, D idle, at tt_025C_1v80 | <= 1.00 x dfxtp_1's | 3.53 x (125.0 against 35.5 fJ) | the generator switches at every clock edge whatever D does, and at every active edge its pass device (P2; N2 in the falling-edge cell) fights the device that holds W |
| cedar_pdff_1 | Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80 | <= 0 ps (a flop feeds another with no delay between, as dfxtp_1 does) | 151 ps (dfxtp_1: -350 ps) | the pulse keeps the latch open after the active edge, so D must hold past it longer than Q takes to change: a flop fed straight by another one needs a hold delay of Dmin between them (the block's hold buffers) |
| cedar_pdff_1 | largest load on the output | >= 162 fF (dfxtp_1's max_capacitance, kit Liberty tt_025C_1v80) | 50 fF (max_capacitance, captures held at every corner) | the keeper's feedback reads Q: a slow Q under a heavy load pulls the kept node back after the pulse (the cell's CDL says at which load captures fail); a keeper fed by its own inverter costs two devices and about two sites |
| cedar_pdff_1 | write margin at ss_n40C_1v60 | >= +30% (pulse width / minimum write width - 1) | -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 530 ps) | the pulse is too narrow for the latch to be written with room to spare at the slow corner |
| cedar_pdff_1 | capture at ss_n40C_1v60 | 40 random bits captured after extraction | not captured (Q differs from the Verilog model) | at ss, -40 C, 1.60 V P2 (hvt, its gate at VGND) raises W to only about 0.72 V against N2, N1 never pulls Z down, and the pulse lasts until CLK falls: the latch is open while D changes (extracted, every rising-edge cell) |
| cedar_pdff_2 | area | <= 1.00 x dfxtp_2's | 1.06 x (22.52 against 21.27 um2) | each flop carries its own pulse generator (P1, P2, N1, N2, the NAND and its inverter): one site more than the kit flop; the shared generator of use case 2 spreads it over a bank |
| cedar_pdff_2 | energy per cycle, D idle, at tt_025C_1v80 | <= 1.00 x dfxtp_2's | 3.57 x (126.6 against 35.5 fJ) | the generator switches at every clock edge whatever D does, and at every active edge its pass device (P2; N2 in the falling-edge cell) fights the device that holds W |
| cedar_pdff_2 | Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80 | <= 0 ps (a flop feeds another with no delay between, as dfxtp_2 does) | 167 ps (dfxtp_2: -357 ps) | the pulse keeps the latch open after the active edge, so D must hold past it longer than Q takes to change: a flop fed straight by another one needs a hold delay of Dmin between them (the block's hold buffers) |
| cedar_pdff_2 | largest load on the output | >= 303 fF (dfxtp_2's max_capacitance, kit Liberty tt_025C_1v80) | 140 fF (max_capacitance, captures held at every corner) | Q must reach 90% of the rail within 0.9 periods at ff: captures hold to 155 fF at ff, and dfxtp_2 itself holds 187 fF on the same bench, not its Liberty's figure |
| cedar_pdff_2 | write margin at ss_100C_1v60 | >= +30% (pulse width / minimum write width - 1) | +28% (pulse 640 ps, minimum write width 502 ps) | the pulse is too narrow for the latch to be written with room to spare at the slow corner |
| cedar_pdff_2 | write margin at ss_n40C_1v60 | >= +30% (pulse width / minimum write width - 1) | -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 597 ps) | the pulse is too narrow for the latch to be written with room to spare at the slow corner |
| cedar_pdff_2 | capture at ss_n40C_1v60 | 40 random bits captured after extraction | not captured (Q differs from the Verilog model) | at ss, -40 C, 1.60 V P2 (hvt, its gate at VGND) raises W to only about 0.72 V against N2, N1 never pulls Z down, and the pulse lasts until CLK falls: the latch is open while D changes (extracted, every rising-edge cell) |
| cedar_pdff_4 | area | <= 1.00 x dfxtp_4's | 1.05 x (25.02 against 23.77 um2) | each flop carries its own pulse generator (P1, P2, N1, N2, the NAND and its inverter): one site more than the kit flop; the shared generator of use case 2 spreads it over a bank |
| cedar_pdff_4 | energy per cycle, D idle, at tt_025C_1v80 | <= 1.00 x dfxtp_4's | 3.76 x (127.4 against 33.9 fJ) | the generator switches at every clock edge whatever D does, and at every active edge its pass device (P2; N2 in the falling-edge cell) fights the device that holds W |
| cedar_pdff_4 | Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80 | <= 0 ps (a flop feeds another with no delay between, as dfxtp_4 does) | 136 ps (dfxtp_4: -372 ps) | the pulse keeps the latch open after the active edge, so D must hold past it longer than Q takes to change: a flop fed straight by another one needs a hold delay of Dmin between them (the block's hold buffers) |
| cedar_pdff_4 | largest load on the output | >= 547 fF (dfxtp_4's max_capacitance, kit Liberty tt_025C_1v80) | 260 fF (max_capacitance, captures held at every corner) | Q must reach 90% of the rail within 0.9 periods at ff: captures hold to 290 fF at ff, and dfxtp_4 itself holds 362 fF on the same bench, not its Liberty's figure |
| cedar_pdff_4 | write margin at ss_100C_1v60 | >= +30% (pulse width / minimum write width - 1) | +14% (pulse 650 ps, minimum write width 572 ps) | the pulse is too narrow for the latch to be written with room to spare at the slow corner |
| cedar_pdff_4 | write margin at ss_n40C_1v60 | >= +30% (pulse width / minimum write width - 1) | -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 702 ps) | the pulse is too narrow for the latch to be written with room to spare at the slow corner |
| cedar_pdff_4 | capture at ss_n40C_1v60 | 40 random bits captured after extraction | not captured (Q differs from the Verilog model) | at ss, -40 C, 1.60 V P2 (hvt, its gate at VGND) raises W to only about 0.72 V against N2, N1 never pulls Z down, and the pulse lasts until CLK falls: the latch is open while D changes (extracted, every rising-edge cell) |
| cedar_pdffr_1 | energy per cycle, D idle, at tt_025C_1v80 | <= 1.00 x dfrtp_1's | 3.60 x (131.9 against 36.6 fJ) | the generator switches at every clock edge whatever D does, and at every active edge its pass device (P2; N2 in the falling-edge cell) fights the device that holds W |
| cedar_pdffr_1 | Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80 | <= 0 ps (a flop feeds another with no delay between, as dfrtp_1 does) | 159 ps (dfrtp_1: -399 ps) | the pulse keeps the latch open after the active edge, so D must hold past it longer than Q takes to change: a flop fed straight by another one needs a hold delay of Dmin between them (the block's hold buffers) |
| cedar_pdffr_1 | largest load on the output | >= 175 fF (dfrtp_1's max_capacitance, kit Liberty tt_025C_1v80) | 50 fF (max_capacitance, captures held at every corner) | the keeper's feedback reads Q: a slow Q under a heavy load pulls the kept node back after the pulse (the cell's CDL says at which load captures fail); a keeper fed by its own inverter costs two devices and about two sites |
| cedar_pdffr_1 | write margin at ss_n40C_1v60 | >= +30% (pulse width / minimum write width - 1) | -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 519 ps) | the pulse is too narrow for the latch to be written with room to spare at the slow corner |
| cedar_pdffr_1 | capture at ss_n40C_1v60 | 40 random bits captured after extraction | not captured (Q differs from the Verilog model) | at ss, -40 C, 1.60 V P2 (hvt, its gate at VGND) raises W to only about 0.72 V against N2, N1 never pulls Z down, and the pulse lasts until CLK falls: the latch is open while D changes (extracted, every rising-edge cell) |
| cedar_pdffs_1 | energy per cycle, D idle, at tt_025C_1v80 | <= 1.00 x dfstp_1's | 3.48 x (125.8 against 36.1 fJ) | the generator switches at every clock edge whatever D does, and at every active edge its pass device (P2; N2 in the falling-edge cell) fights the device that holds W |
| cedar_pdffs_1 | Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80 | <= 0 ps (a flop feeds another with no delay between, as dfstp_1 does) | 98 ps (dfstp_1: -391 ps) | the pulse keeps the latch open after the active edge, so D must hold past it longer than Q takes to change: a flop fed straight by another one needs a hold delay of Dmin between them (the block's hold buffers) |
| cedar_pdffs_1 | largest load on the output | >= 168 fF (dfstp_1's max_capacitance, kit Liberty tt_025C_1v80) | 50 fF (max_capacitance, captures held at every corner) | the keeper's feedback reads Q: a slow Q under a heavy load pulls the kept node back after the pulse (the cell's CDL says at which load captures fail); a keeper fed by its own inverter costs two devices and about two sites |
| cedar_pdffs_1 | write margin at ss_n40C_1v60 | >= +30% (pulse width / minimum write width - 1) | -100% (pulse 0 ps: q1 not ended, q0 not ended, minimum write width 588 ps) | the pulse is too narrow for the latch to be written with room to spare at the slow corner |
| cedar_pdffs_1 | capture at ss_n40C_1v60 | 40 random bits captured after extraction | not captured (Q differs from the Verilog model) | at ss, -40 C, 1.60 V P2 (hvt, its gate at VGND) raises W to only about 0.72 V against N2, N1 never pulls Z down, and the pulse lasts until CLK falls: the latch is open while D changes (extracted, every rising-edge cell) |
| cedar_pdffn_1 | energy per cycle, D idle, at tt_025C_1v80 | <= 1.00 x dfrtn_1's | 2.46 x (89.8 against 36.6 fJ) | the generator switches at every clock edge whatever D does, and at every active edge its pass device (P2; N2 in the falling-edge cell) fights the device that holds W |
| cedar_pdffn_1 | Dmin (hold less the shortest clock-to-Q) at tt_025C_1v80 | <= 0 ps (a flop feeds another with no delay between, as dfrtn_1 does) | 57 ps (dfrtn_1: -285 ps) | the pulse keeps the latch open after the active edge, so D must hold past it longer than Q takes to change: a flop fed straight by another one needs a hold delay of Dmin between them (the block's hold buffers) |
| cedar_pdffn_1 | largest load on the output | >= 175 fF (dfrtn_1's max_capacitance, kit Liberty tt_025C_1v80) | 50 fF (max_capacitance, captures held at every corner) | the keeper's feedback reads Q: a slow Q under a heavy load pulls the kept node back after the pulse (the cell's CDL says at which load captures fail); a keeper fed by its own inverter costs two devices and about two sites |
| cedar_pdffn_1 | write margin at tt_025C_1v80 | >= +0% (pulse width / minimum write width - 1) | -100% (pulse 0 ps: q0 runt, minimum write width 161 ps) | the generator's pulse does not write the latch at the typical corner: it falls short of the rail (a runt) or the clock ends it |
| cedar_pdffn_1 | write margin at ff_n40C_1v95 | >= +0% (pulse width / minimum write width - 1) | -100% (pulse 0 ps: q0 runt, minimum write width 100 ps) | the generator's pulse does not write the latch at the fast corner: it falls short of the rail (a runt) or the clock ends it |
| cedar_pdffn_1 | write margin at ss_n40C_1v60 | >= +30% (pulse width / minimum write width - 1) | -100% (pulse 0 ps: q0 runt, minimum write width 345 ps) | the pulse is too narrow for the latch to be written with room to spare at the slow corner |

36 rows.
