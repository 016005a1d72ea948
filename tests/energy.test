# Energy deck against the switching deck and the capacitor bench, on the schematic at tt
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests energy]
file delete -force $scratch
set record_path [file join $root sizing scpa_unit.tcl]
set record [craftdrive::record::read $record_path]
set source sizing/scpa_unit.tcl

proc within {value expected fraction} {
    if {abs($value - $expected) <= abs($expected) * $fraction} {
        return ok
    }
    return "$value is not within [expr {$fraction * 100}] % of $expected"
}

# Shares, the switching deck's total and the capacitor bench, each run once
set shares [craftdrive::benches::energy_run $record_path tt $scratch]
set switching [craftdrive::benches::schematic_run $record_path \
    [craftdrive::benches::switching $record $source] tt [file join $scratch switching] -multi {gap backflow}]
set caps [craftdrive::benches::schematic_run $record_path \
    [craftdrive::benches::capacitors $record $source] tt [file join $scratch caps]]

test energy-total-1 {the shares add up to the switching deck's energy_vdd2 within 5 %} -body {
    within [dict get $shares total_vdd2] [dict get $switching energy_vdd2] 0.05
} -result ok

test energy-total-2 {the VDD-mode shares add up to energy_vdd within 5 %} -body {
    within [dict get $shares total_vdd] [dict get $switching energy_vdd] 0.05
} -result ok

test energy-load-1 {the load's share is C VDD2^2 of the capacitor bench and the wiring within 5 %} -body {
    set farad [expr {([dict get $caps cap_100f] + [dict get $record request wiring_fF]) * 1e-15}]
    set vdd2 [dict get $record request vdd2]
    within [dict get $shares load_vdd2] [expr {$farad * $vdd2 * $vdd2 * 1e12}] 0.05
} -result ok

test energy-corner-1 {a corner the specification does not name is refused} -body {
    craftdrive::benches::energy_run $record_path xx $scratch
} -returnCodes error -match glob -result {no corner xx in the specification*}

test energy-limits-1 {a limits file whose corner has no vdd is refused} -body {
    craftdrive::spice::corners [file join $cases energy_limits_no_vdd.toml]
} -returnCodes error -match glob -result {*a corner has no vdd}

test energy-limits-2 {a missing limits file is refused} -body {
    craftdrive::spice::corners [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {*no limits file}

test energy-limits-3 {the locked corners read back with their process, temperature and corners} -body {
    set corners [craftdrive::spice::corners [file join $root signoff scpa_cells.limits.toml]]
    dict get $corners ss
} -result {res high cap high name ss process ss vdd 1.65 temp 125 vdd2 3.3}

cleanupTests
