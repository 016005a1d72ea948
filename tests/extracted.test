# Supply rails and wiring of extracted netlists
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests extracted]
file delete -force $scratch
file mkdir $scratch

proc rails {name} {
    craftdrive::extracted::rails [file join $::cases $name] scpa_unit [file join $::scratch [file rootname $name]]
}

proc within {value expected share} {
    if {abs($value - $expected) <= $share * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {$share * 100}] % of $expected"
}

proc command {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin craftdrive] {*}$args} output]
    list $status $output
}

# Reader
test extracted-read-1 {the reader gives ports, resistors, and each device's gate, body, model and pieces} -body {
    set parsed [craftdrive::margins::extracted [file join $cases extracted_rails.spice] scpa_unit]
    list [dict get $parsed ports] [llength [dict get $parsed resistors]] [lindex [dict get $parsed resistors] 0] \
        [lindex [dict get $parsed devices] 1]
} -result {{PLATE GN1 GP1 VDD2} 11 {VDD2 VDD2__label2xn0 1.5} {vdd2 gn1 3.39 d2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 VDD2__label2xt1 GN1__label1xt1}}

test extracted-read-2 {resistances take SPICE scale letters} -body {
    lmap value {12 1.5k 2meg 30m 4e-3 x1 -2} {craftdrive::margins::scaled $value}
} -result {12.0 1500.0 2000000.0 0.03 0.004 {} -2.0}

# Rails on the hand-worked network: gn1 2 ohm, gp1 3.5 ohm
test extracted-rails-1 {each device's resistance within 1 % of the hand figure, and the worst} -body {
    set rails [rails extracted_rails.spice]
    set entries [dict get $rails vdd2]
    list [dict keys $rails] [dict keys $entries] \
        [within [dict get $entries pfet_g5v0d10v5/gn1/vdd2] 2.0 0.01] \
        [within [dict get $entries pfet_g5v0d10v5/gp1/vdd2] 3.5 0.01] \
        [within [dict get [craftdrive::extracted::worst $rails] vdd2] 3.5 0.01]
} -result {vdd2 {pfet_g5v0d10v5/gn1/vdd2 pfet_g5v0d10v5/gp1/vdd2} ok ok ok}

test extracted-rails-2 {the same network with its lines reversed and drains and sources swapped} -body {
    set rails [rails extracted_rails_swapped.spice]
    set entries [dict get $rails vdd2]
    list [dict keys $entries] \
        [within [dict get $entries pfet_g5v0d10v5/gn1/vdd2] 2.0 0.01] \
        [within [dict get $entries pfet_g5v0d10v5/gp1/vdd2] 3.5 0.01] \
        [within [dict get [craftdrive::extracted::worst $rails] vdd2] 3.5 0.01]
} -result {{pfet_g5v0d10v5/gn1/vdd2 pfet_g5v0d10v5/gp1/vdd2} ok ok ok}

test extracted-rails-3 {a device with a finger on the port node is 0 ohm} -body {
    rails extracted_rails_on_port.spice
} -result {vdd2 {pfet_g5v0d10v5/gp3/vdd2 0.0}}

test extracted-rails-4 {a cell without the port node fails, naming it} -body {
    rails extracted_rails_no_port.spice
} -returnCodes error -match glob -result {*extracted_rails_no_port.spice: the port node VDD2 is missing from the resistor network of vdd2 in scpa_unit}

test extracted-rails-5 {a cell without a last-stage or switch device fails} -body {
    rails extracted_rails_no_device.spice
} -returnCodes error -match glob -result {*extracted_rails_no_device.spice: no last-stage or switch device in scpa_unit}

test extracted-rails-6 {a supply port without a device fails, naming the supply} -body {
    rails extracted_rails_idle_supply.spice
} -returnCodes error -match glob -result {*extracted_rails_idle_supply.spice: no last-stage or switch device on vss in scpa_unit}

test extracted-rails-7 {a resistor line without its value fails, naming the line} -body {
    rails extracted_rails_garbled.spice
} -returnCodes error -match glob -result {*extracted_rails_garbled.spice: line 5 is not a resistor line: Rw1 VDD2__label2xn0 VDD2__label2xt0}

test extracted-rails-8 {a device line cut short fails, naming the line} -body {
    rails extracted_rails_garbled_device.spice
} -returnCodes error -match glob -result {*extracted_rails_garbled_device.spice: line 4 is not a device line: *}

test extracted-rails-9 {a finger the network does not reach fails as an open, naming the piece and device} -body {
    rails extracted_rails_open.spice
} -returnCodes error -match glob -result {*extracted_rails_open.spice: vdd2__label2xt1, the vdd2 side of pfet_g5v0d10v5/gn1/vdd2, is not reached from VDD2 (open)}

test extracted-rails-10 {a missing netlist fails, naming it} -body {
    rails extracted_absent.spice
} -returnCodes error -match glob -result {*extracted_absent.spice: no extracted netlist}

test extracted-rails-11 {the command prints each device and the worst as a figure line} -body {
    command rails [file join $cases extracted_rails.spice] -work [file join $scratch command]
} -result {0 {rail vdd2 pfet_g5v0d10v5/gn1/vdd2 2.000
rail vdd2 pfet_g5v0d10v5/gp1/vdd2 3.500
rail_vdd2 = 3.500}}

test extracted-rails-12 {a failure exits 1 with the reason} -body {
    command rails [file join $cases extracted_rails_open.spice] -work [file join $scratch command]
} -match glob -result {1 {craftdrive: *extracted_rails_open.spice: *(open)}}

# Wiring of the hand-written cell
test extracted-wiring-1 {each net's sum, the signal total with the PLATE-GP3 coupling once, and the device count} -body {
    set figures [craftdrive::extracted::wiring [file join $cases extracted_wiring.spice] scpa_unit]
    # plate 2 + 0.5, x 1.25, w 3, gn1 0.75, gp1 1, gp3 0.5 + 0.25, and every
    # capacitor but VDD-VSS and VDD2-ground on the signal side
    set hand {wiring_plate 2.5 wiring_x 1.25 wiring_w 3 wiring_gn1 0.75 wiring_gp1 1 wiring_gp3 0.75
        wiring_signal 9.15 transistors 4}
    set wrong {}
    dict for {name value} $hand {
        if {abs([dict get $figures $name] - $value) > 1e-9} {
            lappend wrong $name [dict get $figures $name]
        }
    }
    list [dict keys $figures] $wrong
} -result {{wiring_plate wiring_x wiring_w wiring_gn1 wiring_gp1 wiring_gp3 wiring_signal transistors} {}}

test extracted-wiring-2 {GP3 of an excerpt in the sign-off's manner against a hand sum} -body {
    set figures [craftdrive::extracted::wiring [file join $cases extracted_excerpt.spice] scpa_unit]
    # 0.312874 + 1.84502 + 0.62017 + 0.096405 + 0.425 + 0.203116
    format %.6f [dict get $figures wiring_gp3]
} -result 3.502585

test extracted-wiring-3 {the switch's inner nets go by x and w in the switch's own cell} -body {
    set path [file join $scratch switch.spice]
    craftdrive::util::write_file $path [string map {xsw_x x xsw_w w scpa_unit scpa_switch} \
        [craftdrive::util::read_file [file join $cases extracted_wiring.spice]]]
    set figures [craftdrive::extracted::wiring $path scpa_switch]
    list [format %.3f [dict get $figures wiring_x]] [format %.3f [dict get $figures wiring_w]]
} -result {1.250 3.000}

test extracted-wiring-4 {a net of the list that is missing fails, naming it} -body {
    craftdrive::extracted::wiring [file join $cases extracted_wiring_no_net.spice] scpa_unit
} -returnCodes error -match glob -result {*extracted_wiring_no_net.spice: no net gp1 in scpa_unit}

test extracted-wiring-5 {a garbled capacitor line fails, naming the line} -body {
    craftdrive::extracted::wiring [file join $cases extracted_wiring_garbled.spice] scpa_unit
} -returnCodes error -match glob -result {*extracted_wiring_garbled.spice: line 5 has a capacitance "f" that cannot be read}

test extracted-wiring-6 {a cell without devices fails} -body {
    craftdrive::extracted::wiring [file join $cases extracted_wiring_no_device.spice] scpa_unit
} -returnCodes error -match glob -result {*extracted_wiring_no_device.spice: no device in scpa_unit}

test extracted-wiring-7 {the command prints figure lines} -body {
    command wiring [file join $cases extracted_wiring.spice]
} -result {0 {wiring_plate = 2.500
wiring_x = 1.250
wiring_w = 3.000
wiring_gn1 = 0.750
wiring_gp1 = 1.000
wiring_gp3 = 0.750
wiring_signal = 9.150
transistors = 4}}

cleanupTests
