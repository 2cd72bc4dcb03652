* cedar_pdff_4: explicit-pulsed D flip-flop, rising edge, Q non-inverted, drive 4.
* Hand-written LVS reference; never derived from the layout.
*
* Pulse generator and NAND/inverter (P, PB) exactly as cedar_pdff_1 (see its CDL).
* Keeper: cedar_pdff_1's feedback inverter reads Q, so a slow Q under a heavy
*   load pulls X back after the pulse (captures fail from 80-100 fF). Here it
*   reads Y, the output of its own inverter YP/YN (minimum, 0.42) from X, which
*   no load sees; what limits the load is Q settling to 90% within 0.9 periods
*   (the capture bench), as for the kit cell. Its rails stay PB and P, and its
*   feedback inverter FP/FN is long-channel as in cedar_pdff_1: FN 0.42/0.5, FP
*   0.5/0.5 (W=0.42 is the broken ss bin of pfet_01v8_hvt at L 0.4-0.6).
*   On PB/P the keeper first helps the write, then, once Y has flipped, fights
*   it: FN (source P, high in the pulse) pulls an X being written low back up,
*   a bump at the pulse's trailing edge. Extracted, against the same netlist with
*   FP/FN at 0.42/0.15: the long keeper lowers the bump from 0.48 to 0.34 V (ff,
*   280 fF) and Q reaches 90% 20 ps sooner, but gains no load: 290 fF at ff
*   either way, 315 against 321 fF at tt, 325 against 334 fF at ss.
* Tristate: the long FN no longer helps an X written high enough: with TP 0.6
*   and TN 0.45 X reached only 0.89 V by the pulse's end at ss against the
*   four output fingers (0.99 V with the short keeper) and captures of a 0
*   failed. TP1 1.0 (a diffusion step on t1), TP2 0.69 (the widest whose PB pad
*   still stacks over TN2's P pad in the channel), TN 0.42 (less drain on X):
*   X reaches 1.26 V at ss (cedar_pdff_2: 1.43 V), and the extracted cell still
*   captures at ss, 100 C, 1.45 V.
* Output: OP 4x1.0, ON 4x0.65, as dfxtp_4.
* Extracted, 5 fF: Tsu+Tcq 257 ps tt, 434 ps ss (dfxtp_4 on the same bench:
*   468, 770): 0.55, 0.56.
* max_capacitance 0.26 pF: extracted captures hold at 315 fF tt, 325 ss, 290 ff,
*   365 sf and 450 fs (100 C, 1.60 V), 431 sf and over 500 fs (-40 C, 1.95 V);
*   ff fails from 293 fF (Q short of 0.9 VDD at the sample). On the same bench
*   dfxtp_4 holds 362 fF and fails at 365 fF (ff), not its Liberty 0.547 pF.
.SUBCKT cedar_pdff_4 CLK D VGND VNB VPB VPWR Q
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
XTP2 X   PB   t1   VPB sky130_fd_pr__pfet_01v8_hvt W=0.69 L=0.15
XTP1 t1  D    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XTN2 X   P    t2   VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XTN1 t2  D    VGND VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XFP  X   Y    PB   VPB sky130_fd_pr__pfet_01v8_hvt W=0.5  L=0.5
XFN  X   Y    P    VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.5
* keeper's inverter
XYP  Y   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XYN  Y   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
* output
XOP1 Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XOP2 Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XOP3 Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XOP4 Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XON1 Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
XON2 Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
XON3 Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
XON4 Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
.ENDS
