# Layout procedures, run inside Magic with the sky130A technology
namespace eval craftdrive::layout {
    # Placement of the part being drawn: origin in um and a mirror about the x axis
    variable origin_x 0.0
    variable origin_y 0.0
    variable mirror 0

    # Layer names by device class
    variable layers {
        mv {n {diff mvndiff contact mvndc fet mvnmos tap mvpsd tapc mvpsc}
            p {diff mvpdiff contact mvpdc fet mvpmos tap mvnsd tapc mvnsc}}
        lv {n {diff ndiff contact ndc fet nmos tap psd tapc psc}
            p {diff pdiff contact pdc fet pmos tap nsd tapc nsc}}
    }

    # Distances in um that the drawing keeps (sky130 rule names in brackets)
    variable contact 0.17
    variable contact_gate 0.06
    variable diff_contact 0.06
    variable poly_endcap 0.13
    variable tap_width 0.41
    variable well_margin 0.33
}

proc craftdrive::layout::internal {value} {
    return [expr {round($value * 200.0)}]
}

# Paint one rectangle, given in the coordinates of the part being drawn
proc craftdrive::layout::rect {layer x1 y1 x2 y2} {
    variable origin_x
    variable origin_y
    variable mirror
    if {$mirror} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    set x1 [internal [expr {$x1 + $origin_x}]]
    set x2 [internal [expr {$x2 + $origin_x}]]
    set y1 [internal [expr {$y1 + $origin_y}]]
    set y2 [internal [expr {$y2 + $origin_y}]]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "layout: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    magic::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A rectangle given in local coordinates, returned in cell coordinates
proc craftdrive::layout::place {x1 y1 x2 y2} {
    variable origin_x
    variable origin_y
    variable mirror
    if {$mirror} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    return [list [expr {$x1 + $origin_x}] [expr {$y1 + $origin_y}] \
                [expr {$x2 + $origin_x}] [expr {$y2 + $origin_y}]]
}

proc craftdrive::layout::at {x y {flip 0}} {
    variable origin_x $x
    variable origin_y $y
    variable mirror $flip
}

# Cell-coordinate paint, for routing
proc craftdrive::layout::wire {layer box} {
    at 0 0 0
    rect $layer {*}$box
}

proc craftdrive::layout::pin {name layer box {port 0}} {
    lassign $box x1 y1 x2 y2
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    magic::label $name c $layer
    if {$port} {
        magic::port make
    }
}

# A via stack between two metal levels over a rectangle, with the cut
# areas shrunk so that each metal surrounds them as the rules ask.
proc craftdrive::layout::vias {box from to} {
    set levels {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    # sizes: smallest cut area width and inset from the rectangle
    set inset {mcon 0.06 via1 0.03 via2 0.045 via3 0.06}
    set smallest {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    if {$first < 0 || $last < 0 || $last <= $first} {
        error "layout: no via stack from $from to $to"
    }
    lassign $box x1 y1 x2 y2
    at 0 0 0
    for {set level $first} {$level < $last} {incr level} {
        set cut [lindex $cuts $level]
        set pad [dict get $inset $cut]
        set size [dict get $smallest $cut]
        if {$x2 - $x1 - 2 * $pad < $size - 1e-6 || $y2 - $y1 - 2 * $pad < $size - 1e-6} {
            error "layout: $cut does not fit in $box"
        }
        rect [lindex $levels $level] $x1 $y1 $x2 $y2
        rect [lindex $levels $level+1] $x1 $y1 $x2 $y2
        rect $cut [expr {$x1 + $pad}] [expr {$y1 + $pad}] [expr {$x2 - $pad}] [expr {$y2 - $pad}]
    }
}

# Fingered MOSFET with its tap ring.  Diffusion runs along x with the gate
# fingers across it; sources take the even contact columns and drains the odd
# ones.  Sources meet on a metal1 bus below the diffusion, drains on a metal2
# strap across it, gates on a poly and metal1 bar above it.  With flip set the
# whole device is mirrored, so the bus faces up.  Returns the terminal
# rectangles in cell coordinates.
proc craftdrive::layout::mos {x y options} {
    variable layers
    variable contact
    variable contact_gate
    variable diff_contact
    variable poly_endcap
    variable tap_width
    variable well_margin

    set flip 0
    set stub_source 0
    set stub_drain 0
    set ring_width 0.0
    set with_ring 1
    dict with options {}
    at $x $y $flip
    set names [dict get $layers $class $type]
    set diff [dict get $names diff]

    set width [expr {double($w) / $fingers}]
    set sd [expr {$contact_gate + $contact + $contact_gate}]
    set pitch [expr {$sd + $l}]
    set length [expr {$fingers * $l + ($fingers + 1) * $sd}]

    # diffusion, gates, poly
    rect $diff 0 0 $length $width
    set bar_bottom [expr {$width + 0.25}]
    set bar_top [expr {$width + 0.52}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set left [expr {$sd + $finger * $pitch}]
        set right [expr {$left + $l}]
        rect poly $left -$poly_endcap $right $bar_bottom
        rect [dict get $names fet] $left 0 $right $width
    }
    set first_gate $sd
    set last_gate [expr {$sd + ($fingers - 1) * $pitch + $l}]
    set bar_left [expr {$first_gate - 0.1}]
    set bar_right [expr {$last_gate + 0.1}]
    rect poly $bar_left $bar_bottom $bar_right $bar_top
    rect pc [expr {$bar_left + 0.08}] [expr {$bar_bottom + 0.05}] \
        [expr {$bar_right - 0.08}] [expr {$bar_top - 0.05}]
    rect li $bar_left [expr {$bar_bottom + 0.05}] $bar_right [expr {$bar_top - 0.05}]
    set gate_box [list [expr {$bar_left + 0.02}] [expr {$bar_bottom + 0.02}] \
                      [expr {$bar_right - 0.02}] [expr {$bar_top + 0.01}]]
    rect m1 {*}$gate_box
    rect mcon [expr {$bar_left + 0.08}] [expr {$bar_bottom + 0.05}] \
        [expr {$bar_right - 0.08}] [expr {$bar_top - 0.05}]

    # source and drain columns. The drains meet on a narrow metal2 strap across
    # the middle of the fingers rather than a plate over the whole device, to
    # keep the drain net's coupling to the source columns small.
    set strap [expr {max(0.26, min(0.8, $width - 0.2))}]
    set strap_bottom [expr {round(($width - $strap) * 100.0) / 200.0}]
    set strap_top [expr {$strap_bottom + $strap}]
    set bus_bottom -0.75
    set bus_top -0.3
    for {set column 0} {$column <= $fingers} {incr column} {
        set left [expr {$column * $pitch + $contact_gate}]
        set right [expr {$left + $contact}]
        rect [dict get $names contact] $left $diff_contact $right [expr {$width - $diff_contact}]
        rect li $left [expr {$diff_contact - 0.08}] $right [expr {$width - $diff_contact + 0.08}]
        rect mcon $left $diff_contact $right [expr {$width - $diff_contact}]
        set metal_left [expr {$left - 0.045}]
        set metal_right [expr {$right + 0.045}]
        if {$column % 2 == 0} {
            rect m1 $metal_left $bus_bottom $metal_right $width
        } else {
            rect m1 $metal_left 0 $metal_right $width
            rect via1 $metal_left $strap_bottom $metal_right $strap_top
        }
    }
    set bus_left 0.015
    set bus_right [expr {$fingers * $pitch + $contact_gate + $contact + 0.045}]
    set bus_box [list $bus_left $bus_bottom $bus_right $bus_top]
    rect m1 {*}$bus_box
    set plate_box [list $bus_left $strap_bottom $bus_right $strap_top]

    # Stubs for routing: the source leaves from a bus extension left of the
    # diffusion, the drain from a strap extension right of it, the gate from
    # the middle of its bar. All three run on metal2 past the bar's side.
    set stubs [dict create]
    if {$stub_source} {
        rect m1 -0.36 $bus_bottom $bus_left $bus_top
        set bus_middle [expr {($bus_bottom + $bus_top) / 2.0}]
        rect via1 -0.33 [expr {$bus_middle - 0.13}] -0.07 [expr {$bus_middle + 0.13}]
        dict set stubs source [list -0.37 $bus_bottom -0.03 $bus_top]
    }
    if {$stub_drain} {
        set first_drain [expr {$pitch + $contact_gate - 0.095}]
        set plate_box [list $first_drain $strap_bottom [expr {$length + 0.31}] $strap_top]
        dict set stubs drain [list [expr {$length - 0.03}] $strap_bottom [expr {$length + 0.31}] $strap_top]
    }
    rect m2 {*}$plate_box

    # tap ring, or for a device in a row only its outline
    set inner_left -0.45
    set inner_right [expr {$length + 0.45}]
    set inner_bottom -1.05
    set inner_top [expr {max($width, $ring_width) + 0.8}]
    if {$with_ring} {
        set ring [ring $names $inner_left $inner_bottom $inner_right $inner_top]
    } else {
        set ring [dict create outer [list -0.4 $bus_bottom [expr {$length + 0.4}] [expr {$width + 0.53}]] metal {}]
    }

    set middle [expr {round(($bar_left + $bar_right) * 100.0) / 200.0}]
    if {$stub_source || $stub_drain} {
        rect m1 [expr {$middle - 0.16}] [lindex $gate_box 1] [expr {$middle + 0.16}] [lindex $gate_box 3]
        rect via1 [expr {$middle - 0.13}] [lindex $gate_box 1] [expr {$middle + 0.13}] [lindex $gate_box 3]
        dict set stubs gate [list [expr {$middle - 0.17}] [lindex $gate_box 1] [expr {$middle + 0.17}] [lindex $gate_box 3]]
    }
    set placed_stubs [dict create]
    dict for {terminal box} $stubs {
        dict set placed_stubs $terminal [place {*}$box]
    }

    set result [dict create \
        source [place {*}$bus_box] drain [place {*}$plate_box] gate [place {*}$gate_box] \
        ring [place {*}[dict get $ring outer]] ring_metal [dict get $ring metal] \
        length $length width $width stubs $placed_stubs]
    if {$type eq "p"} {
        set outer [dict get $ring outer]
        lassign $outer x1 y1 x2 y2
        dict set result well [place [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
                                  [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]]
    }
    at 0 0 0
    return $result
}

# Rectangular frame of one layer between an outer and an inner rectangle
proc craftdrive::layout::frame {layer outer inner} {
    lassign $outer a b c d
    lassign $inner e f g h
    rect $layer $a $b $c $f
    rect $layer $a $h $c $d
    rect $layer $a $f $e $h
    rect $layer $g $f $c $h
}

# Tap ring whose inside edge is the given rectangle, in local coordinates.
# Contact stripes stop short of the corners so that the cuts keep their spacing.
proc craftdrive::layout::ring {names x1 y1 x2 y2} {
    variable tap_width
    set tap [dict get $names tap]
    set tapc [dict get $names tapc]
    set t $tap_width
    set X1 [expr {$x1 - $t}]
    set Y1 [expr {$y1 - $t}]
    set X2 [expr {$x2 + $t}]
    set Y2 [expr {$y2 + $t}]

    frame $tap [list $X1 $Y1 $X2 $Y2] [list $x1 $y1 $x2 $y2]

    # contacts on each side
    set stripes [list \
        [list [expr {$X1 + 0.12}] [expr {$Y1 + 0.12}] [expr {$X2 - 0.12}] [expr {$y1 - 0.12}]] \
        [list [expr {$X1 + 0.12}] [expr {$y2 + 0.12}] [expr {$X2 - 0.12}] [expr {$Y2 - 0.12}]] \
        [list [expr {$X1 + 0.12}] [expr {$y1 + 0.3}] [expr {$x1 - 0.12}] [expr {$y2 - 0.3}]] \
        [list [expr {$x2 + 0.12}] [expr {$y1 + 0.3}] [expr {$X2 - 0.12}] [expr {$y2 - 0.3}]]]
    foreach stripe $stripes {
        rect $tapc {*}$stripe
    }

    # local interconnect and metal1 over the ring
    foreach {layer inset} {li 0.04 m1 0.06} {
        frame $layer [grow [list $X1 $Y1 $X2 $Y2] -$inset] [grow [list $x1 $y1 $x2 $y2] $inset]
    }
    foreach stripe $stripes {
        rect mcon {*}$stripe
    }

    # metal1 of the bottom side, in cell coordinates, for the body connection
    set metal [place [expr {$X1 + 0.06}] [expr {$Y1 + 0.06}] [expr {$X2 - 0.06}] [expr {$y1 - 0.06}]]
    return [dict create outer [list $X1 $Y1 $X2 $Y2] metal $metal]
}

# Metal1 joining a device's source bus to its tap ring, for a source on the body
proc craftdrive::layout::tie {device} {
    lassign [dict get $device source] x1 y1 x2 y2
    lassign [dict get $device ring_metal] a b c d
    if {$b < $y1} {
        wire m1 [list $x1 $d $x2 $y1]
    } else {
        wire m1 [list $x1 $y2 $x2 $b]
    }
}

proc craftdrive::layout::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc craftdrive::layout::span {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    return [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
                [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
}

# Start a new cell in Magic, empty
proc craftdrive::layout::start {name} {
    load $name -force
    select top cell
    erase *
    snap internal
    box 0 0 0 0
}

# Write GDS and LEF of the edited cell
proc craftdrive::layout::finish {name outdir} {
    file mkdir [file join $outdir gds] [file join $outdir lef]
    select top cell
    feedback clear
    gds write [file join $outdir gds $name.gds]
    for {set entry 1} {$entry <= [feedback count]} {incr entry} {
        feedback find $entry
        puts "layout: $name: [feedback why] at [lmap value [box values] {expr {$value / 200.0}}]"
    }
    lef write [file join $outdir lef $name.lef]
}

# Outer extent of a device's tap ring about its origin, without drawing it
proc craftdrive::layout::extent {options} {
    variable contact
    variable contact_gate
    set flip 0
    set ring_width 0.0
    dict with options {}
    set width [expr {max(double($w) / $fingers, $ring_width)}]
    set sd [expr {2 * $contact_gate + $contact}]
    set length [expr {$fingers * $l + ($fingers + 1) * $sd}]
    set bottom -1.46
    set top [expr {$width + 1.21}]
    if {$flip} {
        lassign [list [expr {-$top}] [expr {-$bottom}]] bottom top
    }
    return [list -0.86 $bottom [expr {$length + 0.86}] $top]
}

# Metal2 strip from a device's gate bar out to a given y, with the via on the bar
proc craftdrive::layout::gate_exit {device edge} {
    lassign [dict get $device gate] x1 y1 x2 y2
    set middle [expr {round(($x1 + $x2) * 100.0) / 200.0}]
    set via [list [expr {$middle - 0.13}] $y1 [expr {$middle + 0.13}] $y2]
    wire via1 $via
    if {$edge > $y2} {
        set strip [list [expr {$middle - 0.16}] $y1 [expr {$middle + 0.16}] $edge]
        set pin [list [expr {$middle - 0.16}] [expr {$edge - 0.3}] [expr {$middle + 0.16}] $edge]
    } else {
        set strip [list [expr {$middle - 0.16}] $edge [expr {$middle + 0.16}] $y2]
        set pin [list [expr {$middle - 0.16}] $edge [expr {$middle + 0.16}] [expr {$edge + 0.3}]]
    }
    wire m2 $strip
    return $pin
}

# Bottom-plate switch: MN1, MP1, the MN3 and MP3 isolation pair and the well
# switch of rail W.  NMOS devices sit mirrored in the bottom row with their
# sources facing up; the VDD2 well (MP1, MWH) and the W well (MWV, MP3) form
# the top row.
proc craftdrive::layout::draw_switch {record} {
    set devices [dict get $record switch]
    set names {MN1 MP1 MN3 MP3 MWV MWH}
    set tracking [dict exists $devices MWR]
    if {$tracking} {
        lappend names MWR MWK MWT
    }
    foreach name $names {
        set options [dict get $devices $name]
        set class mv
        set type [string index [dict get $options model] 0]
        set spec($name) [dict create type $type class $class \
            w [dict get $options w] l [dict get $options l] fingers [dict get $options fingers]]
    }
    foreach name {MN1 MN3} {
        dict set spec($name) flip 1
    }

    # Rings of one row share a height, so that touching rings leave no sliver
    foreach row [list {MN1 MN3} [lsearch -all -inline -not -glob $names MN*]] {
        set tallest 0.0
        foreach name $row {
            set tallest [expr {max($tallest, double([dict get $spec($name) w]) / [dict get $spec($name) fingers])}]
        }
        foreach name $row {
            dict set spec($name) ring_width $tallest
        }
    }
    dict set spec(MWV) stub_source 1
    dict set spec(MWV) stub_drain 1
    if {$tracking} {
        dict set spec(MWT) stub_drain 1
    }
    foreach name $names {
        set size($name) [extent $spec($name)]
    }

    # columns of the top row: MP1 and MWH in the VDD2 well, then MP3 and MWV
    # in the W well, MWV last so that its source can leave upwards
    set well_spacing 2.1
    set well_margin 0.33
    set mp1_x 0.0
    lassign $size(MP1) a b c d
    set mwh_x [expr {$mp1_x + $c - 0.41 - [lindex $size(MWH) 0]}]
    lassign $size(MWH) a b c d
    set vdd2_well_right [expr {$mwh_x + $c + $well_margin}]
    set mp3_x [expr {$vdd2_well_right + $well_spacing + $well_margin - [lindex $size(MP3) 0]}]
    lassign $size(MP3) a b c d
    set mwv_x [expr {$mp3_x + $c - 0.41 - [lindex $size(MWV) 0]}]
    set mn1_x $mp1_x
    set mn3_x $mp3_x

    # rows
    set nmos_y 0.0
    set top_of_nmos [expr {max([lindex $size(MN1) 3], [lindex $size(MN3) 3])}]
    set pmos_y [expr {$nmos_y + $top_of_nmos + 0.5 + $well_margin - [lindex $size(MP3) 1]}]

    set mn1 [mos $mn1_x $nmos_y $spec(MN1)]
    set mn3 [mos $mn3_x $nmos_y $spec(MN3)]
    set mp1 [mos $mp1_x $pmos_y $spec(MP1)]
    set mwh [mos $mwh_x $pmos_y $spec(MWH)]
    set mwv [mos $mwv_x $pmos_y $spec(MWV)]
    set mp3 [mos $mp3_x $pmos_y $spec(MP3)]
    set w_well_end $mwv

    # Tracking devices follow MWV in the W well, rings shared
    if {$tracking} {
        set x $mwv_x
        set previous MWV
        foreach name {MWR MWK MWT} {
            set x [expr {$x + [lindex $size($previous) 2] - 0.41 - [lindex $size($name) 0]}]
            set placed($name) [mos $x $pmos_y $spec($name)]
            set previous $name
        }
        set w_well_end $placed(MWT)
    }

    # wells
    wire nwell [grow [span [dict get $mp1 ring] [dict get $mwh ring]] $well_margin]
    wire nwell [grow [span [dict get $mp3 ring] [dict get $w_well_end ring]] $well_margin]

    # sources on their body: MN1 on VSS, MP1 and MWH on VDD2
    tie $mn1
    tie $mp1
    tie $mwh

    # VSS: bridge the two NMOS rings on metal1 along their top sides
    lassign [dict get $mn1 ring] a b c d
    lassign [dict get $mn3 ring] e f g h
    set vss_bridge [list [expr {$c - 0.35}] [expr {$d - 0.35}] [expr {$e + 0.35}] [expr {$d - 0.06}]]
    wire m1 $vss_bridge

    # X: metal2 straps between the facing source buses of MN3 and MP3
    lassign [dict get $mn3 source] a b c d
    lassign [dict get $mp3 source] e f g h
    set left [expr {max($a, $e) + 0.2}]
    set right [expr {min($c, $g) - 0.2}]
    set x_strap {}
    for {set x $left} {$x + 0.6 <= $right} {set x [expr {$x + 1.6}]} {
        set strap [list $x $b [expr {$x + 0.6}] $h]
        wire m2 $strap
        vias [list $x $b [expr {$x + 0.6}] $d] m1 m2
        vias [list $x $f [expr {$x + 0.6}] $h] m1 m2
        if {$x_strap eq ""} {
            set x_strap $strap
        }
    }

    # W: MWH's drain on metal2 to the W ring at MP3's left side, and MWV's
    # drain strap on to the ring at its right side
    lassign [dict get $mwh drain] a b c d
    lassign [dict get $mp3 ring] p q r s
    set w_strap [list $c $b [expr {$p + 0.41}] $d]
    wire m2 $w_strap
    vias [list $p [expr {$b + 0.2}] [expr {$p + 0.41}] [expr {$d - 0.2}]] m1 m2
    lassign [dict get $mwv drain] a b c d
    lassign [dict get $mwv ring] p q r s
    if {!$tracking} {
        wire m2 [list $c $b [expr {$r - 0.06}] $d]
        wire via1 [list [expr {$r - 0.34}] $b [expr {$r - 0.08}] $d]
    }

    # PLATE: a metal3 band along the MP1 and MP3 drain straps, and a riser down
    # the middle of MP1 to the MN1 drain strap
    lassign [dict get $mp1 drain] a b c d
    lassign [dict get $mp3 drain] e f g h
    set plate_band [list $a $b $g $d]
    wire m3 $plate_band
    vias [dict get $mp1 drain] m2 m3
    vias [dict get $mp3 drain] m2 m3
    lassign [dict get $mn1 drain] a b c d
    set middle [expr {round(($a + $c) * 100.0) / 200.0}]
    wire m3 [list [expr {$middle - 0.5}] $b [expr {$middle + 0.5}] [lindex $plate_band 3]]
    vias [dict get $mn1 drain] m2 m3

    # VDD: metal3 over the MN3 drain strap, which feeds nothing else
    vias [dict get $mn3 drain] m2 m3
    set vdd_plate [dict get $mn3 drain]

    # gates out to the top and bottom edges
    set top_edge -1e9
    set top_row [list $mp1 $mwh $mwv $mp3]
    if {$tracking} {
        lappend top_row $placed(MWR) $placed(MWK) $placed(MWT)
    }
    foreach device $top_row {
        set top_edge [expr {max($top_edge, [lindex [dict get $device ring] 3] + 0.6)}]
    }
    set bottom_edge [expr {[lindex [dict get $mn3 ring] 1] - 0.6}]
    set pins [dict create \
        GN1 [gate_exit $mn1 $bottom_edge] GN3 [gate_exit $mn3 $bottom_edge] \
        GP1 [gate_exit $mp1 $top_edge] GP3 [gate_exit $mp3 $top_edge] \
        GWV [gate_exit $mwv $top_edge] GWH [gate_exit $mwh $top_edge]]

    # DVDD: MWV's source stub up to the top edge
    lassign [dict get $mwv stubs source] a b c d
    wire m2 [list $a $b $c $top_edge]
    dict set pins DVDD [list $a [expr {$top_edge - 0.3}] $c $top_edge]

    # VDD2 up from MP1's ring and VSS down from MN1's ring, near their left ends
    lassign [dict get $mp1 ring] a b c d
    set x [expr {$a + 0.3}]
    wire via1 [list $x [expr {$d - 0.35}] [expr {$x + 0.26}] [expr {$d - 0.07}]]
    wire m2 [list [expr {$x - 0.04}] [expr {$d - 0.35}] [expr {$x + 0.3}] $top_edge]
    dict set pins VDD2 [list [expr {$x - 0.04}] [expr {$top_edge - 0.3}] [expr {$x + 0.3}] $top_edge]
    lassign [dict get $mn1 ring] a b c d
    set x [expr {$a + 0.3}]
    wire via1 [list $x [expr {$b + 0.07}] [expr {$x + 0.26}] [expr {$b + 0.35}]]
    wire m2 [list [expr {$x - 0.04}] $bottom_edge [expr {$x + 0.3}] [expr {$b + 0.35}]]
    dict set pins VSS [list [expr {$x - 0.04}] $bottom_edge [expr {$x + 0.3}] [expr {$bottom_edge + 0.3}]]

    if {$tracking} {
        set plate_band [draw_tracking $mwv [array get placed] $plate_band [dict get $pins GWH]]
    }

    # labels: ports on metal in the top cell, then the inner nets
    foreach name {GN1 GP1 GN3 GP3 GWV GWH DVDD VDD2 VSS} {
        pin $name m2 [dict get $pins $name] 1
    }
    pin PLATE m3 $plate_band 1
    pin VDD m3 $vdd_plate 1
    pin X m2 $x_strap
    pin W m2 $w_strap

    return [dict create top [dict filter $pins key GP1 GP3 GWV GWH DVDD VDD2] \
        bottom [dict filter $pins key GN1 GN3 VSS] plate $plate_band vdd $vdd_plate]
}

# Gate of a device up to a metal3 pad just above its bar
proc craftdrive::layout::gate_pad {device} {
    lassign [dict get $device gate] x1 y1 x2 y2
    set middle [expr {round(($x1 + $x2) * 100.0) / 200.0}]
    wire via1 [list [expr {$middle - 0.13}] $y1 [expr {$middle + 0.13}] $y2]
    set pad [list [expr {$middle - 0.2}] $y1 [expr {$middle + 0.2}] [expr {$y1 + 0.4}]]
    wire m2 $pad
    vias $pad m2 m3
    return $pad
}

# Wiring of the tracking devices: WV on metal2 from MWV's drain through the
# MWR and MWK drains to MWT's gate, sources on W through their rings, MWR's
# gate and MWT's drain on the plate band, and MWK's gate on metal3 over the
# top row to GWH. Returns the plate band, which now reaches MWT.
proc craftdrive::layout::draw_tracking {mwv placed plate_band gwh_pin} {
    set mwr [dict get $placed MWR]
    set mwk [dict get $placed MWK]
    set mwt [dict get $placed MWT]
    foreach device [list $mwr $mwk $mwt] {
        tie $device
    }

    # WV
    lassign [dict get $mwv drain] a b c d
    lassign [dict get $mwr drain] e f g h
    wire m2 [list $c $b $e $d]
    lassign [dict get $mwk drain] a b c d
    wire m2 [list $g $f $a $h]
    lassign [dict get $mwt gate] p q r s
    lassign [dict get $mwt ring] u v w z
    set riser_left [expr {$u + 0.51}]
    set riser_right [expr {$riser_left + 0.32}]
    wire m2 [list $c $b $riser_right $d]
    wire m2 [list $riser_left $b $riser_right $s]
    set middle [expr {round(($p + $r) * 100.0) / 200.0}]
    wire m2 [list $riser_left $q [expr {$middle + 0.16}] $s]
    wire via1 [list [expr {$middle - 0.13}] $q [expr {$middle + 0.13}] $s]
    set wv_label [list $riser_left $b $riser_right $d]

    # PLATE
    lassign $plate_band a b c d
    lassign [dict get $mwt drain] e f g h
    set plate_band [list $a $b $g $d]
    wire m3 $plate_band
    vias [dict get $mwt drain] m2 m3
    lassign [gate_pad $mwr] a b c d
    wire m3 [list $a [lindex $plate_band 1] $c $d]

    # GWH: a via2 on MWH's gate exit, under its pin, and metal3 across
    lassign $gwh_pin a b c d
    set y1 [expr {$b - 0.5}]
    set y2 [expr {$b - 0.1}]
    set middle [expr {($a + $c) / 2.0}]
    set landing [list [expr {$middle - 0.2}] $y1 [expr {$middle + 0.2}] $y2]
    wire m2 $landing
    vias $landing m2 m3
    lassign [gate_pad $mwk] e f g h
    wire m3 [list [lindex $landing 0] $y1 $g $y2]
    wire m3 [list $e $f $g $y2]

    pin WV m2 $wv_label
    return $plate_band
}

# MIM capacitor cell: metal3 bottom plate (BOT) with a tab for its pin, the
# capm top plate (TOP) reached through mimcc to metal4
proc craftdrive::layout::capacitor {side} {
    set margin 0.14
    set tab 1.0
    at 0 0 0
    rect m3 -$margin -$margin [expr {$side + $margin + $tab}] [expr {$side + $margin}]
    rect mimcap 0 0 $side $side
    rect mimcc 0.3 0.3 [expr {$side - 0.3}] [expr {$side - 0.3}]
    rect m4 0 0 $side $side
    pin TOP m4 [list 0 0 $side $side] 1
    pin BOT m3 [list [expr {$side + $margin}] -$margin [expr {$side + $margin + $tab}] [expr {$side + $margin}]] 1
}


# Draw every cell of a sizing record and write GDS and LEF under outdir
proc craftdrive::layout::build {record outdir probed} {
    set cells {}
    start scpa_switch
    set switch [draw_switch $record]
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set switch origin [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
    dict set switch size [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    finish scpa_switch $outdir
    lappend cells scpa_switch
    dict for {name options} [dict get $record caps] {
        start $name
        capacitor [dict get $options side]
        finish $name $outdir
        lappend cells $name
    }
    start scpa_unit
    draw_unit $record $switch $probed
    finish scpa_unit $outdir
    lappend cells scpa_unit
    return $cells
}

# Entry point inside Magic: draw the cells of one record
proc craftdrive::layout::main {record_path outdir probed_path} {
    set record [craftdrive::record::read $record_path]
    set cells [build $record $outdir [craftdrive::drive::read_probed $probed_path]]
    puts "layout: wrote [join $cells {, }] under $outdir"
}
