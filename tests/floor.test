# Device-footprint floor of the sizing record
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require craftdrive
if {[info commands craftdrive::floor::area] eq ""} {
    source [file join $root craftdrive floor.tcl]
}

set record [craftdrive::record::read [file join $root sizing scpa_unit.tcl]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# One device
test floor-footprint-1 {a 3-finger 10 um g5v0d10v5 NMOS agrees with a hand calculation within 5 %} -body {
    # Contacted source or drain 0.17 (licon.1) + 2 x 0.055 (licon.11) = 0.28 um,
    # half of 0.30 (hvdifftap.15a) on every side:
    # (3 x 0.5 + 4 x 0.28 + 0.30) x (10 / 3 + 0.30) = 2.92 x 3.633 = 10.61 um2
    set print [craftdrive::floor::footprint {name MN model nfet_g5v0d10v5 w 10 l 0.5 fingers 3}]
    list [near [dict get $print area] 10.61 0.05] [dict get $print class] [dict get $print type]
} -result {1 mv n}

test floor-footprint-2 {a 2-finger 1.4 um nfet_01v8 agrees with a hand calculation within 5 %} -body {
    # Source or drain 0.28 um as above, half of 0.27 (difftap.3) on every side:
    # (2 x 0.15 + 3 x 0.28 + 0.27) x (0.7 + 0.27) = 1.41 x 0.97 = 1.368 um2
    set print [craftdrive::floor::footprint {name N model nfet_01v8 w 1.4 l 0.15 fingers 2}]
    list [near [dict get $print area] 1.368 0.05] [dict get $print class]
} -result {1 lv}

test floor-footprint-3 {a device with zero fingers fails, naming it} -body {
    craftdrive::floor::footprint {name MN model nfet_g5v0d10v5 w 10 l 0.5 fingers 0}
} -returnCodes error -result {MN has 0 fingers, but it needs at least 1}

test floor-footprint-4 {fingers narrower than the least channel width fail} -body {
    list [dict exists [craftdrive::floor::footprint {name N model nfet_01v8 w 0.84 l 0.15 fingers 2}] area] \
        [catch {craftdrive::floor::footprint {name N model nfet_01v8 w 0.82 l 0.15 fingers 2}} message] $message
} -result {1 1 {N: finger width 0.410 um (w 0.82 / 2) is below the least 0.42 um (difftap.2)}}

test floor-footprint-5 {a g5v0d10v5 gate shorter than 0.5 um or an unknown model fails} -body {
    list [catch {craftdrive::floor::footprint {name MP model pfet_g5v0d10v5 w 10 l 0.4 fingers 2}} message] $message \
        [catch {craftdrive::floor::footprint {name MX model nfet_03v3_nvt w 10 l 0.5 fingers 2}} message] $message
} -result {1 {MP: l 0.4 um is below the least 0.50 um of pfet_g5v0d10v5} 1 {MX: model "nfet_03v3_nvt" is neither a 1.8 V nor a g5v0d10v5 FET}}

# Whole record
test floor-area-1 {a record without its switch or drive section fails} -body {
    set no_switch [craftdrive::util::read_pairs [file join $cases record_no_switch.tcl]]
    list [catch {craftdrive::floor::area $no_switch} message] $message \
        [catch {craftdrive::floor::area [dict remove $record drive]} message] $message
} -result {1 {sizing record has no switch section} 1 {sizing record has no drive section}}

test floor-area-2 {a switch without MWV fails, naming the device} -body {
    set broken $record
    dict unset broken switch MWV
    craftdrive::floor::area $broken
} -returnCodes error -result {sizing record has no switch device MWV}

test floor-area-3 {the parts add up to the floor, and the W well holds MP3 and MWV} -body {
    set floor [craftdrive::floor::area $record]
    set w_well 0.0
    foreach print [dict get $floor footprints] {
        if {[dict get $print name] in {MP3 MWV}} {
            set w_well [expr {$w_well + [dict get $print area]}]
        }
    }
    set classes [dict get $floor classes]
    list [near [dict get $floor total] [expr {[dict get $floor devices] + [dict get $floor wells_and_taps]}] 1e-9] \
        [near [dict get $floor devices] [expr {[dict get $classes lv] + [dict get $classes mv]}] 1e-9] \
        [dict keys [dict get $floor wells]] [near [dict get $floor wells W area] $w_well 1e-9] \
        [lsort [dict keys [dict get $floor substrate]]]
} -result {1 1 {DVDD VDD2 W} 1 {lv mv}}

test floor-report-1 {the report line gives the floor, its parts and the drawn ratio} -body {
    set floor [craftdrive::floor::area $record]
    set line [craftdrive::floor::report $record [expr {2 * [dict get $floor total]}]]
    list [regexp {^floor: scpa_unit floor ([0-9.]+) um2 \(devices ([0-9.]+), wells and taps ([0-9.]+)\), drawn ([0-9.]+) um2, 2\.00 times$} \
        $line -> total devices overhead drawn] [near $total [dict get $floor total] 0.001]
} -result {1 1}

test floor-report-2 {a drawn area that is not a positive number fails} -body {
    list [catch {craftdrive::floor::report $record 0} message] $message \
        [catch {craftdrive::floor::report $record 14O} message] $message
} -result {1 {drawn area "0" is not a positive number of um2} 1 {drawn area "14O" is not a positive number of um2}}

cleanupTests
