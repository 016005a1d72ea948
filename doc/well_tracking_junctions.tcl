# Stress deck of one record on one netlist, with the junctions of the switch
# broken down by instance: tclsh doc/well_tracking_junctions.tcl RECORD HEADER NETLIST FOLDER
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require craftdrive
lassign $argv record_path header netlist folder

set record [craftdrive::record::read $record_path]
set source [craftdrive::benches::source_name $record_path]
lassign [craftdrive::stress::unit_body $record $source] body instances stop
set header [file normalize $header]
set netlist [file normalize $netlist]
set folder [file normalize $folder]

set cells [craftdrive::stress::read_netlist [craftdrive::util::read_file $netlist] $netlist]
set devices {}
foreach {instance cell connections} $instances {
    lappend devices {*}[craftdrive::stress::devices $cells $cell $instance $connections $netlist]
}
set raw_path [file join $folder stress.raw]
file delete $raw_path
set deck [craftdrive::stress::deck "stress of scpa_unit, junction breakdown" $header $netlist $body \
    $devices $stop "${craftdrive::stress::step}p" $raw_path]
craftdrive::spice::run $deck $folder -expect points
set raw [craftdrive::spice::read_raw $raw_path]
set values [craftdrive::stress::evaluate $raw [craftdrive::stress::measures $devices]]
puts [craftdrive::stress::report [craftdrive::stress::figures $devices $values]]

# Junction pairs by group: anode, cathode
set groups {
    plate_over_w   {PLATE W}
    x_over_w       {X W}
    wv_over_w      {WV W}
    dvdd_over_w    {DVDD W}
    w_over_vdd2    {W VDD2}
    plate_under_vss {VSS PLATE}
}
set plates {xunit PLATE xidle PLATE_IDLE xvdd PLATE_VDD}
set names [dict get $raw names]
set count [llength $names]
set time_column [lsearch $names time]

proc node {instance net plates} {
    switch -- $net {
        PLATE {return [dict get $plates $instance]}
        VDD2 - VSS - DVDD {return $net}
        default {return $instance.xsw.[string tolower $net]}
    }
}

set jobs {}
foreach {instance plate} $plates {
    dict for {group pair} $groups {
        lassign $pair anode cathode
        set a [node $instance $anode $plates]
        set c [node $instance $cathode $plates]
        if {[catch {craftdrive::spice::raw_column $raw $a} column_a] || [catch {craftdrive::spice::raw_column $raw $c} column_c]} {
            continue
        }
        lappend jobs [list $instance $group $column_a $column_c]
    }
}
set peaks [lrepeat [llength $jobs] {-Inf 0}]
set data [dict get $raw data]
set offset [dict get $raw start]
for {set point 0} {$point < [dict get $raw points]} {incr point} {
    binary scan $data @${offset}q$count row
    set slot 0
    foreach job $jobs {
        lassign $job instance group a c
        set value [expr {[lindex $row $a] - [lindex $row $c]}]
        if {$value > [lindex $peaks $slot 0]} {
            lset peaks $slot [list $value [lindex $row $time_column]]
        }
        incr slot
    }
    incr offset [expr {$count * 8}]
}
foreach job $jobs peak $peaks {
    lassign $job instance group
    lassign $peak value at
    puts [format "junction %-6s %-16s %8.4f V at %6.3f ns" $instance $group $value [expr {$at * 1e9}]]
}
