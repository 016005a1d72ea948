#!/usr/bin/env tclsh
# Unit test runner: every tests/*.test in a child tclsh, judged against tests/misses
package require Tcl 8.6

# Child mode: run one test file with every result printed
if {[lindex $argv 0] eq "-run"} {
    set test_file [lindex $argv 1]
    set argv {}
    package require tcltest
    tcltest::configure -verbose {pass skip error}
    source $test_file
    exit 0
}

set runner [file normalize [info script]]
set tests_dir [file dirname $runner]
set root [file dirname $tests_dir]
set options [dict create \
    -dir $tests_dir \
    -misses [file join $tests_dir misses] \
    -out [file join $root build unit]]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "usage: tclsh tests/all.tcl \[-dir DIR\] \[-misses FILE\] \[-out DIR\]"
        exit 2
    }
    dict set options $name [file normalize $value]
}
set test_dir [dict get $options -dir]
set misses_path [dict get $options -misses]
set out_dir [dict get $options -out]

set passed 0
set failed 0
set report {}

proc fail {line} {
    incr ::failed
    lappend ::report $line
}

# Listed misses
set misses [dict create]
if {![file isfile $misses_path]} {
    fail "failed: no misses list at $misses_path"
} else {
    set channel [open $misses_path]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            fail "failed: misses line $number has no reason: $line"
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

# Run every file in its own tclsh
file mkdir $out_dir
set results [dict create]
foreach test_file [lsort [glob -nocomplain -directory $test_dir *.test]] {
    set tail [file tail $test_file]
    set log [file join $out_dir [file rootname $tail].log]
    set status 0
    set here [pwd]
    cd $out_dir
    if {[catch {exec [info nameofexecutable] $runner -run $test_file > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "not run ($message)"
        }
    }
    cd $here

    set channel [open $log]
    set output [read $channel]
    close $channel

    set counts [dict create pass 0 fail 0 skip 0]
    set totals {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            set outcome pass
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            set outcome fail
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            set outcome skip
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $line -> total pass skip failures]} {
            set totals [list $total $pass $skip $failures]
            continue
        } else {
            continue
        }
        dict incr counts $outcome
        if {[dict exists $results $name]} {
            fail "failed: $name is a test name used twice ($tail)"
            continue
        }
        dict set results $name $outcome
    }

    # A file is trusted only when its own totals agree with the lines read
    dict with counts {
        set expected [list [expr {$pass + $fail + $skip}] $pass $skip $fail]
    }
    if {$status ne "0"} {
        fail "failed: $tail stopped with status $status (see $log)"
    } elseif {![llength $totals]} {
        fail "failed: $tail printed no totals (see $log)"
    } elseif {[lindex $totals 0] == 0} {
        fail "failed: $tail ran no test"
    } elseif {$totals ne $expected} {
        fail "failed: $tail totals $totals do not match the results read (see $log)"
    }
}

# Judge each result against the misses list
set listed 0
dict for {name outcome} $results {
    set is_listed [dict exists $misses $name]
    switch -- $outcome {
        pass {
            if {$is_listed} {
                fail "failed: $name passes but is listed in tests/misses"
            } else {
                incr passed
            }
        }
        fail {
            if {$is_listed} {
                incr listed
                lappend report "listed miss: $name"
            } else {
                fail "failed: $name"
            }
        }
        skip {
            fail "failed: $name was skipped"
        }
    }
}
foreach name [dict keys $misses] {
    if {![dict exists $results $name]} {
        fail "failed: $name is listed in tests/misses but did not run"
    }
}

foreach line $report {
    puts $line
}
if {$listed} {
    puts "$listed listed misses"
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
