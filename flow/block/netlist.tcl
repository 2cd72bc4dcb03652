# The routed block's netlist with power pins, for LVS: every instance of the
# final database, fill and tap cells included (netgen's sky130A set-up ignores
# those classes on the layout side and so does it here).
# Env: BLOCK_ODB (6_final.odb), BLOCK_OUT (the .v to write), TECH_LEF, SC_LEF,
# ADDITIONAL_LEFS. Run: openroad -exit -no_init flow/block/netlist.tcl
read_db $::env(BLOCK_ODB)
write_verilog -include_pwr_gnd $::env(BLOCK_OUT)
puts "netlist: wrote $::env(BLOCK_OUT)"
