# Magic LVS extraction of the merged block GDS: devices and connectivity, the
# cells as subcircuits (kit and cedar alike, read from their GDS).
# Env: BLOCK_GDS, BLOCK_TOP, BLOCK_OUT (the .spice to write). Run with flow/magic.sh
# from the folder that is to hold the .ext files.
set top $env(BLOCK_TOP)
drc off
gds read $env(BLOCK_GDS)
load $top
select top cell
extract path [pwd]
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $env(BLOCK_OUT) $top
puts "extract: wrote $env(BLOCK_OUT)"
quit -noprompt
