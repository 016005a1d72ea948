# craftdrive: sizes, draws and proves the class-G SCPA unit cell on SKY130
package require Tcl 8.6

namespace eval craftdrive {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

foreach part {util request record drive size route netlist spice oppoint firstcut measure benches sweep stress magic refine margins extracted floor} {
    source [file join $craftdrive::home $part.tcl]
}

# Layout procedures need Magic's commands
if {[info commands ::magic::paint] ne ""} {
    source [file join $craftdrive::home layout.tcl]
    source [file join $craftdrive::home unit_layout.tcl]
}

package provide craftdrive 0.1
