# OpenSTA on a merged cedar Liberty, the test netlist timed as a user's block
# would be. Every cell is a register-to-register pair (r<i>a -> r<i>b) clocked
# together, so that each cell has a path and a setup and a hold check of its
# own. Between the two flops goes the hold delay the Liberty asks for (Dmin:
# the hold requirement less the minimum clock-to-Q, at the path's slews), of
# kit delay cells (the kit's Liberty of the same corner). A cell's
# asynchronous pin is released by a synchroniser flop (the kit's dfxtp_1, D
# from the port rst_n), through the removal delay the Liberty asks for (the
# removal time less the synchroniser's minimum clock-to-Q), of the same delay
# cells, so that its recovery and removal checks are timed too. The clock has
# the inputs' transition: an ideal clock's would be 0, below the tables'
# first index, and the constraints would be extrapolated.
# Prints, per cell, for tests/checks/liberty.tcl:
#   sta: <cell> hold|removal delay <pin> rise|fall asked <ns> inserted <n> x <kit cell> <ns>
#   sta: <cell> setup|hold|recovery|removal <pin> rise|fall slack <ns> MET|VIOLATED library time <ns>
#   sta: <cell> setup|hold|recovery|removal <pin> rise|fall none      (no such check)
# (<pin> the constrained pin of r<i>b, rise|fall its edge; a library time in
# the Liberty's sign: a negative setup is printed negative), then every
# check's path in full, and "sta: done" last.
# Run: sta -no_init -exit flow/sta_check.tcl, with env CEDAR_LIB (merged
# Liberty), CEDAR_KITLIB (the kit's Liberty of the same corner), CEDAR_CELLS
# (cells), CEDAR_OUT (folder for the netlists).
source [file join [file dirname [info script]] .. cells library.tcl]
set cells $env(CEDAR_CELLS)
set out $env(CEDAR_OUT)
file mkdir $out
set period 3
set slew 0.05
set delaycell sky130_fd_sc_hd__dlygate4sd1_1
set syncflop sky130_fd_sc_hd__dfxtp_1
# a chain that would need more delay cells stops here, short of what was asked
set maxchain 20
read_liberty $env(CEDAR_KITLIB)
read_liberty $env(CEDAR_LIB)

# the constrained pins of a cell's r<i>b: {kind pin edge} for each check
proc items {cell} {
    set info [cellinfo $cell]
    set out {}
    foreach kind {setup hold} { foreach e {rise fall} { lappend out [list $kind [dict get $info data] $e] } }
    # the asynchronous pins are active low: their release is a rise
    lassign [asyncpin $info] apin
    if {$apin ne ""} { foreach kind {recovery removal} { lappend out [list $kind $apin rise] } }
    return $out
}
# the delays asked for: {kind pin edge} of the checks a chain serves
proc delayed {cell} { lmap it [items $cell] { expr {[lindex $it 0] in {hold removal} ? $it : [continue]} } }

# A chain of n delay cells from net `from`; returns the net it ends on.
proc chain {name from n} {
    upvar body body wires wires
    for {set k 1} {$k <= $n} {incr k} {
        append body "  $::delaycell $name$k (.A($from), .X($name${k}x));\n"
        lappend wires $name${k}x
        set from $name${k}x
    }
    return $from
}
# The netlist with len(<cell>,hold) and len(<cell>,removal) delay cells,
# module top<pass>, linked with its constraints.
proc netlist {pass} {
    global cells len out period slew syncflop
    set body ""; set wires {}; set outs {}
    set i 0
    foreach cell $cells {
        set info [cellinfo $cell]
        set c [dict get $info clock]; set d [dict get $info data]; set q [dict get $info output]
        lassign [asyncpin $info] apin
        set a ""
        if {$apin ne ""} {
            append body "  $syncflop s$i (.CLK(clk), .D(rst_n), .Q(s${i}q));\n"
            lappend wires s${i}q
            set a ", .$apin\([chain r${i}r s${i}q $len($cell,removal)])"
        }
        append body "  $cell r${i}a (.$c\(clk), .$d\(d), .$q\(r${i}aq)$a);\n"
        lappend wires r${i}aq
        append body "  $cell r${i}b (.$c\(clk), .$d\([chain r${i}h r${i}aq $len($cell,hold)]), .$q\(q$i)$a);\n"
        lappend outs q$i
        incr i
    }
    set v "module top$pass (clk, rst_n, d, [join $outs {, }]);\n  input clk, rst_n, d;\n  output [join $outs {, }];\n"
    append v "  wire [join $wires {, }];\n$body" "endmodule\n"
    set f [open $out/top$pass.v w]; puts -nonewline $f $v; close $f
    read_verilog $out/top$pass.v
    link_design top$pass
    create_clock -name clk -period $period [get_ports clk]
    set_clock_transition $slew [all_clocks]
    set_input_delay 0.5 -clock clk [get_ports {d rst_n}]
    set_output_delay 0.5 -clock clk [all_outputs]
    set_input_transition $slew [all_inputs]
    set_load 0.005 [all_outputs]
}

# The check of `kind` on r<i>b's pin for the pin's edge: {slack libtime
# start end}, times in ns (libtime in the Liberty's sign, start and end the
# arrivals where the chain into the pin begins and at the pin), or {} when
# there is none. (A search frees the path ends found before: read them first.)
proc check {i cell kind pin edge} {
    set mm [expr {$kind in {setup recovery} ? "max" : "min"}]
    set to [get_pins r${i}b/$pin]
    if {[catch {find_timing_paths -path_delay $mm -${edge}_to $to} ends] || ![llength $ends]} { return {} }
    set pe [lindex $ends 0]
    if {[$pe check_role] ne $kind} { return {} }
    set arr {}
    foreach p [get_property $pe points] { dict set arr [get_full_name [get_property $p pin]] [get_property $p arrival] }
    set start [expr {$kind in {recovery removal} ? "s$i/Q" : "r${i}a/[dict get [cellinfo $cell] output]"}]
    if {![dict exists $arr $start]} { return {} }
    list [get_property $pe slack] [expr {[$pe margin]*1e9}] [dict get $arr $start] [dict get $arr [get_full_name $to]]
}

# Pass 0, no delay cells: the delay each hold and removal check asks for is
# minus its slack there (its requirement less the arrival at the pin). Then a
# delay cell more on each chain whose delay is short of it, until none is (or
# the chain is maxchain long); the checks are then judged as they come out.
foreach cell $cells { foreach k {hold removal} { set len($cell,$k) 0 } }
set pass 0
netlist $pass
set i 0
foreach cell $cells {
    foreach it [delayed $cell] {
        lassign $it kind pin edge
        set r [check $i $cell $kind $pin $edge]
        set asked($cell,$it) [expr {[llength $r] ? -[lindex $r 0] : ""}]
    }
    incr i
}
while 1 {
    set short 0
    set i 0
    foreach cell $cells {
        foreach it [delayed $cell] {
            lassign $it kind
            set a $asked($cell,$it)
            set r [check $i $cell {*}$it]
            set got($cell,$it) [expr {[llength $r] ? [lindex $r 3] - [lindex $r 2] : 0}]
            if {$a ne "" && $got($cell,$it) < $a && $len($cell,$kind) < $maxchain} { set grow($cell,$kind) 1 }
        }
        incr i
    }
    foreach g [array names grow] { incr len($g); incr short }
    array unset grow
    if {!$short} break
    netlist [incr pass]
}

# the judgement: one line per item, then the paths in full
set i 0
set full {}
foreach cell $cells {
    foreach it [delayed $cell] {
        lassign $it kind pin edge
        set a $asked($cell,$it)
        if {$a eq ""} { puts "sta: $cell $kind delay $pin $edge asked none"; continue }
        puts [format "sta: %s %s delay %s %s asked %.6f ns inserted %d x %s %.6f ns" \
            $cell $kind $pin $edge $a $len($cell,$kind) $delaycell $got($cell,$it)]
    }
    foreach it [items $cell] {
        lassign $it kind pin edge
        set r [check $i $cell $kind $pin $edge]
        if {![llength $r]} { puts "sta: $cell $kind $pin $edge none"; continue }
        lassign $r s t
        puts [format "sta: %s %s %s %s slack %.6f %s library time %.6f" $cell $kind $pin $edge $s [expr {$s >= 0 ? "MET" : "VIOLATED"}] $t]
        lappend full [list $kind $i $pin $edge]
    }
    incr i
}
foreach f $full {
    lassign $f kind i pin edge
    puts "\npath of [lindex $cells $i] $kind $pin $edge:"
    report_checks -path_delay [expr {$kind in {setup recovery} ? "max" : "min"}] -${edge}_to [get_pins r${i}b/$pin] -digits 4
}
puts "sta: done"
