* cedar_pdffs_1: explicit-pulsed D flip-flop, rising edge, Q non-inverted,
* asynchronous active-low set SET_B. Hand-written LVS reference.
*
* Pulse generator and tristate latch as cedar_pdff_1 (same devices, same sizes,
* see its CDL). The set adds two things:
*   Q = NAND(X, SET_B): OP (X) and SPA, SPB (SET_B) pull Q up, SN (SET_B) over
*     ON (X) pull it down. SET_B low forces Q high at once whatever the clock,
*     the pulse, the latch or D do; nothing fights it.
*   Y = NAND(X, SET_B), small, feeds the keeper FP/FN instead of Q. With SET_B
*     high Y = not X, a copy of Q that the load does not slow; with SET_B low
*     Y = 1 and FN pulls X to P (0 outside the pulse), so the latch holds the
*     set state when SET_B rises and Q stays 1. During a pulse the keeper's
*     rails are PB = 0 and P = 1 as in pdff_1, so a write under the set is not
*     fought and is undone by FN when the pulse ends.
* Sizing (sweeps, schematic then extracted, tt/ss/ff, sf/fs for the captures):
*   - Set-to-Q is the hard edge: only hvt pull-ups, at most 1.0 wide each.
*     90% set-to-Q at 50 fF, schematic, tt: SP 0.42 677 ps, 1.0 564 ps, 2 x 1.0
*     381 ps (ff 325 ps). SPA + SPB 2 x 1.0; OP joins once X has fallen.
*   - YP2 1.0 (not 0.42): Y rises twice as fast on set, so X and OP follow
*     sooner; extracted 90% set-to-Q at 50 fF 527 -> 479 ps tt, 441 -> 407 ff.
*   - FN/FP keep pdff_1's long channels: FN at L=0.3 or 0.15 would cut set-to-Q
*     by only 4-6%, and a stronger FN fights the TN stack during a pulse.
*   - ON/SN 0.65: Tcq fall at 5 fF within 3% of Tcq rise (extracted 369 vs
*     380 ps tt); the same width keeps the series node uncontacted.
*   - max_capacitance 35 fF: the capture bench asserts SET_B for 0.15 P in the
*     low phase and samples 0.05 P after its release, so Q must reach 90% in
*     0.2 P. Extracted it does at 35 fF at tt, ss, ff, sf, fs; it fails at 40 fF
*     at ff. 50 fF would need about 4 um of hvt pull-up on Q (3 um switched on
*     at once still takes 0.17 P at ff, schematic): two more columns, 23 sites.
*     Data capture alone (SET_B high) is correct to 60 fF with full swing; at
*     100 fF the state is still right but Q does not reach 90% by 0.9 P.
.SUBCKT cedar_pdffs_1 CLK D SET_B VGND VNB VPB VPWR Q
* pulse generator
XP1  Z   CLK  VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP2  W   VGND CLK  VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XN1  Z   W    VGND VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.5
XN2  W   Z    VGND VNB sky130_fd_pr__nfet_01v8     W=0.42 L=1.0
XNP1 PB  Z    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNP2 PB  CLK  VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XNN1 PB  CLK  m1   VNB sky130_fd_pr__nfet_01v8     W=0.64 L=0.15
XNN2 m1  Z    VGND VNB sky130_fd_pr__nfet_01v8     W=0.64 L=0.15
XIP  P   PB   VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XIN  P   PB   VGND VNB sky130_fd_pr__nfet_01v8     W=0.64 L=0.15
* latch
XTP2 X   PB   t1   VPB sky130_fd_pr__pfet_01v8_hvt W=0.54 L=0.15
XTP1 t1  D    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.54 L=0.15
XTN2 X   P    t2   VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XTN1 t2  D    VGND VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XFP  X   Y    PB   VPB sky130_fd_pr__pfet_01v8_hvt W=0.5  L=0.5
XFN  X   Y    P    VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.5
* keeper input Y = NAND(X, SET_B)
XYP1 Y   X     VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XYP2 Y   SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XYN1 y1  X     VGND VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XYN2 Y   SET_B y1   VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
* output NAND(X, SET_B)
XOP  Q   X     VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XSPA Q   SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XSPB Q   SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XON  s1  X     VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
XSN  Q   SET_B s1   VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
.ENDS
