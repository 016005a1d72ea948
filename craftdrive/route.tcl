# Channel routing: metal3 tracks along a channel, metal2 stubs from the rows
namespace eval craftdrive::route {}

# Assign each net of a channel to a track by the constrained left-edge rule.
# A pin is a dict of net, x1, x2 (the stub's extent) and side: bottom or top
# for a stub from that row, or point for a place the track must reach (a
# trunk, a spine or a port). A bottom stub and a top stub of two nets that
# overlap in x force the bottom pin's net onto the lower track, because the
# two metal2 stubs would otherwise meet (closer than `stub_gap`). Nets in one
# track keep `track_gap` apart. Returns a dict of net to {track x1 x2}.
proc craftdrive::route::channel {pins track_gap stub_gap} {
    set spans [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set x1 [dict get $pin x1]
        set x2 [dict get $pin x2]
        if {$x2 < $x1} {
            error "route: pin of $net runs backwards ($x1 to $x2)"
        }
        if {[dict get $pin side] ni {bottom top point}} {
            error "route: pin of $net has an unknown side [dict get $pin side]"
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
        } else {
            dict set spans $net [list $x1 $x2]
        }
    }

    # A track drawn for one lone pin still needs metal3's least area
    dict for {net span} $spans {
        lassign $span x1 x2
        if {$x2 - $x1 < 0.5} {
            set middle [expr {($x1 + $x2) / 2.0}]
            dict set spans $net [list [expr {$middle - 0.25}] [expr {$middle + 0.25}]]
        }
    }

    # Nets that must lie below each net
    set below [dict create]
    foreach net [dict keys $spans] {
        dict set below $net {}
    }
    foreach low $pins {
        if {[dict get $low side] ne "bottom"} continue
        foreach high $pins {
            if {[dict get $high side] ne "top"} continue
            set a [dict get $low net]
            set b [dict get $high net]
            if {$a eq $b} continue
            if {[dict get $low x1] < [dict get $high x2] + $stub_gap && [dict get $high x1] < [dict get $low x2] + $stub_gap} {
                if {$a ni [dict get $below $b]} {
                    dict lappend below $b $a
                }
            }
        }
    }

    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set left [lmap item $order {lindex $item 0}]
    set placed [dict create]
    set track 0
    while {[llength $left]} {
        set used {}
        set rest {}
        foreach net $left {
            lassign [dict get $spans $net] x1 x2
            set ready 1
            foreach lower [dict get $below $net] {
                if {![dict exists $placed $lower] || [lindex [dict get $placed $lower] 0] >= $track} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                foreach other $used {
                    lassign $other u1 u2
                    if {$x1 < $u2 + $track_gap && $u1 < $x2 + $track_gap} {
                        set ready 0
                        break
                    }
                }
            }
            if {$ready} {
                dict set placed $net [list $track $x1 $x2]
                lappend used [list $x1 $x2]
            } else {
                lappend rest $net
            }
        }
        if {![llength $used]} {
            set nets [lsort [cycle $below $rest]]
            return -code error -errorcode [list ROUTE CYCLE $nets] \
                "route: the stubs of [join $nets {, }] block each other in a cycle"
        }
        set left $rest
        incr track
    }
    return $placed
}

proc craftdrive::route::tracks {placed} {
    set count 0
    dict for {net entry} $placed {
        set count [expr {max($count, [lindex $entry 0] + 1)}]
    }
    return $count
}

# Nets of one cycle among the unplaced ones, found by following the order
# "must lie below" until a net repeats
proc craftdrive::route::cycle {below rest} {
    set net [lindex $rest 0]
    set path {}
    while {$net ni $path} {
        lappend path $net
        foreach lower [dict get $below $net] {
            if {$lower in $rest} {
                set net $lower
                break
            }
        }
    }
    return [lrange $path [lsearch $path $net] end]
}
