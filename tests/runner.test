# Unit test runner and its misses list
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set scratch [file join $root build tests runner]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc test_file {args} {
    set text "package require tcltest\nnamespace import ::tcltest::*\n"
    foreach {name outcome} $args {
        switch -- $outcome {
            pass {append text "test $name {} -body {expr 1} -result 1\n"}
            fail {append text "test $name {} -body {expr 1} -result 2\n"}
            skip {append text "test $name {} -constraints notThere -body {expr 1} -result 1\n"}
        }
    }
    append text "cleanupTests\n"
    return $text
}

set misses_header "# Known failing tests\n"

# Runs the runner on its own folder of test files and returns its exit code and lines
proc run_runner {name files {misses ""}} {
    set dir [file join $::scratch $name]
    dict for {file text} $files {
        write_text [file join $dir $file] $text
    }
    write_text [file join $dir misses] "$::misses_header$misses"
    set code 0
    if {[catch {exec [info nameofexecutable] $::runner -dir $dir -misses [file join $dir misses] -out [file join $dir out] 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "not run"}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

test runner-all-pass "passing tests give exit 0 and the closing line" -body {
    run_runner all_pass [dict create a.test [test_file a-1 pass a-2 pass] b.test [test_file b-1 pass]]
} -result {0 {{unit: 3 passed, 0 failed}}}

test runner-unlisted-failure "an unlisted failure is named and fails the run" -body {
    run_runner unlisted [dict create a.test [test_file a-1 pass a-2 fail]]
} -result {1 {{failed: a-2} {unit: 1 passed, 1 failed}}}

test runner-listed-miss "a listed miss that fails is reported and does not fail the run" -body {
    run_runner listed [dict create a.test [test_file a-1 pass a-2 fail]] "a-2 rise misses at ss\n"
} -result {0 {{listed miss: a-2} {1 listed misses} {unit: 1 passed, 0 failed}}}

test runner-listed-miss-passes "a listed miss that passes fails the run" -body {
    run_runner listed_passes [dict create a.test [test_file a-1 pass a-2 pass]] "a-2 rise misses at ss\n"
} -result {1 {{failed: a-2 passes but is listed in tests/misses} {unit: 1 passed, 1 failed}}}

test runner-listed-miss-absent "a listed miss that does not run fails the run" -body {
    run_runner listed_absent [dict create a.test [test_file a-1 pass]] "a-9 no longer exists\n"
} -result {1 {{failed: a-9 is listed in tests/misses but did not run} {unit: 1 passed, 1 failed}}}

test runner-miss-without-reason "a misses line without a reason fails the run" -body {
    run_runner no_reason [dict create a.test [test_file a-1 pass a-2 fail]] "a-2\n"
} -result {1 {{failed: misses line 2 has no reason: a-2} {failed: a-2} {unit: 1 passed, 2 failed}}}

test runner-skip "a skipped test counts as failed" -body {
    run_runner skip [dict create a.test [test_file a-1 pass a-2 skip]]
} -result {1 {{failed: a-2 was skipped} {unit: 1 passed, 1 failed}}}

test runner-file-error "a test file that stops early fails the run" -body {
    set text "[test_file a-1 pass]error {broken fixture}\n"
    set result [run_runner file_error [dict create a.test $text]]
    list [lindex $result 0] [string match "failed: a.test stopped with status 1 *" [lindex $result 1 0]] [lindex $result 1 end]
} -result {1 1 {unit: 1 passed, 1 failed}}

test runner-no-tests "a test file without tests fails the run" -body {
    run_runner empty_file [dict create a.test [test_file] b.test [test_file b-1 pass]]
} -result {1 {{failed: a.test ran no test} {unit: 1 passed, 1 failed}}}

test runner-no-files "a folder without test files fails the run" -body {
    run_runner no_files {}
} -result {1 {{unit: 0 passed, 0 failed}}}

test runner-duplicate-name "a test name used in two files fails the run" -body {
    run_runner duplicate [dict create a.test [test_file x-1 pass] b.test [test_file x-1 pass]]
} -result {1 {{failed: x-1 is a test name used twice (b.test)} {unit: 1 passed, 1 failed}}}

test runner-no-misses-list "a missing misses list fails the run" -body {
    set dir [file join $scratch no_list]
    write_text [file join $dir a.test] [test_file a-1 pass]
    catch {exec [info nameofexecutable] $runner -dir $dir -misses [file join $dir absent] -out [file join $dir out]} output
    lindex [split $output \n] 0
} -result "failed: no misses list at [file join $scratch no_list absent]"

foreach label {unset empty bare_folder} {
    test runner-home-$label "the runner does not need HOME ($label)" -setup {
        set saved_home [array get env HOME]
        switch -- $label {
            unset {unset -nocomplain env(HOME)}
            empty {set env(HOME) ""}
            bare_folder {
                set env(HOME) [file join $scratch home]
                file mkdir $env(HOME)
            }
        }
    } -body {
        run_runner home_$label [dict create a.test [test_file a-1 pass]]
    } -cleanup {
        unset -nocomplain env(HOME)
        array set env $saved_home
    } -result {0 {{unit: 1 passed, 0 failed}}}
}

file delete -force $scratch
cleanupTests
