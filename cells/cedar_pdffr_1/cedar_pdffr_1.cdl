* cedar_pdffr_1: explicit-pulsed D flip-flop, rising edge, Q non-inverted,
* active-low asynchronous reset RESET_B (RESET_B low: Q = 0).
* Hand-written LVS reference; never derived from the layout.
*
* The pulse generator, latch and keeper of cedar_pdff_1 (see its CDL for the
* generator's sizing), with reset added as two devices:
*   RP  pulls X (the latch node, Q = not X) to VPWR while RESET_B is low.
*   RN  in series between X and node y, where both of X's pull-down paths
*       meet: the write stack TN2/TN1 and the keeper's FN. RESET_B low cuts
*       both, so nothing fights RP: not the latch writing D=1 during a pulse,
*       not the keeper holding X low for Q=1. (RN below the write stack only,
*       with FN on X, left FN fighting RP: reset to Q 326 ps tt against
*       107 ps, schematic.)
*   Between pulses the keeper holds X=1 through FP (Q=0, source PB=VDD), so
*   after release the state stays 0 until the next pulse writes D.
* Sizing (schematic sweeps, then checked extracted):
*   - TN1/TN2/RN 0.5: the write of X low is a three-high stack now; 0.42
*     costs 8 ps of Tcq rise (tt) and 23 ps (ss), 0.6 gains 2 ps more.
*     TN1/TP1 (D) sit next to y/X and the clocked TN2/TP2 next to the rails:
*     8 ps less Tsu+Tcq (tt, 11 ss) than the other order, for 12-22 ps more
*     hold.
*   - TP1/TP2 0.54 as cedar_pdff_1; 0.64 moves Tcq fall but not the worse
*     Tcq rise.
*   - Output: the capture bench at max_capacitance resets Q while it is still
*     rising under the load and samples it 0.2 clock periods later, so Q must
*     fall through 50 fF within that. Widths tried on the extracted netlist:
*     ON 0.65 or 0.73 (one finger; 0.73 is the most an n row holds) failed
*     at tt and ss even with RP 1.5; ON 1.0 passed narrowly; ON 2 x 0.65
*     (two fingers) holds to 60 fF at tt/ss/ff/sf/fs (65 at ss) and fails
*     at 70 fF (ss). OP 2 x 0.6: 16 ps less Tcq rise than 0.84 (tt,
*     schematic); 2 x 0.84 gained no Tsu+Tcq.
*   - RP 0.84: X rises faster on reset (RN has cut the pull-downs, so RP
*     only charges X); its diffusion bottom limits the RESET_B contact.
.SUBCKT cedar_pdffr_1 CLK D RESET_B VGND VNB VPB VPWR Q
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
* latch: write stack, reset pair, keeper, output
XTP2 t1  PB   VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.54 L=0.15
XTP1 X   D    t1   VPB sky130_fd_pr__pfet_01v8_hvt W=0.54 L=0.15
XTN2 t2  P    VGND VNB sky130_fd_pr__nfet_01v8     W=0.5  L=0.15
XTN1 y   D    t2   VNB sky130_fd_pr__nfet_01v8     W=0.5  L=0.15
XRN  X   RESET_B y VNB sky130_fd_pr__nfet_01v8     W=0.5  L=0.15
XRP  X   RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XFP  X   Q    PB   VPB sky130_fd_pr__pfet_01v8_hvt W=0.5  L=0.5
XFN  y   Q    P    VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.5
XOPa Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.6  L=0.15
XOPb Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.6  L=0.15
XONa Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
XONb Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
.ENDS
