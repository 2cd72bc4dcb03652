# What each cedar cell is: its kind, pins and the kit cell it is measured
# against. Views (Liberty, Verilog, datasheet) and benches read this table;
# a cell's topology lives in its CDL and its drawing in its Tcl proc.
#   kind  ff: edge-triggered flop  (clock, edge, data, output; reset or set:
#         an active-low asynchronous clear or preset pin)
#   ref     the sky130_fd_sc_hd cell it replaces, measured beside it
#   maxcap  largest load on the output (pF) the cell is characterised and
#           guaranteed for (tests/checks capture at it)
#   pulse   a cell whose latch a pulse opens, measured by the margins benches
#           (char/margins.tcl): the pulse net and its complement (active high
#           and low; internal nets named in the drawing), which drive the latch
#   kept    the latch's kept node (named in the drawing)
#   fight   for each value written into Q, the CDL devices that fight: the
#           writer (a device of the tristate's stack, all carrying its current)
#           and the keeper device that holds the old value. The CDL writes a
#           device's drain first, on the side of the kept node.
set ::library {
    cedar_pdff_1 {
        kind ff clock CLK edge rise data D output Q ref dfxtp_1 maxcap 0.05
        pulse {P PB} kept X fight {1 {XTN2 XFP} 0 {XTP2 XFN}}
        title "explicit-pulsed D flip-flop, rising edge, drive 1"
    }
    cedar_pdff_2 {
        kind ff clock CLK edge rise data D output Q ref dfxtp_2 maxcap 0.14
        pulse {P PB} kept X fight {1 {XTN2 XFP} 0 {XTP2 XFN}}
        title "explicit-pulsed D flip-flop, rising edge, drive 2"
    }
    cedar_pdff_4 {
        kind ff clock CLK edge rise data D output Q ref dfxtp_4 maxcap 0.26
        pulse {P PB} kept X fight {1 {XTN2 XFP} 0 {XTP2 XFN}}
        title "explicit-pulsed D flip-flop, rising edge, drive 4"
    }
    cedar_pdffr_1 {
        kind ff clock CLK edge rise data D output Q reset RESET_B ref dfrtp_1 maxcap 0.05
        pulse {P PB} kept X fight {1 {XTN2 XFP} 0 {XTP2 XFN}}
        title "explicit-pulsed D flip-flop, rising edge, asynchronous active-low reset, drive 1"
    }
    cedar_pdffs_1 {
        kind ff clock CLK edge rise data D output Q set SET_B ref dfstp_1 maxcap 0.05
        pulse {P PB} kept X fight {1 {XTN2 XFP} 0 {XTP2 XFN}}
        title "explicit-pulsed D flip-flop, rising edge, asynchronous active-low set, drive 1"
    }
    cedar_pdffn_1 {
        kind ff clock CLK_N edge fall data D output Q ref dfrtn_1 maxcap 0.05
        pulse {P PB} kept X fight {1 {XTN2 XFP} 0 {XTP2 XFN}}
        title "explicit-pulsed D flip-flop, falling edge, drive 1"
    }
}
# The kit cells measured as references use the same description.
set ::kitcells {
    dfxtp_1 { kind ff clock CLK edge rise data D output Q maxcap 0.16 }
    dfxtp_2 { kind ff clock CLK edge rise data D output Q maxcap 0.30 }
    dfxtp_4 { kind ff clock CLK edge rise data D output Q maxcap 0.55 }
    dfrtp_1 { kind ff clock CLK edge rise data D output Q reset RESET_B maxcap 0.17 }
    dfstp_1 { kind ff clock CLK edge rise data D output Q set SET_B maxcap 0.17 }
    dfrtn_1 { kind ff clock CLK_N edge fall data D output Q reset RESET_B maxcap 0.17 }
}
# A cell's active-low asynchronous pin and the value it forces Q to (0 for a
# reset, 1 for a set), or {} for a cell without one.
proc asyncpin {info} {
    foreach {k f} {reset 0 set 1} { if {[dict exists $info $k]} { return [list [dict get $info $k] $f] } }
    return {}
}
proc cellinfo {cell} {
    if {[dict exists $::library $cell]} { return [dict get $::library $cell] }
    set short [regsub {^sky130_fd_sc_hd__} $cell ""]
    if {[dict exists $::kitcells $short]} { return [dict get $::kitcells $short] }
    error "unknown cell '$cell' (cedar cells: [join [dict keys $::library] {, }])"
}
