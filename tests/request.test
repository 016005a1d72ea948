# Request reader and the request command
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set good_path [file join $root requests scpa_unit.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests request]
file delete -force $scratch
file mkdir $scratch

proc good_request {} {
    return [craftdrive::util::read_pairs $::good_path]
}

# Empty when the request is refused with one line naming the file, the field and the range
proc refusal_problem {path field range} {
    if {![catch {craftdrive::request::read $path} message]} {
        return "accepted"
    }
    set lines [split $message \n]
    if {[llength $lines] != 1} {
        return "more than one problem: $message"
    }
    if {[string first "$path: field $field:" $message] != 0
            && [string first "$path: field $field is" $message] != 0} {
        return "field not named: $message"
    }
    if {[string first $range $message] < 0} {
        return "range not given: $message"
    }
    return ""
}

proc check_message {request} {
    catch {craftdrive::request::check $request requests/x.tcl} message
    return $message
}

proc run_command {args} {
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin craftdrive] {*}$args > $output 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code "not run: $message"
        }
    }
    set result [list $code]
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend result [read -nonewline $channel]
        close $channel
    }
    return $result
}

proc make_kit {pdk_root kit {parts {spice magicrc}}} {
    set tech [file join $pdk_root $kit libs.tech]
    if {"spice" in $parts} {
        craftdrive::util::write_file [file join $tech combined sky130.lib.spice] "* models\n"
    }
    if {"magicrc" in $parts} {
        craftdrive::util::write_file [file join $tech magic $kit.magicrc] "# rc\n"
    }
}

set saved_pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
proc restore_pdk_root {} {
    if {$::saved_pdk_root eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $::saved_pdk_root
    }
}

# Good request

test request-good "the unit request is accepted with its values" -body {
    craftdrive::request::read $good_path
} -result {cell scpa_unit kit sky130A load_fF 100 wiring_fF 8 carrier_MHz 400 vdd 1.65 vdd2 3.3 corners {tt ss ff}}

test request-good-default-root "PDK_ROOT unset falls back to /opt/pdk" -setup {
    unset -nocomplain env(PDK_ROOT)
} -body {
    dict get [craftdrive::request::read $good_path] kit
} -cleanup restore_pdk_root -result sky130A

test request-message-form "a refusal reads file, field, value and range" -body {
    set request [good_request]
    dict set request load_fF 0.5
    check_message $request
} -result {requests/x.tcl: field load_fF: 0.5 is outside 10 to 400 fF}

# Refused case files

set expected {
    missing_cell          {cell {^[a-z][a-z0-9_]*$}}
    missing_kit           {kit sky130A}
    missing_load_fF       {load_fF {10 to 400 fF}}
    missing_wiring_fF     {wiring_fF {0 to 50 fF}}
    missing_carrier_MHz   {carrier_MHz {100 to 1000 MHz}}
    missing_vdd           {vdd {1.2 to 1.95 V}}
    missing_vdd2          {vdd2 {2.5 to 3.63 V}}
    missing_corners       {corners {tt ss ff sf fs}}
    load_fF_low           {load_fF {9.99 is outside 10 to 400 fF}}
    load_fF_high          {load_fF {400.01 is outside 10 to 400 fF}}
    wiring_fF_low         {wiring_fF {-0.01 is outside 0 to 50 fF}}
    wiring_fF_high        {wiring_fF {50.01 is outside 0 to 50 fF}}
    carrier_MHz_low       {carrier_MHz {99.99 is outside 100 to 1000 MHz}}
    carrier_MHz_high      {carrier_MHz {1000.01 is outside 100 to 1000 MHz}}
    vdd_low               {vdd {1.19 is outside 1.2 to 1.95 V}}
    vdd_high              {vdd {1.96 is outside 1.2 to 1.95 V}}
    vdd2_low              {vdd2 {2.49 is outside 2.5 to 3.63 V}}
    vdd2_high             {vdd2 {3.64 is outside 2.5 to 3.63 V}}
    vdd2_equal_vdd        {vdd2 {1.65 is outside 2.5 to 3.63 V}}
    garbled_vdd           {vdd {"1.6.5" is not a plain decimal number (1.2 to 1.95 V)}}
    unknown_field         {vdd3 {cell kit load_fF wiring_fF carrier_MHz vdd vdd2 corners}}
    bad_corner            {corners {"xx" is not a corner (distinct names from tt ss ff sf fs)}}
    duplicate_corner      {corners {tt is given twice (distinct names from tt ss ff sf fs)}}
    no_corners            {corners {distinct names from tt ss ff sf fs}}
    bad_cell              {cell {^[a-z][a-z0-9_]*$}}
    nokit                 {kit {"nokit" is not installed under PDK_ROOT}}
}

set case_names {}
foreach path [lsort [glob -directory $cases request_*.tcl]] {
    lappend case_names [string range [file rootname [file tail $path]] 8 end]
}

test request-cases-listed "every case file has an expected refusal and the reverse" -body {
    list [lsort [dict keys $expected]] [lsort $case_names]
} -result [list [lsort [dict keys $expected]] [lsort [dict keys $expected]]]

foreach name $case_names {
    set path [file join $cases request_$name.tcl]
    if {[dict exists $expected $name]} {
        lassign [dict get $expected $name] field range
    } else {
        set field "(no expectation)"
        set range "(no expectation)"
    }
    test request-case-$name "request_$name.tcl is refused on $field" -body {
        refusal_problem $path $field $range
    } -result {}
}

test request-case-nokit-names-supported "the nokit refusal also names the supported kit" -body {
    refusal_problem [file join $cases request_nokit.tcl] kit "(supported: sky130A)"
} -result {}

test request-several-problems "every problem is listed, one line each" -body {
    set request [good_request]
    dict set request vdd 2.0
    dict set request load_fF abc
    dict unset request corners
    split [check_message $request] \n
} -result {{requests/x.tcl: field load_fF: "abc" is not a plain decimal number (10 to 400 fF)} {requests/x.tcl: field vdd: 2.0 is outside 1.2 to 1.95 V} {requests/x.tcl: field corners is missing (distinct names from tt ss ff sf fs)}}

# Limits are inclusive

set limits {
    load_fF     {10 400}
    wiring_fF   {0 50}
    carrier_MHz {100 1000}
    vdd         {1.2 1.95}
    vdd2        {2.5 3.63}
}
dict for {field pair} $limits {
    foreach side {low high} limit $pair {
        test request-limit-$field-$side "$field at $limit is accepted" -body {
            set request [good_request]
            dict set request $field $limit
            dict get [craftdrive::request::check $request limits] $field
        } -result $limit
    }
}

test request-limit-supplies-closest "vdd at its top and vdd2 at its bottom together" -body {
    set request [good_request]
    dict set request vdd 1.95
    dict set request vdd2 2.5
    dict get [craftdrive::request::check $request limits] vdd2
} -result 2.5

test request-limit-corners-all "all five corners are accepted" -body {
    set request [good_request]
    dict set request corners {ff fs sf ss tt}
    dict get [craftdrive::request::check $request limits] corners
} -result {ff fs sf ss tt}

# Garbled numbers

foreach {label value} {
    two_points 1.6.5  word abc  empty {}  bare_exponent 1e  exponent 1e2
    hex 0x10  list {1.6 1.7}  leading_zero 010  trailing_point 1.  padded { 1.65}
} {
    test request-number-$label "vdd \"$value\" is refused as a number" -body {
        set request [good_request]
        dict set request vdd $value
        check_message $request
    } -result "requests/x.tcl: field vdd: \"$value\" is not a plain decimal number (1.2 to 1.95 V)"
}

set unbalanced "\{tt ss"
test request-corners-unbalanced "a corner list that is not a list" -body {
    set request [good_request]
    dict set request corners $unbalanced
    check_message $request
} -result "requests/x.tcl: field corners: \"$unbalanced\" is not a list (distinct names from tt ss ff sf fs)"

# Supply order holds by itself, so it is checked here with the vdd range widened

test request-supply-order "vdd2 equal to vdd is refused" -setup {
    set saved $craftdrive::request::ranges
    dict set craftdrive::request::ranges vdd {1.2 4 V}
} -body {
    set request [good_request]
    dict set request vdd 3.3
    check_message $request
} -cleanup {
    set craftdrive::request::ranges $saved
} -result {requests/x.tcl: field vdd2: 3.3 must exceed vdd (3.3)}

test request-supply-order-below "vdd2 below vdd is refused" -setup {
    set saved $craftdrive::request::ranges
    dict set craftdrive::request::ranges vdd {1.2 4 V}
} -body {
    set request [good_request]
    dict set request vdd 3.31
    check_message $request
} -cleanup {
    set craftdrive::request::ranges $saved
} -result {requests/x.tcl: field vdd2: 3.3 must exceed vdd (3.31)}

# Kit installation

test request-kit-unsupported "an installed kit other than sky130A is refused" -setup {
    set pdk_root [file join $scratch unsupported]
    make_kit $pdk_root nokit
    set env(PDK_ROOT) $pdk_root
} -body {
    set request [good_request]
    dict set request kit nokit
    check_message $request
} -cleanup restore_pdk_root -result {requests/x.tcl: field kit: "nokit" is not supported (supported: sky130A)}

test request-kit-absent "sky130A missing from PDK_ROOT is refused" -setup {
    set pdk_root [file join $scratch empty]
    file mkdir $pdk_root
    set env(PDK_ROOT) $pdk_root
} -body {
    check_message [good_request]
} -cleanup restore_pdk_root -result "requests/x.tcl: field kit: \"sky130A\" is not installed under PDK_ROOT [file join $scratch empty] (supported: sky130A)"

foreach part {spice magicrc} {
    test request-kit-only-$part "a kit with only its $part is not installed" -setup {
        set pdk_root [file join $scratch only_$part]
        make_kit $pdk_root sky130A $part
        set env(PDK_ROOT) $pdk_root
    } -body {
        string match {*"sky130A" is not installed under PDK_ROOT*} [check_message [good_request]]
    } -cleanup restore_pdk_root -result 1
}

test request-kit-path "a kit name that is a path is refused" -body {
    set request [good_request]
    dict set request kit ../sky130A
    check_message $request
} -result {requests/x.tcl: field kit: "../sky130A" is not installed under PDK_ROOT /opt/pdk (supported: sky130A)}

# Unreadable files

test request-unreadable-missing "a missing file fails" -body {
    craftdrive::request::read [file join $scratch absent.tcl]
} -returnCodes error -result "[file join $scratch absent.tcl]: cannot read the file"

test request-unreadable-folder "a folder fails" -body {
    craftdrive::request::read $scratch
} -returnCodes error -result "$scratch: not a request file"

test request-unreadable-odd "an odd list fails" -setup {
    set path [file join $scratch odd.tcl]
    craftdrive::util::write_file $path "cell scpa_unit\nkit\n"
} -body {
    craftdrive::request::read $path
} -returnCodes error -result "[file join $scratch odd.tcl]: not a list of key and value pairs"

test request-unreadable-brace "an unbalanced brace fails" -setup {
    set path [file join $scratch brace.tcl]
    craftdrive::util::write_file $path "cell scpa_unit\ncorners $unbalanced\n"
} -body {
    craftdrive::request::read $path
} -returnCodes error -result "[file join $scratch brace.tcl]: not a list of key and value pairs"

test request-empty-file "an empty file misses every field" -setup {
    set path [file join $scratch empty.tcl]
    craftdrive::util::write_file $path "# nothing\n"
} -body {
    catch {craftdrive::request::read $path} message
    llength [split $message \n]
} -result 8

# Command line

test request-command-good "craftdrive request accepts the unit request" -body {
    run_command request $good_path
} -result [list 0 "scpa_unit: request accepted" ""]

test request-command-bad "craftdrive request refuses a bad case" -body {
    set path [file join $cases request_load_fF_high.tcl]
    run_command request $path
} -result [list 1 "" "craftdrive: [file join $cases request_load_fF_high.tcl]: field load_fF: 400.01 is outside 10 to 400 fF"]

test request-command-nokit "craftdrive request refuses nokit" -body {
    lrange [run_command request [file join $cases request_nokit.tcl]] 0 1
} -result {1 {}}

file delete -force $scratch
cleanupTests
