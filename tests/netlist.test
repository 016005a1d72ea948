# Netlist writer
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests netlist]
file delete -force $scratch
set unit [craftdrive::record::read [file join $root sizing scpa_unit.tcl]]

# Round widths, so that the junctions can be worked out by hand. Each finger
# takes its share of the 0.29 um contact columns, sources on the even ones.
set round_switch {
    MN1 {model nfet_g5v0d10v5 w 12 l 0.5 fingers 4}
    MP1 {model pfet_g5v0d10v5 w 28 l 0.5 fingers 4}
    MN3 {model nfet_g5v0d10v5 w 140 l 0.5 fingers 20}
    MP3 {model pfet_g5v0d10v5 w 140 l 0.5 fingers 20}
    MWV {model pfet_g5v0d10v5 w 4 l 0.5 fingers 2}
    MWH {model pfet_g5v0d10v5 w 4 l 0.5 fingers 2}
}

proc switch_lines {switch pattern} {
    lsearch -inline -all [split [craftdrive::netlist::switch_cell [dict replace $::unit switch $switch]] \n] $pattern
}

# Switch
test netlist-switch-1 {ports in the order the layout and benches use} -body {
    lindex [lsearch -inline -all [split [craftdrive::netlist::switch_cell $unit] \n] .subckt*] 0
} -result {.subckt scpa_switch PLATE VDD VDD2 VSS GN1 GP1 GN3 GP3 GWV GWH DVDD}

test netlist-switch-2 {each device split into its fingers, with its terminals, body and junctions} -body {
    switch_lines $round_switch X*
} -result {{XMN1 PLATE GN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=4 ad=0.435 as=0.6525 pd=3.29 ps=4.935} {XMP1 PLATE GP1 VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=4 ad=1.015 as=1.5225 pd=7.29 ps=10.935} {XMN3 VDD GN3 X VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 m=20 ad=1.015 as=1.1165 pd=7.29 ps=8.019} {XMP3 PLATE GP3 X W sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 m=20 ad=1.015 as=1.1165 pd=7.29 ps=8.019} {XMWV W GWV DVDD W sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=2 ad=0.29 as=0.58 pd=2.29 ps=4.58} {XMWH W GWH VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=2 ad=0.29 as=0.58 pd=2.29 ps=4.58}}

test netlist-switch-3 {a record without the well switch fails} -body {
    craftdrive::netlist::switch_cell [craftdrive::record::read [file join $cases record_no_well_switch.tcl]]
} -returnCodes error -result {sizing record has no switch device MWV}

test netlist-switch-4 {an odd finger count has as many drain columns as source columns} -body {
    switch_lines [dict replace $round_switch MN1 {model nfet_g5v0d10v5 w 9 l 0.5 fingers 3}] XMN1*
} -result {{XMN1 PLATE GN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=3 ad=0.58 as=0.58 pd=4.38667 ps=4.38667}}

test netlist-switch-5 {a single finger has one column on each side} -body {
    switch_lines [dict replace $round_switch MN1 {model nfet_g5v0d10v5 w 2 l 0.5 fingers 1}] XMN1*
} -result {{XMN1 PLATE GN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58}}

test netlist-cap-1 {a capacitor cell is one MIM device, top plate first} -body {
    lsearch -inline -all [split [craftdrive::netlist::capacitor_cell $unit scpa_cap_50f 4.9] \n] {[X.]*}
} -result {{.subckt scpa_cap_50f TOP BOT} {XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9} {.ends scpa_cap_50f}}

# Unit cell
test netlist-unit-1 {ports of the unit cell, and the switch placed in it with DVDD last} -body {
    set lines [split [craftdrive::netlist::unit_cell $unit] \n]
    list [lsearch -inline -all $lines .subckt*] [lsearch -inline -all $lines XSW*] [lsearch -inline -all $lines .ends*]
} -result {{{.subckt scpa_unit CLK EN MODE PLATE VDD DVDD VDD2 VSS}} {{XSW PLATE VDD VDD2 VSS GN1 GP1 GN3 GP3 GWV GWH DVDD scpa_switch}} {{.ends scpa_unit}}}

test netlist-unit-2 {the clock inverter's two devices on 1.8 V models between DVDD and VSS} -body {
    lsearch -inline -all [split [craftdrive::netlist::unit_cell $unit] \n] XCLOCK_BAR_*
} -result {{XCLOCK_BAR_N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 m=1 ad=0.812 as=0.812 pd=6.18 ps=6.18} {XCLOCK_BAR_P CLKB CLK DVDD DVDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 m=2 ad=0.406 as=0.812 pd=3.09 ps=6.18}}

test netlist-unit-3 {the GN3 driver swings between DVDD and VDD2 on 5 V devices} -body {
    lmap line [lsearch -inline -all [split [craftdrive::netlist::unit_cell $unit] \n] XGN3_DRIVER_*] {
        lrange $line 0 5
    }
} -result {{XGN3_DRIVER_N GN3 MG DVDD VSS sky130_fd_pr__nfet_g5v0d10v5} {XGN3_DRIVER_P GN3 MG VDD2 VDD2 sky130_fd_pr__pfet_g5v0d10v5}}

test netlist-unit-4 {every drive device is written once, in gate order, then the switch} -body {
    set written [lmap line [lsearch -inline -all [split [craftdrive::netlist::unit_cell $unit] \n] X*] {
        string range [lindex $line 0] 1 end
    }]
    set expected [lmap device [craftdrive::drive::devices $unit] {dict get $device name}]
    expr {$written eq [concat $expected SW]}
} -result 1

# Files
test netlist-write-1 {every cell of the record is written, saying what generated it} -body {
    set written [craftdrive::netlist::write_all [file join $root sizing scpa_unit.tcl] $scratch]
    set heads {}
    foreach path $written {
        set channel [open $path]
        gets $channel
        lappend heads [file tail $path] [gets $channel]
        close $channel
    }
    set heads
} -result {scpa_switch.spice {* Generated by craftdrive netlist from sizing/scpa_unit.tcl. Do not edit.} scpa_unit.spice {* Generated by craftdrive netlist from sizing/scpa_unit.tcl. Do not edit.} scpa_unit.nets {# Generated by craftdrive netlist from sizing/scpa_unit.tcl. Do not edit.} scpa_cap_100f.spice {* Generated by craftdrive netlist from sizing/scpa_unit.tcl. Do not edit.} scpa_cap_50f.spice {* Generated by craftdrive netlist from sizing/scpa_unit.tcl. Do not edit.} scpa_cap_25f.spice {* Generated by craftdrive netlist from sizing/scpa_unit.tcl. Do not edit.}}

test netlist-write-2 {the record's cells and the probed list are written, and no inverter cell} -body {
    set folder [file join $scratch only]
    craftdrive::netlist::write_all [file join $root sizing scpa_unit.tcl] $folder
    lsort [glob -tails -directory $folder *]
} -result {scpa_cap_100f.spice scpa_cap_25f.spice scpa_cap_50f.spice scpa_switch.spice scpa_unit.nets scpa_unit.spice}

test netlist-switch-6 {a record with only part of the W-tracking devices fails} -body {
    set record [craftdrive::record::read [file join $root sizing scpa_unit.tcl]]
    dict set record switch MWR [dict get $record switch MWV]
    craftdrive::netlist::switch_cell $record
} -returnCodes error -result {sizing record has MWR but not all of MWR, MWT, MWK}

test netlist-switch-7 {the W-tracking study record moves MWV onto WV and adds its three devices} -body {
    set text [craftdrive::netlist::switch_cell [craftdrive::record::read [file join $root sizing variants scpa_unit_tracking.tcl]]]
    lmap pattern {{XMWV WV GWV DVDD W *} {XMWR WV PLATE W W *} {XMWT PLATE WV W W *} {XMWK WV GWH W W *}} {
        expr {[llength [lsearch -all -glob [split $text \n] $pattern]] > 0}
    }
} -result {1 1 1 1}

cleanupTests
