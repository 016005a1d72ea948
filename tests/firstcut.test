# First cut from the operating-point tables
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set unit [craftdrive::request::read [file join $root requests scpa_unit.tcl]]
set tt [craftdrive::oppoint::read_log [file join $root tests cases oppoint_tt.log]]
set switch_currents {n5_id_fall2 n5_id_fall1 p5_id_rise2 pair_id_rise1}
set g5_drive {n5_id_drive p5_id_drive}
set logic_drive {n18_id_drive p18_id_drive}

proc request {corners} {
    set request $::unit
    dict set request corners $corners
    return $request
}

proc scaled {table factor names} {
    foreach name $names {
        dict set table $name [expr {[dict get $table $name] * $factor}]
    }
    return $table
}

# Corners whose g5 and 1.8 V drive currents move by their own factors
proc spread {g5 logic} {
    dict create tt $::tt ss [scaled [scaled $::tt [expr {1.0 / $g5}] $::g5_drive] [expr {1.0 / $logic}] $::logic_drive] \
        ff [scaled [scaled $::tt $g5 $::g5_drive] $logic $::logic_drive]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Switch widths
test firstcut-switch-1 {MP1 at tt agrees with a hand RC solution within 10 %} -body {
    # Figures of oppoint_tt.log, defaults of the cut, and a plate that carries
    # MIM, wiring and junctions: C = base / (1 - sum of what each um adds x um per fF)
    set k_mn1 [expr {max(0.8 * 3.3 / 297.777, 0.8 * 1.65 / 238.174) * 1000.0 / 150}]
    set k_mp1 [expr {0.8 * 3.3 / 125.11 * 1000.0 / 150}]
    set k_mp3 [expr {0.8 * 1.65 / 14.0603 * 1000.0 / 150}]
    set plate [expr {(99.4514 + 8 + 12) / (1 - (0.05 + 0.406436) * $k_mn1 - (0.05 + 0.395182) * ($k_mp1 + $k_mp3))}]
    set cut [craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt]]
    list [near [dict get $cut MP1 w] [expr {$k_mp1 * $plate}] 0.1] [near [dict get $cut plate tt] $plate 0.1]
} -result {1 1}

test firstcut-switch-2 {the slower corner limits every device, whichever order the tables come in} -body {
    set slow [scaled $tt 0.7 $switch_currents]
    set fast [scaled $tt 1.3 $switch_currents]
    set first [craftdrive::firstcut::switch_widths [request {ss ff}] [dict create ss $slow ff $fast]]
    set second [craftdrive::firstcut::switch_widths [request {ss ff}] [dict create ss $fast ff $slow]]
    list [dict get $first corner] [dict get $second corner] [expr {[dict get $first MP1 w] == [dict get $second MP1 w]}]
} -result {{MN1 ss MP1 ss MP3 ss} {MN1 ff MP1 ff MP3 ff} 1}

test firstcut-switch-3 {MN1 takes the slower of its VDD2 and VDD modes} -body {
    set vdd_slow [scaled $tt 0.5 n5_id_fall1]
    list [dict get [craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt]] MN1 mode] \
        [dict get [craftdrive::firstcut::switch_widths [request tt] [dict create tt $vdd_slow]] MN1 mode]
} -result {VDD2 VDD}

test firstcut-switch-4 {a wider MN3 raises the pair current and the why says so} -body {
    set even [craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt]]
    set wide [craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt] {mn3_ratio 3}]
    list [expr {[dict get $wide MP3 w] < [dict get $even MP3 w]}] \
        [expr {abs([dict get $wide MN3 w] - 3 * [dict get $wide MP3 w]) < 0.01}] \
        [string match "*2 x 3 / (1 + 3) = 1.500*series-resistance*" [dict get $wide MP3 why]]
} -result {1 1 1}

test firstcut-switch-5 {a table without p5_id_rise2 fails, naming the figure} -body {
    craftdrive::firstcut::switch_widths [request tt] [dict create tt [dict remove $tt p5_id_rise2]]
} -returnCodes error -result {corner tt has no figure p5_id_rise2}

test firstcut-switch-6 {a garbled figure fails, naming it} -body {
    craftdrive::firstcut::switch_widths [request tt] [dict create tt [dict replace $tt n5_cj 0.4O6]]
} -returnCodes error -result {figure n5_cj at tt is "0.4O6", not a number}

test firstcut-switch-7 {a request corner without a table fails, naming it} -body {
    craftdrive::firstcut::switch_widths [request {tt ss}] [dict create tt $tt]
} -returnCodes error -result {no operating-point figures for corner ss (corners: tt)}

test firstcut-switch-8 {a request without vdd2 fails, naming the field} -body {
    craftdrive::firstcut::switch_widths [dict remove [request tt] vdd2] [dict create tt $tt]
} -returnCodes error -result {request has no field vdd2}

test firstcut-switch-9 {options just past their limits fail} -body {
    set tables [dict create tt $tt]
    list [dict exists [craftdrive::firstcut::switch_widths [request tt] $tables {target 200}] MP1] \
        [catch {craftdrive::firstcut::switch_widths [request tt] $tables {target 200.01}} message] $message \
        [catch {craftdrive::firstcut::switch_widths [request tt] $tables {mn3_ratio 0.99}} message] $message \
        [catch {craftdrive::firstcut::switch_widths [request tt] $tables {edge 150}} message] $message
} -result {1 1 {option target is 200.01, but it must be at most 200} 1 {option mn3_ratio is 0.99, but it must be at least 1} 1 {switch_widths has no option edge (options: target, targets, plate_wiring, wiring_per_um, mn3_ratio)}}

test firstcut-switch-10 {a plate that grows faster than the switch never settles} -body {
    craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt] {wiring_per_um 5}
} -returnCodes error -match glob -result {switch widths did not settle to 0.01 um in 100 steps*}

# Driver chains
test firstcut-switch-11 {a device's own target replaces the common one for it alone} -body {
    set common [craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt]]
    set own [craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt] {targets {MP1 75}}]
    # MP1 at half the target needs about twice the width, the others grow only with the plate
    list [near [dict get $own MP1 w] [expr {2 * [dict get $common MP1 w] * [dict get $own plate tt] / [dict get $common plate tt]}] 0.01] \
        [near [dict get $own MN1 w] [expr {[dict get $common MN1 w] * [dict get $own plate tt] / [dict get $common plate tt]}] 0.01] \
        [string match "*for a 75 ps target*" [dict get $own MP1 why]]
} -result {1 1 1}

test firstcut-switch-12 {a target for another device, or past the edge limit, is refused} -body {
    catch {craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt] {targets {MN3 100}}} other
    catch {craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt] {targets {MP1 200.01}}} past
    list $other [string match "*targets MP1*" $past]
} -result {{option targets: MN3 is not MN1, MP1 or MP3} 1}

test firstcut-chain-1 {180 fF from 6 fF at tt takes three stages, as worked by hand} -body {
    # Unit of 1 um n and 2 um p, driven by the weaker p side, into fanout f
    set unit_fF [expr {(5.27942 + 2 * 4.41602) / 3.3}]
    set per_fanout [expr {1000.0 * $unit_fF * 1.65 / min(332.422, 2 * 150.509)}]
    set one [expr {180.0 / 6 * $per_fanout}]
    set taper [expr {pow(180.0 / 6, 1.0 / 3)}]
    set three [expr {3 * $taper * $per_fanout}]
    set chain [craftdrive::firstcut::chain [request tt] [dict create tt $tt] 180 {corner tt}]
    list [expr {$one > 250 && $three <= 250}] [dict get $chain stages] [near [dict get $chain taper] $taper 0.001] \
        [near [dict get $chain delay] $three 0.001] [near [dict get [lindex [dict get $chain widths] end] n] [expr {180 / $taper / $unit_fF}] 0.01]
} -result {1 3 1 1 1}

test firstcut-chain-2 {five stages when three would miss the budget} -body {
    dict get [craftdrive::firstcut::chain [request tt] [dict create tt $tt] 2000 {corner tt budget 400}] stages
} -result 5

test firstcut-chain-3 {the slower of the n and p sides drives, either way round} -body {
    set tables [dict create tt $tt]
    list [dict get [craftdrive::firstcut::chain [request tt] $tables 60 {corner tt ratio 2}] edge] \
        [dict get [craftdrive::firstcut::chain [request tt] $tables 60 {corner tt ratio 3}] edge]
} -result {p n}

test firstcut-chain-4 {no count within the budget fails, naming the chain and the budget} -body {
    craftdrive::firstcut::chain [request tt] [dict create tt $tt] 180 {corner tt budget 100 name {MP1 gate chain}}
} -returnCodes error -result {MP1 gate chain to 180.0 fF: least delay 218.5 ps (3 stages) is over the budget of 100 ps}

test firstcut-chain-5 {a missing corner or an empty load fails} -body {
    list [catch {craftdrive::firstcut::chain [request tt] [dict create tt $tt] 180} message] $message \
        [catch {craftdrive::firstcut::chain [request tt] [dict create tt $tt] 0 {corner tt}} message] $message
} -result {1 {no operating-point figures for corner ss (corners: tt)} 1 {chain load is 0, but it must be above 0}}

# Non-overlap delay
test firstcut-nonoverlap-1 {the fastest corner gets the least gap, either way round} -body {
    set slow [scaled $tt 0.8 $g5_drive]
    set fast [scaled $tt 1.25 $g5_drive]
    set first [craftdrive::firstcut::nonoverlap [request {tt ss ff}] [dict create tt $tt ss $slow ff $fast]]
    set second [craftdrive::firstcut::nonoverlap [request {tt ss ff}] [dict create tt $tt ss $fast ff $slow]]
    list [dict remove $first why] [dict remove $second why]
} -result {{tt 37.5 ss 46.9 ff 30.0 family g5} {tt 37.5 ss 30.0 ff 46.9 family g5}}

test firstcut-nonoverlap-2 {the family that spreads most sets the gap, either way round} -body {
    list [dict get [craftdrive::firstcut::nonoverlap [request {tt ss ff}] [spread 1.1 1.3]] family] \
        [dict get [craftdrive::firstcut::nonoverlap [request {tt ss ff}] [spread 1.3 1.1]] family]
} -result {1.8V g5}

test firstcut-nonoverlap-3 {a gap just over the most at the slow corner fails, naming it} -body {
    set tables [dict create ss [scaled $tt 0.5 $g5_drive] ff [scaled $tt 2 $g5_drive]]
    list [dict get [craftdrive::firstcut::nonoverlap [request {ss ff}] $tables] ss] \
        [catch {craftdrive::firstcut::nonoverlap [request {ss ff}] $tables {most 119.9}} message] $message
} -result {120.0 1 {non-overlap delay at ss is 120.0 ps, over the most of 119.9 ps (g5 spread 4.000 on 30 ps at ff)}}

# MODE offset
test firstcut-offset-1 {the tt offset agrees with half-swing delays worked by hand} -body {
    set switch [craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt]]
    set plate [dict get $switch plate tt]
    set vdd_path [expr {1000.0 * $plate * 0.5 * 1.65 / (14.0603 * [dict get $switch MP3 w])}]
    set vdd2_path [expr {1000.0 * $plate * 0.5 * 3.3 / (125.11 * [dict get $switch MP1 w])}]
    set offset [craftdrive::firstcut::mode_offset [request tt] [dict create tt $tt] $switch]
    list [expr {abs([dict get $offset tt] - ($vdd_path - $vdd2_path)) < 0.05}] [expr {[dict get $offset draw] == [dict get $offset tt]}]
} -result {1 1}

test firstcut-offset-2 {a switch without the plate of a corner fails, naming it} -body {
    set switch [craftdrive::firstcut::switch_widths [request tt] [dict create tt $tt]]
    craftdrive::firstcut::mode_offset [request {tt ss}] [dict create tt $tt ss $tt] $switch
} -returnCodes error -result {switch has no plate capacitance for corner ss}

cleanupTests
