# Extraction margins from sign-off values and schematic figures
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests margins]
file delete -force $scratch
file mkdir $scratch

set rows {
    unit_rise_vdd {figure rise_vdd max 200 unit ps}
    unit_gap {figure gap min 30 max 120 unit ps}
    unit_energy_vdd2 {figure energy_vdd2 max 2.2 unit pJ}
}
set schematic_figures {
    tt {rise_vdd 200 gap {80 50 36} energy_vdd2 2.0 skew_rise 12}
    ss {rise_vdd 250 gap {100 44} energy_vdd2 2.0 skew_rise 15}
}

proc rounded {margins} {
    dict map {corner ratios} $margins {
        dict map {name ratio} $ratios {
            dict map {side value} $ratio {format %.4f $value}
        }
    }
}

proc hand_margins {} {
    set extracted [craftdrive::margins::read_values [file join $::cases margins_values.csv]]
    set schematic [craftdrive::margins::schematic_values $::schematic_figures $::rows]
    craftdrive::margins::ratios $extracted $schematic $::rows
}

# Reading sign-off values
test margins-values-1 {values by row and corner, the gap with every line, samples and shifted supplies left out} -body {
    set values [craftdrive::margins::read_values [file join $cases margins_values.csv]]
    list [dict keys $values] [dict get $values unit_gap] [dict get $values unit_rise_vdd ss]
} -result {{unit_rise_vdd unit_gap unit_energy_vdd2} {tt {90 45 60} ss {110 55}} 260}

test margins-values-2 {a value that is not a number fails, naming the file and line} -body {
    craftdrive::margins::read_values [file join $cases margins_values_garbled.csv]
} -returnCodes error -match glob -result {*margins_values_garbled.csv: line 4 is garbled: unit_gap,tt,9O,ps,layout}

test margins-values-3 {a line short of a field fails, naming the file and line} -body {
    craftdrive::margins::read_values [file join $cases margins_values_short.csv]
} -returnCodes error -match glob -result {*margins_values_short.csv: line 3 has 4 fields, not 5: *}

test margins-values-4 {a file without the header fails, naming the file} -body {
    craftdrive::margins::read_values [file join $cases margins_values_no_header.csv]
} -returnCodes error -match glob -result {*margins_values_no_header.csv: line 1 is not the header row,where,value,unit,netlist}

test margins-values-5 {a missing file fails, naming it} -body {
    craftdrive::margins::read_values [file join $cases margins_absent.csv]
} -returnCodes error -match glob -result {*margins_absent.csv: no values file}

# Ratios
test margins-ratio-1 {ratios of a hand case: greatest over greatest and least over least} -body {
    rounded [hand_margins]
} -result {tt {unit_rise_vdd {max 1.0500 min 1.0500} unit_gap {max 1.1250 min 1.2500} unit_energy_vdd2 {max 1.2000 min 1.2000}} ss {unit_rise_vdd {max 1.0400 min 1.0400} unit_gap {max 1.1000 min 1.2500} unit_energy_vdd2 {max 1.2500 min 1.2500}}}

test margins-ratio-2 {a corner missing from the schematic side fails, naming the row and corner} -body {
    set extracted [craftdrive::margins::read_values [file join $cases margins_values.csv]]
    set schematic [craftdrive::margins::schematic_values [dict remove $schematic_figures ss] $rows]
    craftdrive::margins::ratios $extracted $schematic $rows
} -returnCodes error -result {no schematic figure for row unit_rise_vdd at ss}

test margins-ratio-3 {a row missing from the extracted side fails, naming it} -body {
    set extracted [craftdrive::margins::read_values [file join $cases margins_values.csv]]
    set schematic [craftdrive::margins::schematic_values $schematic_figures $rows]
    set more [dict merge $rows {unit_skew_rise {figure skew_rise max 40 unit ps}}]
    craftdrive::margins::ratios $extracted [craftdrive::margins::schematic_values $schematic_figures $more] $more
} -returnCodes error -result {no extracted figure for row unit_skew_rise at tt}

test margins-ratio-4 {a schematic figure of zero fails} -body {
    set extracted [craftdrive::margins::read_values [file join $cases margins_values.csv]]
    set figures [dict replace $schematic_figures tt [dict replace [dict get $schematic_figures tt] gap {80 0 36}]]
    craftdrive::margins::ratios $extracted [craftdrive::margins::schematic_values $figures $rows] $rows
} -returnCodes error -result {row unit_gap at tt: the schematic figure 0 is not positive}

test margins-ratio-5 {a schematic figure that is not a number fails, naming the row and corner} -body {
    set extracted [craftdrive::margins::read_values [file join $cases margins_values.csv]]
    set figures [dict replace $schematic_figures ss [dict replace [dict get $schematic_figures ss] rise_vdd failed]]
    craftdrive::margins::ratios $extracted [craftdrive::margins::schematic_values $figures $rows] $rows
} -returnCodes error -result {row unit_rise_vdd at ss: the schematic figure "failed" is not a number}

test margins-ratio-6 {a figure the schematic run did not print fails, naming it} -body {
    set figures [dict replace $schematic_figures ss [dict remove [dict get $schematic_figures ss] energy_vdd2]]
    craftdrive::margins::schematic_values $figures $rows
} -returnCodes error -result {no schematic figure energy_vdd2 for row unit_energy_vdd2 at ss}

# Margins file
test margins-file-1 {the text names the run, and reads back to the same text} -body {
    set text [craftdrive::margins::text [hand_margins] ext_signoff]
    set path [file join $scratch round.margins]
    craftdrive::util::write_file $path $text
    set read [craftdrive::margins::read $path $rows {tt ss}]
    list [lrange [split $text \n] 0 3] [dict get $read run] \
        [expr {[craftdrive::margins::text [dict get $read margins] [dict get $read run]] eq $text}]
} -result {{{# Extraction margins of scpa_unit, generated by craftdrive margins from ext_signoff. Do not edit.} {run "ext_signoff"} {tt unit_rise_vdd max 1.050 min 1.050} {tt unit_gap max 1.125 min 1.250}} ext_signoff 1}

test margins-file-2 {read margins judge a run as the ratios did} -body {
    set path [file join $scratch judged.margins]
    craftdrive::util::write_file $path [craftdrive::margins::text [hand_margins] ext_signoff]
    set margins [dict get [craftdrive::margins::read $path $rows] margins]
    set judged [craftdrive::refine::judge {rise_vdd 190 gap {90 40} energy_vdd2 2.0} $rows $margins ss]
    list [dict get $judged meets] [dict map {name value} [dict get $judged predicted] {format %.2f $value}]
} -result {1 {unit_rise_vdd 197.60 unit_gap_least 50.00 unit_gap_greatest 99.00 unit_energy_vdd2 2.50}}

test margins-file-3 {a line without its min ratio fails, naming the file and line} -body {
    craftdrive::margins::read [file join $cases margins_garbled.margins] $rows
} -returnCodes error -match glob -result {*margins_garbled.margins: line 4 is garbled: ss unit_gap max 1.100}

test margins-file-4 {a corner without a row fails, naming the file, row and corner} -body {
    craftdrive::margins::read [file join $cases margins_no_row.margins] $rows
} -returnCodes error -match glob -result {*margins_no_row.margins: no margin for unit_gap at ss}

test margins-file-5 {a corner asked for and absent fails, naming the file} -body {
    craftdrive::margins::read [file join $cases margins_no_row.margins] {unit_rise_vdd {} unit_energy_vdd2 {}} {ss tt}
} -returnCodes error -match glob -result {*margins_no_row.margins: no margins at tt}

# Command
test margins-command-1 {a garbled values file stops the command before any run, naming the file} -body {
    set folder [file join $scratch signoff_garbled]
    file mkdir [file join $folder spec]
    file copy -force [file join $cases margins_values_garbled.csv] [file join $folder spec values.csv]
    set out [file join $scratch garbled.margins]
    set status [catch {exec [info nameofexecutable] [file join $root bin craftdrive] margins $folder \
        -record [file join $root sizing scpa_unit.tcl] -run signoff_garbled -out $out} message]
    list $status [string match "craftdrive: *values.csv: line 4 is garbled*" $message] [file exists $out]
} -result {1 1 0}

test margins-command-2 {the command asks for the record and run name} -body {
    catch {exec [info nameofexecutable] [file join $root bin craftdrive] margins $scratch -run x} message
    string match "*craftdrive margins SIGNOFF_DIR -record RECORD -run NAME*" $message
} -result 1

# Wiring of the extracted netlist
test margins-wire-1 {each net's wiring is the sum of its capacitors, supplies and inputs left out} -body {
    set wiring [craftdrive::margins::wiring [file join $cases margins_extracted.spice] scpa_unit]
    lmap net {plate gp1 pdn gb xsw_x plate_width} {format %.2f [dict get $wiring $net]}
} -result {4.40 1.50 1.25 0.25 0.40 13.50}

test margins-wire-2 {a net without a capacitor, a supply and an input have no entry} -body {
    set wiring [craftdrive::margins::wiring [file join $cases margins_extracted.spice] scpa_unit]
    lmap net {gn1 vss vdd2 clk} {dict exists $wiring $net}
} -result {0 0 0 0}

test margins-wire-3 {a garbled capacitance and a missing cell fail, naming the file} -body {
    set path [file join $scratch garbled_extracted.spice]
    craftdrive::util::write_file $path [string map {1.5f 1.5q} \
        [craftdrive::util::read_file [file join $cases margins_extracted.spice]]]
    catch {craftdrive::margins::wiring $path scpa_unit} garbled
    catch {craftdrive::margins::wiring [file join $cases margins_extracted.spice] scpa_half} missing
    list [string match "*garbled_extracted.spice: line 7 has a capacitance \"1.5q\"*" $garbled] \
        [string match "*margins_extracted.spice: no subcircuit scpa_half" $missing]
} -result {1 1}

test margins-wire-4 {the wiring and plate width survive the margins file's round trip} -body {
    set wiring [craftdrive::margins::wiring [file join $cases margins_extracted.spice] scpa_unit]
    set margins [dict create ss [dict create]]
    dict for {name row} $rows {
        dict set margins ss $name {max 1.2 min 1.1}
    }
    set path [file join $scratch wired.margins]
    craftdrive::util::write_file $path [craftdrive::margins::text $margins "test run" scpa_unit $wiring]
    set back [dict get [craftdrive::margins::read $path $rows] wiring]
    lmap net {plate pdn plate_width} {dict get $back $net}
} -result {4.40 1.25 13.50}

test margins-wire-5 {wiring capacitors go into the cell that has the net, the switch's inner nets by prefix} -body {
    set unit ".subckt scpa_unit A B VSS\nX1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends scpa_unit\n"
    set switch ".subckt scpa_switch X W VSS\nX1 X W VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends scpa_switch\n"
    set wiring {a 2.5 xsw_x 1.25 missing 3 plate_width 10}
    list [lsearch -all -inline [split [craftdrive::benches::wired $unit scpa_unit $wiring {}] \n] C*] \
        [lsearch -all -inline [split [craftdrive::benches::wired $switch scpa_switch $wiring xsw_] \n] C*]
} -result {{{Cwire_a a VSS 2.5f}} {{Cwire_x x VSS 1.25f}}}

test margins-couple-1 {the plate's capacitors are summed by the net at their other end, largest first} -body {
    set sums [craftdrive::margins::couplings [file join $cases margins_extracted.spice] scpa_unit PLATE]
    dict map {net farads} $sums {format %.2f $farads}
} -result {vss 2.50 gp1 1.50 xsw_x 0.40}

test margins-couple-2 {a net without a capacitor fails, naming it} -body {
    catch {craftdrive::margins::couplings [file join $cases margins_extracted.spice] scpa_unit gn1} message
    string match "*margins_extracted.spice: no capacitor on gn1 in scpa_unit" $message
} -result 1

cleanupTests
