# OpenSTA on a merged cedar Liberty: every cell as a register-to-register pair
# (r0 -> r1) clocked together, so that the report has a path through each cell
# and a setup and a hold check that use its tables.
# Run: sta -no_init -exit flow/sta_check.tcl, with env CEDAR_LIB (Liberty),
# CEDAR_CELLS (cells), CEDAR_OUT (folder for the netlist).
set lib $env(CEDAR_LIB)
set out $env(CEDAR_OUT)
file mkdir $out
set v "module top (clk, d, q);\n  input clk, d;\n  output q;\n"
set prev d
set i 0
foreach cell $env(CEDAR_CELLS) {
    append v "  wire n${i}a, n${i}b;\n"
    append v "  $cell r${i}a (.CLK(clk), .D($prev), .Q(n${i}a));\n"
    append v "  $cell r${i}b (.CLK(clk), .D(n${i}a), .Q(n${i}b));\n"
    set prev n${i}b
    incr i
}
append v "  assign q = $prev;\nendmodule\n"
set f [open $out/top.v w]; puts $f $v; close $f
read_liberty $lib
read_verilog $out/top.v
link_design top
create_clock -name clk -period 3 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports d]
set_output_delay 0.5 -clock clk [get_ports q]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports q]
set i 0
foreach cell $env(CEDAR_CELLS) {
    puts "sta: path through $cell"
    report_checks -path_delay max -from [get_pins r${i}a/CLK] -to [get_pins r${i}b/D] -digits 4
    report_checks -path_delay min -from [get_pins r${i}a/CLK] -to [get_pins r${i}b/D] -digits 4
    incr i
}
