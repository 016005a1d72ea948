# Stress command: netlist classes, known peaks, forward bias and the worst device
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests stress]
file delete -force $scratch
file mkdir $scratch

proc netlist {name} {
    set path [file join $::cases $name]
    return [craftdrive::stress::read_netlist [craftdrive::util::read_file $path] $name]
}

proc classes {name cell} {
    set found {}
    foreach device [craftdrive::stress::devices [netlist $name] $cell xt {A B C D} $name] {
        lappend found [dict get $device path] [dict get $device class]
    }
    return $found
}

# Header of the typical corner with VDD2 at 3.63 V, as the stress rows run
set corners [craftdrive::spice::corners [file join $root signoff scpa_cells.limits.toml]]
set corner [dict get $corners tt]
dict set corner vdd2 3.63
set header [file join $scratch header.spice]
craftdrive::util::write_file $header \
    "[craftdrive::spice::corner_header sky130A $corner].option klu method=gear\n"

# The probe cell with an ideal pulse on A, every other net at 0 V
proc pulse_run {peak folder} {
    set body [list \
        "va A 0 pwl(0 0 1n 0 1.2n $peak 2n $peak 2.2n 0)" \
        "vb B 0 0" "vc C 0 0" "vd D 0 0" \
        "xt A B C D probe"]
    return [craftdrive::stress::run_deck $::header [file join $::cases stress_probe.spice] \
        $body {xt probe {A B C D}} 3e-9 10p [file join $::scratch $folder]]
}

proc entry {result figure device} {
    foreach entry [dict get $result $figure] {
        if {[lindex $entry 0] eq $device} {
            return [lindex $entry 1]
        }
    }
    error "no $figure entry for $device"
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Limit of the own forward-bias row, from the configuration
proc forward_limit {} {
    set text [craftdrive::util::read_file [file join $::root signoff scpa_cells.toml]]
    set at [string first {name = "unit_forward_bias"} $text]
    set block [string range $text $at [expr {[string first {[[} $text $at] - 1}]]
    if {$at < 0 || ![regexp {\nmax = ([0-9.]+)\n} $block -> limit]} {
        error "no max for unit_forward_bias in signoff/scpa_cells.toml"
    }
    return $limit
}

test stress-class-1 {each device of the probe falls under its model's figure} -body {
    classes stress_probe.spice probe
} -result {xt.x1 lv xt.x2 mv}

test stress-class-2 {a device swapped to pfet_01v8 moves to the 1.8 V figure} -body {
    classes stress_swapped.spice probe
} -result {xt.x1 lv xt.x2 lv}

test stress-class-3 {devices of a subcircuit instance carry its path and its outer nets} -body {
    set device [lindex [craftdrive::stress::devices [netlist stress_probe.spice] nest xt {A B C D} nest] 0]
    dict with device {}
    list $path $d $g $s $b
} -result {xt.xinner.x1 D C B A}

test stress-class-4 {a device the command has no class for fails, naming its line} -body {
    craftdrive::stress::devices [netlist stress_garbled.spice] probe xt {A B C D} stress_garbled.spice
} -returnCodes error -match glob -result {stress_garbled.spice:4: cannot classify "Q1 A B C qnpn"*}

test stress-class-5 {a model outside the judged classes fails} -body {
    craftdrive::stress::devices [netlist stress_unknown_model.spice] probe xt {A B C D} x
} -returnCodes error -match glob -result {*cannot classify*sky130_fd_pr__nfet_05v0_nvt*}

test stress-class-6 {a MOSFET with three terminals fails} -body {
    craftdrive::stress::devices [netlist stress_three_terminals.spice] probe xt {A B C D} x
} -returnCodes error -match glob -result {*has 3 terminals, not 4}

test stress-read-1 {a subcircuit without .ends fails} -body {
    netlist stress_no_ends.spice
} -returnCodes error -result {stress_no_ends.spice: subcircuit probe has no .ends}

test stress-read-2 {an element outside every subcircuit fails} -body {
    netlist stress_outside.spice
} -returnCodes error -match glob -result {stress_outside.spice:2: cannot classify*outside a subcircuit}

test stress-read-3 {an instance with the wrong net count fails} -body {
    craftdrive::stress::devices [netlist stress_probe.spice] probe xt {A B C} x
} -returnCodes error -match glob -result {*connects 3 nets to probe, which has 4 ports}

test stress-read-4 {a cell the netlist lacks fails} -body {
    craftdrive::stress::devices [netlist stress_probe.spice] scpa_unit xt {A B C D} x
} -returnCodes error -result {x: no subcircuit scpa_unit}

test stress-command-1 {the command fails without a netlist} -body {
    craftdrive::stress::command [file join $root sizing scpa_unit.tcl] \
        [list -header $header -netlist [file join $cases no_such.spice] -out $scratch]
} -returnCodes error -match glob -result {stress: cannot read *no_such.spice}

test stress-command-2 {the command fails when signoff names no folder} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    craftdrive::stress::command [file join $root sizing scpa_unit.tcl] [list -header $header]
} -cleanup {
    array set env $saved
} -returnCodes error -result {stress: no -netlist given and SIGNOFF_NETLIST is not set}

# One run with a 2.5 V pulse on A: the 1.8 V device's gate to drain, every
# pair of the g5v0d10v5 device and the PMOS drain junction see it
set peak [pulse_run 2.5 peak]

test stress-peak-1 {a 2.5 V pulse reads 2.5 V across the 1.8 V device's oxide} -body {
    near [entry $peak stress_lv x1] 2.5 0.002
} -result ok

test stress-peak-2 {a 2.5 V pulse reads 2.5 V on the g5v0d10v5 device} -body {
    near [entry $peak stress_mv x2] 2.5 0.002
} -result ok

test stress-peak-3 {the PMOS drain 2.5 V above its body reads 2.5 V of forward bias} -body {
    list [near [dict get $peak forward_bias] 2.5 0.002] [dict get $peak forward_where]
} -result {ok {xt.x2 sky130_fd_pr__pfet_g5v0d10v5 d}}

test stress-forward-1 {a 0.5 V overshoot above the well fails the forward-bias row} -body {
    set result [pulse_run 0.5 over_0.5]
    list [near [dict get $result forward_bias] 0.5 0.002] [expr {[dict get $result forward_bias] > [forward_limit]}]
} -result {ok 1}

test stress-forward-2 {a 0.29 V overshoot above the well passes the forward-bias row} -body {
    set result [pulse_run 0.29 over_0.29]
    list [near [dict get $result forward_bias] 0.29 0.002] [expr {[dict get $result forward_bias] <= [forward_limit]}]
} -result {ok 1}

# Worst values from printed pairs, without a simulation
proc two_devices {first second} {
    set devices [list \
        [dict create path xa.x1 class mv type n d A g B s C b D model m] \
        [dict create path xa.x2 class mv type p d A g B s C b D model m]]
    set values {}
    foreach index {1 2} value [list $first $second] {
        foreach pair {dg ds db gs gb sb} {
            dict set values s${index}_$pair 0.1
        }
        dict set values s${index}_gs $value
        dict set values f${index}_d $value
        dict set values f${index}_s 0
    }
    return [craftdrive::stress::figures $devices $values]
}

test stress-worst-1 {the worst device and forward bias, larger first} -body {
    set report [craftdrive::stress::report [two_devices 4.2 3.1]]
    list [regexp -inline {# worst stress_mv: \S+} $report] [regexp -inline {forward_bias = \S+} $report]
} -result {{{# worst stress_mv: xa.x1}} {{forward_bias = 4.2000}}}

test stress-worst-2 {the worst device and forward bias, larger second} -body {
    set report [craftdrive::stress::report [two_devices 3.1 4.2]]
    list [regexp -inline {# worst stress_mv: \S+} $report] [regexp -inline {forward_bias = \S+} $report]
} -result {{{# worst stress_mv: xa.x2}} {{forward_bias = 4.2000}}}

test stress-worst-5 {each copy's worst forward bias is named, larger first and second} -body {
    lmap values {{4.2 3.1} {3.1 4.2}} {
        regexp -inline {# worst forward bias in xa: \S+ V, \S+} [craftdrive::stress::report [two_devices {*}$values]]
    }
} -result {{{# worst forward bias in xa: 4.2000 V, xa.x1}} {{# worst forward bias in xa: 4.2000 V, xa.x2}}}

test stress-worst-3 {one device in two instances prints once, with the larger value, either order} -body {
    set found {}
    foreach values {{1.0 2.0} {2.0 1.0}} {
        set devices [list \
            [dict create path xa.x1 class lv type n d A g B s C b D model m] \
            [dict create path xb.x1 class lv type n d A g B s C b D model m]]
        set printed {}
        foreach index {1 2} value $values {
            foreach pair {gs gd gb} {
                dict set printed s${index}_$pair 0
            }
            dict set printed s${index}_gd $value
            dict set printed f${index}_d 0
            dict set printed f${index}_s 0
        }
        lappend found [regexp -all -inline {stress_lv = \S+} \
            [craftdrive::stress::report [craftdrive::stress::figures $devices $printed]]]
    }
    set found
} -result {{{stress_lv = 2.0000}} {{stress_lv = 2.0000}}}

test stress-worst-4 {a pair value missing from the output fails} -body {
    craftdrive::stress::figures [list [dict create path xa.x1 class lv type n d A g B s C b D model m]] \
        {s1_gs 1 s1_gd 1 f1_d 0 f1_s 0}
} -returnCodes error -result {no value for s1_gb (xa.x1, gb)}

# Raw files written here: time and one node, three points
proc raw_file {name flags count points values {marker "Binary:\n"}} {
    set header "Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: $flags\n"
    append header "No. Variables: $count\nNo. Points: $points\nVariables:\n\t0\ttime\ttime\n\t1\tv(xt.a)\tvoltage\n"
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel "$header$marker[binary format q* $values]"
    close $channel
    return $path
}

test stress-raw-1 {pairs read from a raw file give the largest magnitude and the largest difference} -body {
    set raw [craftdrive::spice::read_raw [raw_file good.raw real 2 3 {0 0.2 1e-9 -0.7 2e-9 0.4}]]
    craftdrive::stress::evaluate $raw {{m xt.a 0 magnitude} {f 0 xt.a difference}}
} -result {m 0.7 f 0.7}

test stress-raw-2 {a raw file shorter than its header says fails} -body {
    craftdrive::spice::read_raw [raw_file short.raw real 2 3 {0 0.2 1e-9 -0.7 2e-9}]
} -returnCodes error -match glob -result {*40 bytes of data, 48 expected}

test stress-raw-3 {a raw file with no binary section fails} -body {
    craftdrive::spice::read_raw [raw_file text.raw real 2 3 {0 0.2 1e-9 -0.7 2e-9 0.4} "Values:\n"]
} -returnCodes error -match glob -result {*not a binary raw file}

test stress-raw-4 {complex vectors fail} -body {
    craftdrive::spice::read_raw [raw_file complex.raw complex 2 3 {0 0.2 1e-9 -0.7 2e-9 0.4}]
} -returnCodes error -match glob -result {*vectors are "complex", not real}

test stress-raw-5 {a node missing from the raw file fails} -body {
    set raw [craftdrive::spice::read_raw [raw_file good.raw real 2 3 {0 0.2 1e-9 -0.7 2e-9 0.4}]]
    craftdrive::stress::evaluate $raw {{m xt.b 0 magnitude}}
} -returnCodes error -result {node xt.b is not in the raw file}

test stress-raw-6 {a missing raw file fails} -body {
    craftdrive::spice::read_raw [file join $scratch none.raw]
} -returnCodes error -match glob -result {*none.raw: no raw file}

# The unit cell's stress deck
set unit_record [craftdrive::record::read [file join $root sizing scpa_unit.tcl]]
lassign [craftdrive::stress::unit_body $unit_record sizing/scpa_unit.tcl] unit_body unit_instances unit_stop

test stress-unit-1 {every supply of the cell has its own source} -body {
    lmap line {{vvdd VDD 0 {vdd}} {vdvdd DVDD 0 {vdd}} {vvdd2 VDD2 0 {vdd2}} {vvss VSS 0 0}} {
        expr {$line in $unit_body}
    }
} -result {1 1 1 1}

test stress-unit-2 {the idle and VDD-mode cells sit under 15/16 of the switching cell's plate} -body {
    lmap line {
        {btop TOP 0 v=0.9375*v(PLATE)} {xcap VSS PLATE scpa_cap_100f}
        {xcap_idle TOP PLATE_IDLE scpa_cap_100f} {xcap_vdd TOP PLATE_VDD scpa_cap_100f}
        {xidle CLK VSS MODE PLATE_IDLE VDD DVDD VDD2 VSS scpa_unit}
        {xvdd CLK EN VSS PLATE_VDD VDD DVDD VDD2 VSS scpa_unit}
    } {expr {$line in $unit_body}}
} -result {1 1 1 1 1 1}

test stress-unit-3 {the instances the measures walk are the ones the deck holds} -body {
    lmap {name cell connections} $unit_instances {
        expr {"$name [join $connections] $cell" in $unit_body}
    }
} -result {1 1 1}

test stress-unit-4 {the deck runs as long as the switching testbench} -body {
    expr {$unit_stop == [craftdrive::benches::switching_stop 2.5e-9]}
} -result 1

cleanupTests
