package require tcltest
namespace import tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require craftdrive

set cases [file join [file dirname [file normalize [info script]]] cases]

test read_pairs-twice {a key given twice is refused} -body {
    craftdrive::util::read_pairs [file join $cases pairs_twice.tcl]
} -returnCodes error -match glob -result {*load_fF is given twice}

test read_pairs-folder {a folder is refused with its path} -body {
    craftdrive::util::read_pairs $cases
} -returnCodes error -match glob -result "$cases: cannot read the file"

test read_pairs-comments {whole-line comments are dropped} -body {
    craftdrive::util::read_pairs [file join $cases pairs_comments.tcl]
} -result {cell scpa_unit load_fF 100}

test record-no-switch {a sizing record without its switch fails} -body {
    craftdrive::record::read [file join $cases record_no_switch.tcl]
} -returnCodes error -match glob -result {*has no switch}

cleanupTests
