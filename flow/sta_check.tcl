# OpenSTA on a merged cedar Liberty: every cell as a register-to-register pair
# (r0 -> r1) clocked together, so that the report has a path through each cell
# and a setup and a hold check that use its tables.
# Run: sta -no_init -exit flow/sta_check.tcl, with env CEDAR_LIB (Liberty),
# CEDAR_CELLS (cells), CEDAR_OUT (folder for the netlist).
# A cell's asynchronous pin is driven from the port rst_n, so that its
# recovery and removal checks are timed too.
source [file join [file dirname [info script]] .. cells library.tcl]
set lib $env(CEDAR_LIB)
set out $env(CEDAR_OUT)
file mkdir $out
set v "module top (clk, rst_n, d, q);\n  input clk, rst_n, d;\n  output q;\n"
set prev d
set i 0
foreach cell $env(CEDAR_CELLS) {
    set info [cellinfo $cell]
    lassign [asyncpin $info] apin
    set a [expr {$apin ne "" ? ", .$apin\(rst_n)" : ""}]
    set c [dict get $info clock]; set d [dict get $info data]; set q [dict get $info output]
    append v "  wire n${i}a, n${i}b;\n"
    append v "  $cell r${i}a (.$c\(clk), .$d\($prev), .$q\(n${i}a)$a);\n"
    append v "  $cell r${i}b (.$c\(clk), .$d\(n${i}a), .$q\(n${i}b)$a);\n"
    set prev n${i}b
    incr i
}
append v "  assign q = $prev;\nendmodule\n"
set f [open $out/top.v w]; puts $f $v; close $f
read_liberty $lib
read_verilog $out/top.v
link_design top
create_clock -name clk -period 3 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {d rst_n}]
set_output_delay 0.5 -clock clk [get_ports q]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports q]
set i 0
foreach cell $env(CEDAR_CELLS) {
    set info [cellinfo $cell]
    puts "sta: path through $cell"
    report_checks -path_delay max -from [get_pins r${i}a/[dict get $info clock]] -to [get_pins r${i}b/[dict get $info data]] -digits 4
    report_checks -path_delay min -from [get_pins r${i}a/[dict get $info clock]] -to [get_pins r${i}b/[dict get $info data]] -digits 4
    lassign [asyncpin $info] apin
    if {$apin ne ""} {
        puts "sta: recovery and removal of $cell"
        report_checks -path_delay max -to [get_pins r${i}b/$apin] -digits 4
        report_checks -path_delay min -to [get_pins r${i}b/$apin] -digits 4
    }
    incr i
}
