# The process kit, read in this one place: PDK names it (default sky130A) and
# PDK_ROOT is the folder that holds it. Scripts ask kit::path for a kit file;
# run as a script it prints the kit's folder (make reads it once, before any
# step runs) or stops with a message naming what is missing.
#   tclsh tech/kit.tcl            the kit's folder
#   tclsh tech/kit.tcl <file>     a file of the kit, {PDK} standing for its name
namespace eval kit {
    variable default sky130A
    # what cedar needs of a kit: the library it drops into
    variable needs libs.ref/sky130_fd_sc_hd
}
proc kit::name {} {
    variable default
    expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : $default}
}
proc kit::root {} {
    variable needs; variable default
    set name [name]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: set it to the folder that holds the kit $name (PDK names the kit)"
    }
    set root [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $root]} {
        set held [lsort [lmap d [glob -nocomplain -types d -tails -directory $::env(PDK_ROOT) *] {
            expr {[file isdirectory [file join $::env(PDK_ROOT) $d $needs]] ? $d : [continue]}
        }]]
        error "no kit '$name' in PDK_ROOT=$::env(PDK_ROOT): [expr {[llength $held] ? "kits there: [join $held {, }]" : "it holds no sky130 kit"}] (PDK names the kit, default $default)"
    }
    if {![file isdirectory [file join $root $needs]]} {
        error "kit '$name' in PDK_ROOT=$::env(PDK_ROOT) has no $needs: cedar drops into sky130_fd_sc_hd"
    }
    return $root
}
proc kit::path {rel} {
    set f [file join [root] [string map [list "{PDK}" [name]] $rel]]
    if {![file exists $f]} { error "kit '[name]' has no $rel: no file $f" }
    return $f
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} { puts stderr "usage: tclsh tech/kit.tcl ?file?"; exit 2 }
    if {[catch {expr {[llength $::argv] ? [kit::path [lindex $::argv 0]] : [kit::root]}} r]} {
        puts stderr "kit: $r"; exit 2
    }
    puts $r
}
