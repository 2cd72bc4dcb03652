* cedar_pdff_2: explicit-pulsed D flip-flop, rising edge, Q non-inverted, drive 2.
* Hand-written LVS reference; never derived from the layout.
*
* Pulse generator and NAND/inverter (P, PB) exactly as cedar_pdff_1 (see its CDL).
* Keeper: cedar_pdff_1's feedback inverter reads Q, so a slow Q under a heavy
*   load pulls X back after the pulse (captures fail from 80-100 fF). Here it
*   reads Y, the output of its own inverter YP/YN from X, which no load sees;
*   what limits the load is Q settling to 90% within 0.9 periods (the capture
*   bench), as for the kit cell. Its rails stay PB and P, and its feedback
*   inverter FP/FN is long-channel as in cedar_pdff_1: FN 0.42/0.5, FP 0.5/0.5
*   (W=0.42 is the broken ss bin of pfet_01v8_hvt at L 0.4-0.6).
*   On PB/P the keeper first helps the write, then, once Y has flipped, fights
*   it: FN (source P, high in the pulse) pulls an X being written low back up,
*   a bump at the pulse's trailing edge that delays Q's rise. Extracted, against
*   the same netlist with FP/FN at 0.42/0.15: the long keeper lowers the bump
*   from 0.68 to 0.42 V (ff, 150 fF; tt 0.45 to 0.27 V), Q reaches 90% 40 ps
*   sooner and the largest load held at ff goes from 150 to 155 fF (tt 170 and
*   ss 180 fF either way); at 5 fF its weaker help costs 16-25 ps of Tcq
*   (Tsu+Tcq 182 to 203 ps, tt).
*   YP/YN minimum (0.42): less load on X, and a slower Y keeps FP helping an X
*   written low for longer (schematic: bump 0.42 to 0.37 V, 3 fF more load).
* Tristate TP 0.6, TN 0.45: TN2 and TP2 each need a gate pad in the channel of
*   their column, one above the other; wider devices leave no room. X written
*   high reaches 1.43 V by the pulse's end at ss (cedar_pdff_1: 1.53 V); the
*   extracted cell still captures at ss, 100 C, 1.45 V.
* Output: OP 2x1.0, ON 2x0.65, as dfxtp_2.
* Extracted, 5 fF: Tsu+Tcq 203 ps tt, 318 ps ss (dfxtp_2 on the same bench:
*   442, 738): 0.46, 0.43.
* max_capacitance 0.14 pF: extracted captures hold at 170 fF tt, 180 ss, 155 ff,
*   195 sf and 250 fs (100 C, 1.60 V), 225 sf and over 300 fs (-40 C, 1.95 V);
*   ff fails from 160 fF (Q short of 0.9 VDD at the sample). On the same bench
*   dfxtp_2 holds 187 fF and fails at 190 fF (ff), not its Liberty 0.303 pF.
.SUBCKT cedar_pdff_2 CLK D VGND VNB VPB VPWR Q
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
XTP2 X   PB   t1   VPB sky130_fd_pr__pfet_01v8_hvt W=0.6  L=0.15
XTP1 t1  D    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.6  L=0.15
XTN2 X   P    t2   VNB sky130_fd_pr__nfet_01v8     W=0.45 L=0.15
XTN1 t2  D    VGND VNB sky130_fd_pr__nfet_01v8     W=0.45 L=0.15
XFP  X   Y    PB   VPB sky130_fd_pr__pfet_01v8_hvt W=0.5  L=0.5
XFN  X   Y    P    VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.5
* keeper's inverter
XYP  Y   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XYN  Y   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
* output
XOP1 Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XOP2 Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XON1 Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
XON2 Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
.ENDS
