# ngspice runner and the reading of its figures
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set scratch [file join $root build tests spice]
file delete -force $scratch
file mkdir $scratch

proc folder {name} {
    return [file join $::scratch $name]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A divider that prints its output, and one figure twice with different values
set divider {divider
vin IN 0 2
r1 IN OUT 1k
r2 OUT 0 3k
.control
op
let half = v(OUT)
echo "out = $&half"
echo "gap = 10"
echo "gap = 12"
.endc
.end
}

# Reading figures
test spice-parse-1 {figures printed by echo and by meas} -body {
    craftdrive::spice::parse "rise = 219.721\nsup                 =  1.650000e+00 from=  0.000000e+00 to=  2.000000e-09\nstep = -7.5E-05\n"
} -result {rise 219.721 sup 1.650000e+00 step -7.5E-05}

test spice-parse-2 {lines that only look like figures are passed over} -body {
    craftdrive::spice::parse "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nStack = 0 bytes.\nNo. of Data Rows : 2014\nx = 1\n"
} -result {x 1}

test spice-parse-3 {an expected figure that is missing fails} -body {
    craftdrive::spice::parse "rise = 219.721\n" -expect {rise fall}
} -returnCodes error -result {figure fall was not printed}

test spice-parse-4 {a word in place of a number fails} -body {
    craftdrive::spice::parse "x = abc\n"
} -returnCodes error -result {figure x is not a number: "x = abc"}

test spice-parse-5 {nan fails} -body {
    craftdrive::spice::parse "x = nan\n"
} -returnCodes error -result {figure x is not a number: "x = nan"}

test spice-parse-6 {an empty value fails} -body {
    craftdrive::spice::parse "x = \n"
} -returnCodes error -result {figure x is not a number: "x ="}

test spice-parse-7 {inf and an overflowing number fail} -body {
    list [catch {craftdrive::spice::parse "x = inf\n"} one] $one \
        [catch {craftdrive::spice::parse "x = 1e999\n"} two] $two
} -result {1 {figure x is not a number: "x = inf"} 1 {figure x is not a finite number: "x = 1e999"}}

test spice-parse-8 {a number followed by other words fails} -body {
    craftdrive::spice::parse "x = 1.5 2.5\n"
} -returnCodes error -result {figure x is not a number: "x = 1.5 2.5"}

test spice-parse-9 {a number with a unit suffix fails} -body {
    craftdrive::spice::parse "x = 1.5p\n"
} -returnCodes error -result {figure x is not a number: "x = 1.5p"}

test spice-parse-10 {the same value printed twice is one figure} -body {
    craftdrive::spice::parse "x = 1.65\nx = 1.650000e+00\n"
} -result {x 1.65}

test spice-parse-11 {different values under one name fail, in both orders} -body {
    list [catch {craftdrive::spice::parse "x = 1\nx = 2\n"} one] $one \
        [catch {craftdrive::spice::parse "x = 2\nx = 1\n"} two] $two
} -result {1 {figure x was printed twice with different values (1 and 2)} 1 {figure x was printed twice with different values (2 and 1)}}

test spice-parse-12 {a name given with -multi keeps every value in order} -body {
    craftdrive::spice::parse "gap = 80\nrise = 1\ngap = 75\ngap = 80\n" -multi gap -expect {gap rise}
} -result {gap {80 75 80} rise 1}

test spice-parse-13 {a failed meas fails} -body {
    craftdrive::spice::parse "x = 1\n meas tran t_c when v(out)=1.485000e+00 fall=1 failed!\n"
} -returnCodes error -result {ngspice reported an error: meas tran t_c when v(out)=1.485000e+00 fall=1 failed!}

test spice-parse-14 {an ngspice error line fails} -body {
    craftdrive::spice::parse "x = 1\nError: &tf: no such variable.\n"
} -returnCodes error -result {ngspice reported an error: Error: &tf: no such variable.}

test spice-parse-15 {a vector that ngspice could not find fails} -body {
    craftdrive::spice::parse "x = 1\nWarning from checkvalid: vector t_a is not available or has zero length.\n"
} -returnCodes error -match glob -result {ngspice reported an error: Warning from checkvalid*}

test spice-parse-16 {a netlist .meas that failed fails} -body {
    craftdrive::spice::parse "x = 1\ny = failed\n"
} -returnCodes error -result {ngspice reported an error: y = failed}

test spice-parse-17 {output without any figure fails} -body {
    craftdrive::spice::parse "Note: Simulation executed from .control section\n"
} -returnCodes error -result {no figure was printed}

test spice-parse-18 {an unknown option fails} -body {
    craftdrive::spice::parse "x = 1\n" -expected x
} -returnCodes error -result {unknown option -expected, expected one of: -expect, -multi}

# Running ngspice
test spice-run-1 {a run returns its figures and leaves its deck, start-up file and log} -body {
    set figures [craftdrive::spice::run $divider [folder run_1] -expect {out gap} -multi gap]
    list $figures [file exists [file join [folder run_1] run.sp]] \
        [string match "*set num_threads=1*" [read_text [file join [folder run_1] .spiceinit]]] \
        [string match "*out = 1.5*" [read_text [file join [folder run_1] run.log]]]
} -result {{out 1.5 gap {10 12}} 1 1 1}

test spice-run-2 {a run with one figure printed twice differently fails and names its folder} -body {
    craftdrive::spice::run $divider [folder run_2]
} -returnCodes error -result "[folder run_2]: figure gap was printed twice with different values (10 and 12); see run.log"

test spice-run-3 {a missing ngspice fails} -setup {
    set saved $craftdrive::spice::program
    set craftdrive::spice::program craftdrive-no-such-simulator
} -body {
    craftdrive::spice::run $divider [folder run_3]
} -cleanup {
    set craftdrive::spice::program $saved
} -returnCodes error -result "[folder run_3]: cannot run the deck, craftdrive-no-such-simulator is not installed"

test spice-run-4 {ngspice exiting with an error fails} -body {
    craftdrive::spice::run "unknown cell\nx1 A B nosuchcell\nr1 A B 1k\n.op\n.end\n" [folder run_4]
} -returnCodes error -match glob -result "[folder run_4]: ngspice exited with status 1 (Error: unknown subckt*); see run.log"

test spice-run-5 {an error that ngspice survives fails} -body {
    craftdrive::spice::run "undefined vector\nr1 A 0 1k\ni1 0 A 1m\n.control\nop\necho \"x = \$&nothing\"\necho \"y = 1\"\n.endc\n.end\n" [folder run_5]
} -returnCodes error -result "[folder run_5]: ngspice reported an error: Error: &nothing: no such variable.; see run.log"

test spice-run-6 {a missing expected figure fails and names its folder} -body {
    craftdrive::spice::run $divider [folder run_6] -multi gap -expect {out rise}
} -returnCodes error -result "[folder run_6]: figure rise was not printed; see run.log"

test spice-run-7 {a deck that fails leaves no log of an earlier run behind to be read} -body {
    craftdrive::spice::run $divider [folder run_7] -multi gap
    set craftdrive::spice::program craftdrive-no-such-simulator
    catch {craftdrive::spice::run $divider [folder run_7] -multi gap}
    file exists [file join [folder run_7] run.log]
} -cleanup {
    set craftdrive::spice::program ngspice
} -result 0

# Kit models
test spice-models-1 {a section of the combined library as whole include paths} -body {
    set lines [split [string trim [craftdrive::spice::models sky130A tt]] \n]
    list [llength [lsearch -all $lines ".include $::env(PDK_ROOT)/sky130A/libs.tech/combined/*"]] \
        [lsearch -inline $lines *parameters_fet_*] [lsearch -all -inline $lines ".lib*"]
} -result [list 13 ".include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice" {}]

test spice-models-2 {an unknown section fails} -body {
    craftdrive::spice::models sky130A zz
} -returnCodes error -result "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice: no section zz"

test spice-models-3 {a kit that is not installed fails} -body {
    craftdrive::spice::models nokit tt
} -returnCodes error -result "$::env(PDK_ROOT)/nokit/libs.tech/combined/sky130.lib.spice: no model library"

# Runs in parallel
set tiny "tiny\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet twice = 2*v(a)\necho \"twice = \$&twice\"\n.endc\n.end\n"
set broken_deck "broken\n.control\nnosuchcommand\n.endc\n.end\n"

test spice-many-1 {decks run in parallel come back in item order, each in its own folder} -body {
    set items {}
    foreach index {1 2 3 4} {
        lappend items [list [string map [list "1k" "${index}k"] $tiny] [file join $scratch many $index] -expect twice]
    }
    list [craftdrive::spice::run_many $items 2] [llength [glob -directory [file join $scratch many] *]]
} -result {{{twice 2} {twice 2} {twice 2} {twice 2}} 4}

test spice-many-2 {one failing deck fails the batch after every run, naming its folder} -body {
    set items [list [list $tiny [file join $scratch many_bad ok] -expect twice] \
        [list $broken_deck [file join $scratch many_bad broken] -expect twice]]
    catch {craftdrive::spice::run_many $items 2} message
    list [string match "*many_bad/broken: ngspice*" $message] [file exists [file join $scratch many_bad ok run.log]]
} -result {1 1}

test spice-many-3 {with outcomes, a failed run comes back as an error entry beside the good ones} -body {
    set items [list [list $broken_deck [file join $scratch many_out broken] -expect twice] \
        [list $tiny [file join $scratch many_out ok] -expect twice]]
    lmap outcome [craftdrive::spice::run_many $items 2 1] {lindex $outcome 0}
} -result {error ok}

cleanupTests
