# Static deck: phases, an ideal resistor's current, and codes that never reach the switch
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set scratch [file join $root build tests static]
file delete -force $scratch
set record_path [file join $root sizing scpa_unit.tcl]
set record [craftdrive::record::read $record_path]
set deck [craftdrive::benches::static $record sizing/scpa_unit.tcl]

# Level of CLK at a time in ns, from the bench's own phase list
proc clock_at {at} {
    set level [lindex $craftdrive::benches::static_clock 1]
    foreach {time value} $craftdrive::benches::static_clock {
        if {$time <= $at} {
            set level $value
        }
    }
    return $level
}

proc replace_line {text prefix line} {
    set lines [split $text \n]
    set at [lsearch -glob $lines "$prefix *"]
    if {$at < 0} {
        error "no line starts with $prefix"
    }
    # a PWL source runs on over continuation lines
    set end $at
    while {[string index [lindex $lines $end+1] 0] eq "+"} {
        incr end
    }
    return [join [lreplace $lines $at $end {*}$line] \n]
}

test static-phase-1 {every code change falls inside a high phase, clear of its edges} -body {
    set found {}
    foreach {input changes} $craftdrive::benches::static_inputs {
        foreach {at value} $changes {
            lappend found $input $at [clock_at [expr {$at - 0.2}]] [clock_at [expr {$at + 0.25}]]
        }
    }
    set found
} -result {EN 0.5 1 1 EN 16.5 1 1 MODE 0.5 1 1 MODE 28.5 1 1}

test static-phase-2 {a low phase passes each code before its window, and each window lies in one phase} -body {
    set found {}
    dict for {name window} $craftdrive::benches::static_windows {
        lassign $window from to
        set phase [clock_at $from]
        set steady [expr {[clock_at [expr {($from + $to) / 2.0}]] == $phase && [clock_at [expr {$to - 0.01}]] == $phase}]
        lappend found $name $phase $steady
    }
    set found
} -result {ivdd_high 1 1 leakage_mode_high 0 1 leakage_mode_low 0 1}

test static-phase-3 {the measured high phase is 10 ns long and its window its last 2 ns} -body {
    lassign [dict get $craftdrive::benches::static_windows ivdd_high] from to
    set start [expr {$to - 10}]
    list [clock_at [expr {$start - 0.5}]] [clock_at [expr {$start + 0.1}]] [clock_at [expr {$to + 0.1}]] \
        [expr {$to - $from}]
} -result {0 1 0 2}

# Sources and ideal resistors only: 10 uA from VDD, 5 uA from DVDD and
# 10 uA from VDD2, with the plate held at VDD2
test static-resistor-1 {ideal resistors give ivdd_high and both leakage figures within 1 %} -body {
    set text $deck
    foreach prefix {xunit xcap cwire} {
        set text [replace_line $text $prefix {}]
    }
    set text [replace_line $text vvss [list "vvss VSS 0 0" "rvdd VDD VSS 165k" "rdvdd DVDD VSS 330k" \
        "rvdd2 VDD2 VSS 330k" "vplate PLATE 0 {vdd2}"]]
    set figures [craftdrive::spice::run $text [file join $scratch resistor] -multi leakage]
    set errors {}
    foreach {name expected} [list ivdd_high 15.0 leakage_mode_high 25.0 leakage_mode_low 25.0 plate_static 1.0] {
        set value [dict get $figures $name]
        if {abs($value - $expected) > 0.01 * $expected} {
            lappend errors "$name $value against $expected"
        }
    }
    list $errors [llength [dict get $figures leakage]]
} -result {{} 2}

# Bound of a row, from the configuration that holds it
proc row_bound {file row key} {
    set text [craftdrive::util::read_file [file join $::root signoff $file]]
    set at [string first "name = \"$row\"" $text]
    set block [string range $text $at [expr {[string first {[[} $text $at] - 1}]]
    if {$at < 0 || ![regexp "\n$key = (\[0-9.\]+)\n" $block -> bound]} {
        error "no $key for $row in signoff/$file"
    }
    return $bound
}

# 1.01 uA from VDD alone and the plate held at 0.94 of VDD2: each figure
# lands just past its row's limit
test static-limit-1 {a current just over 1 uA and a plate just under 0.95 of VDD2 fail their rows} -body {
    set text $deck
    foreach prefix {xunit xcap cwire} {
        set text [replace_line $text $prefix {}]
    }
    set ohm [expr {1.65 / 1.01e-6}]
    set text [replace_line $text vvss [list "vvss VSS 0 0" "rvdd VDD VSS $ohm" "vplate PLATE 0 {0.94*vdd2}"]]
    set figures [craftdrive::spice::run $text [file join $scratch limit] -multi leakage]
    list [expr {[dict get $figures ivdd_high] > [row_bound scpa_cells.limits.toml unit_ivdd_high max]}] \
        [lmap value [dict get $figures leakage] {expr {$value > [row_bound scpa_cells.limits.toml unit_leakage max]}}] \
        [expr {[dict get $figures plate_static] < [row_bound scpa_cells.toml unit_plate_static min]}] \
        [format %.3f [dict get $figures ivdd_high]] [format %.3f [dict get $figures plate_static]]
} -result {1 {1 1} 1 1.010 0.940}

test static-limit-2 {a row the configuration lacks is an error} -body {
    row_bound scpa_cells.toml unit_no_such_row max
} -returnCodes error -result {no max for unit_no_such_row in signoff/scpa_cells.toml}

# The schematic cell at tt
proc schematic {text folder} {
    return [craftdrive::benches::schematic_run $::record_path $text tt [file join $::scratch $folder] -multi leakage]
}

test static-plate-1 {the code loaded as the bench loads it puts the plate at VDD2} -body {
    set figures [schematic $deck clean]
    list [expr {[dict get $figures plate_static] >= 0.95}] [expr {[dict get $figures ivdd_high] < 1}]
} -result {1 1}

test static-plate-2 {EN held low in the latch fails plate_static} -body {
    set figures [schematic [replace_line $deck ven {{ven EN 0 0}}] en_low]
    expr {[dict get $figures plate_static] < 0.95}
} -result 1

test static-plate-3 {a code raised during the low phase only fails plate_static} -body {
    set late [list \
        "ven EN 0 pwl(0 0 2500p 0 2550p {vdd} 16500p {vdd} 16550p 0)" \
        "vmode MODE 0 pwl(0 0 2500p 0 2550p {vdd} 28500p {vdd} 28550p 0)"]
    set text [replace_line [replace_line $deck vmode {}] ven $late]
    expr {[clock_at 2.5] == 0 && [dict get [schematic $text late] plate_static] < 0.95}
} -result 1

cleanupTests
