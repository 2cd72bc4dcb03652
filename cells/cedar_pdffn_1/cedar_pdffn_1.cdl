* cedar_pdffn_1: explicit-pulsed D flip-flop, falling edge (CLK_N), Q non-inverted.
* Hand-written LVS reference; never derived from the layout.
*
* Pulse generator: the complement of cedar_pdff_1's (Venkatraman et al., GLSVLSI'08,
* sec. 3), every device swapped n <-> p and every rail swapped, so that it fires on
* the falling edge of CLK_N without a clock inverter:
*   N1 pulls Z down while CLK_N is high. On the CLK_N fall N2, a pass device whose
*   gate is tied high, discharges W into CLK_N against P2 (gate Z); W turns P1 on,
*   which pulls Z up. P = NOR(Z, CLK_N) and PB = not P frame a pulse lasting from the
*   CLK_N fall until Z rises. The latch is cedar_pdff_1's, unchanged.
*   Why not an inverter on CLK_N in front of cedar_pdff_1's generator (sweeps over
*   tt/ss/ff/sf/fs, 1.60-1.95 V, -40/100 C, schematic): that generator is ratioed,
*   the clock driver charges W through P2 against N2, and an in-cell inverter is
*   not the ideal source the rising cell gets. With an hvt inverter pfet of 0.64 W
*   and 0.64 the internal clock sagged to 1.42 V and no pulse ended; at 1.0 the pulse
*   lasted 970 ps at tt and the whole phase at ff (hold fails); at 2.0 still 530 ps
*   at ff and 465 at ss, against 214/346 ps for the rising cell. Tsu+Tcq was no
*   better (the inverter delay moves Tcq and setup by the same amount). The
*   complementary generator is driven by the clock pin itself, has no inverter delay
*   and no extra devices (18, as cedar_pdff_1).
*   Sizing:
*   - P1 0.5/0.5 sets the pulse width: 223 ps tt, 374 ss, 139 ff(-40 C), 301 sf, 271
*     fs, 409 ss at -40 C, 119 ff at 100 C. At L=0.3 the pulse is 39 ps at ff 100 C
*     (a runt); at L=1.0 it is 530-960 ps and only adds hold time. W 0.5, not 0.42:
*     the ss model of pfet_01v8_hvt at W=0.42 is broken for L 0.4-0.6.
*   - P2 0.5/0.5 is the weak keeper of W, N2 0.42/0.15 the pass device; N2 at 0.64
*     or P2 at L=1.0 change Tcq by < 1 ps.
*   - NOR pfets NP1/NP2 1.0 (series hvt, they raise P): at 0.64 the pulse peaks at
*     only 1.21 V at ff 100 C; at 1.0 it reaches 1.94 V. Tsu+Tcq at tt 115 ps either
*     way from 0.84 up.
*   - IP/IN 0.64/0.42 drive PB; 0.84/0.64 adds 1 ps.
*   After extraction the pulse is 451 ps tt, 770 ss, 280 ff (cedar_pdff_1: 383, 585,
*   341), its peak 1.32 V at sf 100 C (P rises through the series hvt NOR); captures
*   and setup/hold searches pass at tt/ss/ff/sf/fs and ss -40 C, ff 100 C.
* Latch: as cedar_pdff_1 (tristate inverter writing X, static keeper FP/FN on the
*   PB/P rails with long channels, output inverter OP/ON); see its CDL. Extracted,
*   captures hold to 60 fF at all seven corners above and fail at 70 fF (ff -40 C,
*   ss -40 C), so max_capacitance is 50 fF, as cedar_pdff_1.
* Note: transient runs of this schematic (no junction caps) can stop with "timestep
*   too small" after tens of cycles (trapezoidal ringing on W and t2); the extracted
*   netlist runs clean. Judge on the extracted netlist.
.SUBCKT cedar_pdffn_1 CLK_N D VGND VNB VPB VPWR Q
* pulse generator
XN1  Z   CLK_N VGND  VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XN2  W   VPWR  CLK_N VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XP1  Z   W     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt W=0.5  L=0.5
XP2  W   Z     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt W=0.5  L=0.5
XNP1 m1  Z     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XNP2 P   CLK_N m1    VPB sky130_fd_pr__pfet_01v8_hvt W=1.0  L=0.15
XNN1 P   CLK_N VGND  VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XNN2 P   Z     VGND  VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
XIP  PB  P     VPWR  VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XIN  PB  P     VGND  VNB sky130_fd_pr__nfet_01v8     W=0.42 L=0.15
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
