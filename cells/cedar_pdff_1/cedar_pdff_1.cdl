* cedar_pdff_1: explicit-pulsed D flip-flop, rising edge, Q non-inverted.
* Hand-written LVS reference; never derived from the layout.
*
* Pulse generator (Venkatraman et al., GLSVLSI'08, sec. 3), re-sized for SKY130:
*   P1 pulls Z up while CLK is low. On the CLK rise P2, a pass device whose gate is
*   tied low, charges W from CLK against N2 (gate Z); W turns N1 on, which pulls Z
*   down. PB = NAND(Z, CLK) and P = not PB frame a pulse lasting from the CLK rise
*   until Z falls.
*   Sizing (sweeps over tt/ss/ff/sf/fs, 1.60-1.95 V, -40/100 C, schematic):
*   - N2 0.42/1.0 is weak against P2 1.0/0.15 (its threshold sets how soon W rises);
*     with N2 at L=0.5 the sf corner never lets W rise and the "pulse" lasts the
*     whole high phase.
*   - N1 0.42/0.5 sets the pulse width: 211 ps tt, 340 ps ss, 162 ps ff. At L=0.3 the
*     sf corner fails; longer only adds hold time.
*   - Every pull-up is pfet_01v8_hvt, P2 and IP too. With pfet_01v8 there (P2 sets W,
*     IP opens the latch, both on the Tcq path) Tcq is 3% and hold 10% shorter
*     (schematic, tt), but fs at 100 C, 1.60 V fails to capture at 50 fF, which the
*     hvt cell does; and each pfet_01v8 cuts the cell's HVTP band, and a cut facing a
*     mirrored neighbour's cut across VPWR breaks hvtp.2 at some placements.
* Latch: tristate inverter writes X, its clocked devices TP2/TN2 next to X; OP/ON drive Q from X; the
*   keeper's feedback inverter FP/FN (long channel, L=0.5) closes the loop from Q.
*   Its rails are PB and P rather than VPWR and VGND: between pulses P=0 and PB=VDD,
*   so the keeper is static, and during the pulse it cannot fight the write. With
*   VPWR/VGND rails a static keeper needs L > 2 um to lose to the hvt pull-up stack
*   at sf/ff, which costs more area than the whole latch. FP is 0.5 wide, not the
*   minimum 0.42: the ss model of pfet_01v8_hvt at W=0.42 is broken between L=0.4
*   and 0.6 (off current 0.1-10 uA, on current above that of L=0.15, or no valid
*   bin); at W=0.5 L=0.5 its on and off currents order sanely across corners.
*   The keeper reads Q, so a slow Q under a heavy load can pull X back after the
*   pulse: captures hold to 60 fF at every corner and fail at 80 fF (sf, fs) and
*   100 fF (tt), so max_capacitance is 50 fF (cells/library.tcl), checked at every
*   corner. A keeper fed by its own small inverter holds to 160 fF (schematic),
*   for two more devices and about two more sites.
.SUBCKT cedar_pdff_1 CLK D VGND VNB VPB VPWR Q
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
XFP  X   Q    PB   VPB sky130_fd_pr__pfet_01v8_hvt W=0.5  L=0.5
XFN  X   Q    P    VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.5
XOP  Q   X    VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XON  Q   X    VGND VNB sky130_fd_pr__nfet_01v8     W=0.65 L=0.15
.ENDS
