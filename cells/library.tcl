# What each cedar cell is: its kind, pins and the kit cell it is measured
# against. Views (Liberty, Verilog, datasheet) and benches read this table;
# a cell's topology lives in its CDL and its drawing in its Tcl proc.
#   kind  ff: edge-triggered flop  (clock, edge, data, output)
#   ref     the sky130_fd_sc_hd cell it replaces, measured beside it
#   maxcap  largest load on the output (pF) the cell is characterised and
#           guaranteed for (tests/checks capture at it)
set ::library {
    cedar_pdff_1 {
        kind ff clock CLK edge rise data D output Q ref dfxtp_1 maxcap 0.05
        title "explicit-pulsed D flip-flop, rising edge, drive 1"
    }
}
# The kit cells measured as references use the same description.
set ::kitcells {
    dfxtp_1 { kind ff clock CLK edge rise data D output Q maxcap 0.16 }
}
proc cellinfo {cell} {
    if {[dict exists $::library $cell]} { return [dict get $::library $cell] }
    set short [regsub {^sky130_fd_sc_hd__} $cell ""]
    if {[dict exists $::kitcells $short]} { return [dict get $::kitcells $short] }
    error "unknown cell '$cell' (cedar cells: [join [dict keys $::library] {, }])"
}
