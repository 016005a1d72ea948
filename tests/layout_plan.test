# Floorplan of the unit cell: rows, stubs, bands and free metal4 tracks
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

# The planning half of the layout runs without Magic
source [file join $root craftdrive unit_layout.tcl]

set record [craftdrive::record::read [file join $root sizing scpa_unit.tcl]]
set devices [craftdrive::drive::devices $record]

proc device {name type drain gate source {fingers 1}} {
    return [dict create name $name type $type class mv w [expr {2.0 * $fingers}] l 0.5 \
        fingers $fingers drain $drain gate $gate source $source body [expr {$type eq "n" ? "VSS" : "VDD2"}] \
        gate_name [string tolower $name]]
}

# Pairs of a bottom stub and a top stub of two nets that face each other
proc facing {rows} {
    set pairs {}
    foreach low [dict get $rows n] {
        dict for {terminal span} [dict get $low stubs] {
            lassign $span a b
            foreach high [dict get $rows p] {
                dict for {other range} [dict get $high stubs] {
                    lassign $range c d
                    if {[dict get $low $terminal] eq [dict get $high $other]} continue
                    if {$a < $d + $craftdrive::layout::stub_gap && $c < $b + $craftdrive::layout::stub_gap} {
                        lappend pairs [list [dict get $low name] $terminal [dict get $high name] $other]
                    }
                }
            }
        }
    }
    return $pairs
}

# Rows and stubs
test layout-rows-1 {in the committed record's bands no stub faces another net's stub from the other row} -body {
    set bands [craftdrive::layout::plan_bands $devices]
    lmap band [dict keys $bands] {list $band [llength [facing [dict get $bands $band]]]}
} -result {{drivers 0} {selects 0} {logic 0} {latches 0}}

test layout-rows-2 {an NMOS gate stub steps clear of a PMOS gate stub of another net over it} -body {
    set rows [craftdrive::layout::plan_rows [list \
        [device P1 p OUT B VDD2 3] \
        [device N1 n OUT A VSS 3]]]
    lassign [dict get [lindex [dict get $rows p] 0] stubs gate] a b
    lassign [dict get [lindex [dict get $rows n] 0] stubs gate] c d
    list [llength [facing $rows]] [expr {abs(($a + $b) / 2.0 - ($c + $d) / 2.0) >= 0.34 + $craftdrive::layout::stub_gap - 1e-9}]
} -result {0 1}

test layout-rows-3 {stubs of one net may face each other} -body {
    set rows [craftdrive::layout::plan_rows [list \
        [device N1 n OUT A VSS] [device P1 p OUT A VDD2]]]
    list [dict get [lindex [dict get $rows n] 0] origin_x] [dict get [lindex [dict get $rows p] 0] origin_x]
} -result {-0.4 -0.4}

test layout-rows-4 {the two stubs of one device keep metal2 spacing} -body {
    set rows [craftdrive::layout::plan_rows [list [device N1 n OUT A VSS]]]
    set stubs [dict get [lindex [dict get $rows n] 0] stubs]
    lassign [dict get $stubs gate] a b
    lassign [dict get $stubs drain] c d
    expr {$c - $b >= 0.14 - 1e-9}
} -result 1

test layout-rows-5 {a drain on a supply gets two stubs metal2 apart, or one on a single finger} -body {
    set rows [craftdrive::layout::plan_rows [list [device N1 n DVDD A GP3 5] [device N2 n DVDD B GP3 1]]]
    lassign [dict get $rows n] wide narrow
    lassign [dict get $wide stubs drain] a b
    lassign [dict get $wide stubs drain2] c d
    list [expr {abs($c - $a) >= 0.34 + 0.14 - 1e-9}] [dict exists $narrow stubs drain2] [dict get $wide drain2]
} -result {1 0 DVDD}

# Bands
test layout-bands-1 {a gate that no band names goes at the end of the first band of its class} -body {
    set extra [dict create name EXTRA_N type n role n drain X1 gate CLK source VSS body VSS \
        model nfet_g5v0d10v5 class mv w 2.0 l 0.5 fingers 1 gate_name extra]
    set bands [craftdrive::layout::plan_bands [concat $devices [list $extra]]]
    dict get [lindex [dict get $bands drivers n] end] name
} -result EXTRA_N

test layout-bands-2 {a gate that the drive path no longer has is passed over} -body {
    set kept [lsearch -all -inline -not -glob $devices {*gate_name pull_up_late*}]
    set bands [craftdrive::layout::plan_bands $kept]
    expr {"PULL_UP_LATE_N" in [lmap device [dict get $bands logic n] {dict get $device name}]}
} -result 0

test layout-bands-3 {a device of the wrong class in a named band fails, naming the gate} -body {
    set changed [lmap device $devices {
        if {[dict get $device name] eq "CLOCK_BAR_N"} {
            dict set device class mv
        }
        set device
    }]
    craftdrive::layout::plan_bands $changed
} -returnCodes error -result {layout: gate clock_bar of the latches band has a mv device}

# Metal4 tracks
test layout-free-1 {a metal4 line takes the wanted place when it is free, else the nearest free one, the lower on a tie} -body {
    list [craftdrive::layout::free_x 10.0 0.5 {} 0 100] \
        [craftdrive::layout::free_x 10.0 0.5 {{10.0 0.8}} 0 100] \
        [craftdrive::layout::free_x 10.0 0.5 {{10.0 0.8} {9.0 0.8}} 0 100]
} -result {10.0 9.0 11.0}

test layout-free-2 {a metal4 line stays inside its bounds, on its quarter-pitch steps} -body {
    craftdrive::layout::free_x 0.1 0.5 {} 1.0 100
} -result 1.35

cleanupTests
