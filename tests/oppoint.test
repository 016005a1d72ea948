# Operating-point figures of the cell's devices
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests oppoint]
file delete -force $scratch
file mkdir $scratch

set unit_request [file join $root requests scpa_unit.tcl]
set corners [craftdrive::spice::corners [file join $root signoff scpa_cells.limits.toml]]

proc case {name} {
    return [file join $::cases $name]
}

proc module_deck {corner} {
    return [craftdrive::oppoint::deck [craftdrive::request::read $::unit_request] [dict get $::corners $corner]]
}

# Reading a committed tt run
test oppoint-read-1 {the figures of a tt run, as printed} -body {
    set figures [craftdrive::oppoint::read_log [case oppoint_tt.log]]
    list [dict size $figures] [dict get $figures n5_id_fall2] [dict get $figures p5_qg_low] [dict get $figures mim_load]
} -result {20 297.777 2.1563 99.4514}

test oppoint-read-2 {a garbled figure fails, naming the log and the figure} -body {
    craftdrive::oppoint::read_log [case oppoint_garbled.log]
} -returnCodes error -result "[case oppoint_garbled.log]: figure n5_qg is not a number: \"n5_qg = 6.24O8\""

test oppoint-read-3 {a run without any p18 figure fails, naming the class} -body {
    craftdrive::oppoint::read_log [case oppoint_no_p18.log]
} -returnCodes error -result "[case oppoint_no_p18.log]: no figures of device class p18"

test oppoint-read-4 {a figure below zero fails} -body {
    set text [string map {"p5_cj = 0.395182" "p5_cj = -0.395182"} [craftdrive::util::read_file [case oppoint_tt.log]]]
    craftdrive::oppoint::read $text flipped.log
} -returnCodes error -result {flipped.log: figure p5_cj is -0.395182, but it must be positive}

test oppoint-read-5 {a missing log fails, naming it} -body {
    craftdrive::oppoint::read_log [file join $scratch none run.log]
} -returnCodes error -result "[file join $scratch none run.log]: ngspice left no log"

test oppoint-classes-1 {every figure belongs to one of the six device classes} -body {
    set classes [craftdrive::oppoint::classes]
    list [dict size $classes] [lsort -unique [dict values $classes]]
} -result {20 {mim n18 n5 p18 p5 pair}}

# Tables
test oppoint-table-1 {a corner missing from the tables fails, naming it} -body {
    set figures [craftdrive::oppoint::read_log [case oppoint_tt.log]]
    craftdrive::oppoint::table [dict create tt $figures ff $figures] ss
} -returnCodes error -result {no operating-point figures for corner ss (corners: tt, ff)}

test oppoint-text-1 {the text table has a column per corner and fixed decimals} -body {
    set figures [craftdrive::oppoint::read_log [case oppoint_tt.log]]
    lrange [split [craftdrive::oppoint::text [dict create tt $figures ss $figures]] \n] 0 1
} -result {{figure         unit          tt        ss} {n5_id_fall2    uA/um    297.777   297.777}}

# Decks
test oppoint-deck-1 {the deck runs at the request's supplies} -body {
    set request [craftdrive::request::read $unit_request]
    dict set request vdd 1.8
    set deck [craftdrive::oppoint::deck $request [dict get $corners tt]]
    list [lindex [split $deck \n] 0] [regexp -all -line {^\.param vdd=} $deck] [regexp -line {^\.param vdd=1\.8$} $deck]
} -result {{scpa_unit device operating points at tt} 1 1}

test oppoint-deck-2 {every device is written fingered, with its junctions} -body {
    set devices [regexp -all -inline -line {^X.*$} [module_deck tt]]
    list [llength $devices] [llength [lsearch -all -regexp $devices { m=[123] ad=\S+ as=\S+ pd=\S+ ps=\S+$}]]
} -result {19 19}

test oppoint-deck-3 {a load with no capacitor cell fails} -body {
    set request [craftdrive::request::read $unit_request]
    dict set request load_fF 75
    craftdrive::oppoint::deck $request [dict get $corners tt]
} -returnCodes error -result {no capacitor cell for a load of 75 fF (100, 50, 25)}

# Against a hand-written deck
test oppoint-hand-1 {n5_id_mid agrees with a plain nfet deck within 1 %} -body {
    craftdrive::spice::run [module_deck tt] [file join $scratch module_tt]
    set module [craftdrive::oppoint::read_log [file join $scratch module_tt run.log]]
    set lines [split [craftdrive::util::read_file [case oppoint_hand_id.sp]] \n]
    set hand [lindex $lines 0]\n[craftdrive::spice::corner_header sky130A [dict get $corners tt]][join [lrange $lines 1 end] \n]
    set current [dict get [craftdrive::spice::run $hand [file join $scratch hand] -expect id] id]
    set mid [dict get $module n5_id_mid]
    expr {abs($current / 10.0 - $mid) / $mid < 0.01}
} -result 1

test oppoint-hand-2 {a run that printed one figure less fails, naming it} -body {
    set deck [join [lsearch -all -inline -not [split [module_deck tt] \n] {echo "n5_qg = *}] \n]
    craftdrive::spice::run $deck [file join $scratch short]
    craftdrive::oppoint::read_log [file join $scratch short run.log]
} -returnCodes error -result "[file join $scratch short run.log]: figure n5_qg was not printed"

# Whole runs
test oppoint-run-1 {every corner of the unit request gives every figure, faster at ff than at ss} -body {
    set tables [craftdrive::oppoint::run $unit_request -out [file join $scratch run] -jobs 3]
    set names [lsort [dict keys $craftdrive::oppoint::figures]]
    list [dict keys $tables] [lsort -unique [lmap {corner figures} $tables {expr {[lsort [dict keys $figures]] eq $names}}]] \
        [expr {[dict get $tables ff n5_id_fall2] > [dict get $tables ss n5_id_fall2]}]
} -result {{tt ss ff} 1 1}

test oppoint-run-2 {a corner without a table in the specification fails before any run} -body {
    list [catch {craftdrive::oppoint::run [case oppoint_request_sf.tcl] -out [file join $scratch sf]} message] \
        $message [file exists [file join $scratch sf]]
} -match glob -result [list 1 "[case oppoint_request_sf.tcl]: corner sf is not in *scpa_cells.limits.toml (corners: tt, ss, ff)" 0]

test oppoint-run-3 {a failing child fails the run, naming its corner} -setup {
    set saved $craftdrive::oppoint::child
    set craftdrive::oppoint::child {puts stderr "ngspice crashed"; exit 1}
} -body {
    craftdrive::oppoint::run $unit_request -out [file join $scratch crash] -jobs 1
} -cleanup {
    set craftdrive::oppoint::child $saved
} -returnCodes error -result {corner tt: ngspice crashed}

cleanupTests
