# Channel router
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

proc pin {net side x1 x2} {
    return [dict create net $net side $side x1 $x1 x2 $x2]
}

# Track of each net, by net name, with the number of tracks last
proc route {pins {track_gap 0.5} {stub_gap 0.5}} {
    set placed [craftdrive::route::channel $pins $track_gap $stub_gap]
    set tracks [lsort -index 0 [lmap {net entry} $placed {list $net [lindex $entry 0]}]]
    return [list {*}$tracks [craftdrive::route::tracks $placed]]
}

# Tracks and spans
test route-track-1 {two nets that do not overlap share a track} -body {
    route [list [pin A bottom 0 2] [pin B top 4 6]]
} -result {{A 0} {B 0} 1}

test route-track-2 {overlapping spans take two tracks, the left one lower} -body {
    list [route [list [pin A bottom 0 5] [pin B bottom 3 8]]] \
        [route [list [pin B bottom 3 8] [pin A bottom 0 5]]]
} -result {{{A 0} {B 1} 2} {{A 0} {B 1} 2}}

test route-track-3 {a net's span runs from its leftmost pin to its rightmost} -body {
    craftdrive::route::channel [list [pin A bottom 3 4] [pin A top 0 1] [pin A point 6 6]] 0.5 0.5
} -result {A {0 0 6}}

test route-track-4 {a net with one short pin gets a track 0.5 um long, for metal3's least area} -body {
    lmap x2 {1.34 1.5} {
        lassign [dict get [craftdrive::route::channel [list [pin A bottom 1.0 $x2]] 0.4 0.2] A] track low high
        format "%.3f %.3f" $low $high
    }
} -result {{0.920 1.420} {1.000 1.500}}

test route-gap-1 {nets 0.49 apart with a 0.5 track gap do not share a track} -body {
    route [list [pin A bottom 0 1] [pin B bottom 1.49 2]]
} -result {{A 0} {B 1} 2}

test route-gap-2 {nets 0.51 apart with a 0.5 track gap share a track} -body {
    route [list [pin A bottom 0 1] [pin B bottom 1.51 2]]
} -result {{A 0} {B 0} 1}

# Order between tracks. Left edge alone would put B lower, because it starts first.
test route-order-1 {a bottom stub of A facing a top stub of B puts A below B, in either input order} -body {
    set a [list [pin A bottom 2 2.5] [pin A point 6 6]]
    set b [list [pin B point 0 0] [pin B top 2 2.5]]
    list [route [concat $a $b]] [route [concat $b $a]]
} -result {{{A 0} {B 1} 2} {{A 0} {B 1} 2}}

test route-order-2 {the same stubs with the sides swapped put B below A} -body {
    route [list [pin A top 2 2.5] [pin A point 6 6] [pin B point 0 0] [pin B bottom 2 2.5]]
} -result {{A 1} {B 0} 2}

test route-order-3 {stubs 0.49 apart with a 0.5 stub gap set the order, 0.5 apart they do not} -body {
    set b [list [pin B point 0 0] [pin B top 2 2.5]]
    list [route [concat [list [pin A point 1 1] [pin A bottom 2.99 3.5]] $b]] \
        [route [concat [list [pin A point 1 1] [pin A bottom 3 3.5]] $b]]
} -result {{{A 0} {B 1} 2} {{A 1} {B 0} 2}}

test route-order-4 {a point pin sets no order, even where it faces a stub} -body {
    route [list [pin A bottom 0 1] [pin A point 3 3.2] [pin B bottom 3 3.2] [pin B top 6 7]]
} -result {{A 0} {B 1} 2}

test route-order-5 {a point pin reserves its place on the track} -body {
    route [list [pin A bottom 0 1] [pin A point 6 6] [pin B bottom 3 4]]
} -result {{A 0} {B 1} 2}

test route-order-6 {two orders in a chain stack three nets where left edge alone needs two tracks} -body {
    route [list [pin C point 0 0] [pin C bottom 2 2.5] [pin B top 2 2.5] [pin B bottom 4 4.5] \
        [pin A top 4 4.5] [pin A point 8 8]]
} -result {{A 2} {B 1} {C 0} 3}

# Refusals
test route-cycle-1 {stubs that order two nets both ways fail, naming them} -body {
    route [list [pin A bottom 0 1] [pin B top 0 1] [pin B bottom 5 6] [pin A top 5 6]]
} -returnCodes error -result {route: the stubs of A, B block each other in a cycle}

test route-cycle-2 {a cycle of three nets fails, naming all three} -body {
    route [list [pin A bottom 0 1] [pin B top 0 1] [pin B bottom 3 4] [pin C top 3 4] \
        [pin C bottom 6 7] [pin A top 6 7]]
} -returnCodes error -result {route: the stubs of A, B, C block each other in a cycle}

test route-cycle-3 {a net that only waits above a cycle is not named in it} -body {
    route [list [pin A bottom 0 1] [pin B top 0 1] [pin B bottom 5 6] [pin A top 5 6] \
        [pin A bottom 9 10] [pin E top 9 10]]
} -returnCodes error -result {route: the stubs of A, B block each other in a cycle}

test route-pin-1 {a pin whose x2 is left of its x1 fails} -body {
    route [list [pin A bottom 0 1] [pin B top 3 2]]
} -returnCodes error -result {route: pin of B runs backwards (3 to 2)}

test route-pin-2 {a pin on an unknown side fails} -body {
    route [list [pin A left 0 1]]
} -returnCodes error -result {route: pin of A has an unknown side left}

test route-empty-1 {a channel without pins has no tracks} -body {
    route {}
} -result 0

cleanupTests
