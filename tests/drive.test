# Drive path: gates, their devices and the probed-net list
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require craftdrive

set cases [file join $root tests cases]
set scratch [file join $root build tests drive]
file delete -force $scratch
file mkdir $scratch
set unit [craftdrive::record::read [file join $root sizing scpa_unit.tcl]]

proc gate {name} {
    foreach gate [craftdrive::drive::gate_list] {
        if {[dict get $gate name] eq $name} {
            return $gate
        }
    }
    error "no gate $name"
}

# Name, type, drain, gate, source and body of each device
proc terminals {gate} {
    lmap device [craftdrive::drive::gate_devices $gate] {
        lmap key {name type drain gate source body} {dict get $device $key}
    }
}

proc with_drive {name size} {
    set record $::unit
    dict set record drive $name $size
    return $record
}

# One device of the drive path, by name, as the listed keys
proc device {record name keys} {
    foreach device [craftdrive::drive::devices $record] {
        if {[dict get $device name] eq $name} {
            return [lmap key $keys {dict get $device $key}]
        }
    }
    error "no device $name"
}

# Gates
test drive-gate-1 {a 1.8 V inverter between DVDD and VSS} -body {
    terminals [gate clock_bar]
} -result {{CLOCK_BAR_N n CLKB CLK VSS VSS} {CLOCK_BAR_P p CLKB CLK DVDD DVDD}}

test drive-gate-2 {a 5 V inverter between VDD2 and VSS} -body {
    terminals [gate mode_b]
} -result {{MODE_B_N n MB LSM VSS VSS} {MODE_B_P p MB LSM VDD2 VDD2}}

test drive-gate-3 {a NAND2 stacks its second input nearest the output} -body {
    terminals [gate gate]
} -result {{GATE_NA n GATE_S EN2 VSS VSS} {GATE_NB n GB CLK GATE_S VSS} {GATE_PA p GB EN2 DVDD DVDD} {GATE_PB p GB CLK DVDD DVDD}}

test drive-gate-4 {a NAND3 stacks its inputs in order, the third nearest the output} -body {
    terminals [gate up_select]
} -result {{UP_SELECT_NA n UP_SELECT_S1 VDD2 VSS VSS} {UP_SELECT_NB n UP_SELECT_S2 M UP_SELECT_S1 VSS} {UP_SELECT_NC n SEL2N LSU UP_SELECT_S2 VSS} {UP_SELECT_PA p SEL2N VDD2 VDD2 VDD2} {UP_SELECT_PB p SEL2N M VDD2 VDD2} {UP_SELECT_PC p SEL2N LSU VDD2 VDD2}}

test drive-gate-5 {a NOR2 stacks its PMOS, the second input nearest the output} -body {
    terminals [gate enable1]
} -result {{ENABLE1_NA n E1 E2D VSS VSS} {ENABLE1_NB n E1 CLKB VSS VSS} {ENABLE1_PA p ENABLE1_S E2D DVDD DVDD} {ENABLE1_PB p E1 CLKB ENABLE1_S DVDD}}

test drive-gate-6 {a NOR3 stacks its PMOS in input order, the third nearest the output} -body {
    terminals [dict create name pick kind nor3_lv inputs {A B C} output Y supply DVDD ground VSS]
} -result {{PICK_NA n Y A VSS VSS} {PICK_NB n Y B VSS VSS} {PICK_NC n Y C VSS VSS} {PICK_PA p PICK_S1 A DVDD DVDD} {PICK_PB p PICK_S2 B PICK_S1 DVDD} {PICK_PC p Y C PICK_S2 DVDD}}

test drive-gate-6c {an OAI21 has its first two inputs in parallel below the third, and in series above it} -body {
    terminals [dict create name hold kind oai21_lv inputs {A B C} output Y supply DVDD ground VSS]
} -result {{HOLD_NA n HOLD_S A VSS VSS} {HOLD_NB n HOLD_S B VSS VSS} {HOLD_NC n Y C HOLD_S VSS} {HOLD_PA p HOLD_T A DVDD DVDD} {HOLD_PB p Y B HOLD_T DVDD} {HOLD_PC p Y C DVDD DVDD}}

test drive-gate-6b {the second latch opens on E1 and CLK both low, CLK nearest the output} -body {
    terminals [gate enable2]
} -result {{ENABLE2_NA n E2 E1 VSS VSS} {ENABLE2_NB n E2 CLK VSS VSS} {ENABLE2_PA p ENABLE2_S E1 DVDD DVDD} {ENABLE2_PB p E2 CLK ENABLE2_S DVDD}}

test drive-gate-7 {a latch: transmission gate open on E1, output inverter, feedback clocked the other way} -body {
    terminals [gate latch1_en]
} -result {{LATCH1_EN_TN n LATCH1_EN_S E1 EN VSS} {LATCH1_EN_TP p LATCH1_EN_S E1B EN DVDD} {LATCH1_EN_IN n EN1B LATCH1_EN_S VSS VSS} {LATCH1_EN_IP p EN1B LATCH1_EN_S DVDD DVDD} {LATCH1_EN_FNA n LATCH1_EN_F1 EN1B VSS VSS} {LATCH1_EN_FNB n LATCH1_EN_S E1B LATCH1_EN_F1 VSS} {LATCH1_EN_FPA p LATCH1_EN_F2 EN1B DVDD DVDD} {LATCH1_EN_FPB p LATCH1_EN_S E1 LATCH1_EN_F2 DVDD}}

test drive-gate-8 {a level shifter: input pair to VSS, cross-coupled pair on VDD2, output in phase} -body {
    terminals [gate shift_d]
} -result {{SHIFT_D_NA n SHIFT_D_B PDN VSS VSS} {SHIFT_D_NB n LSD PDN_B VSS VSS} {SHIFT_D_PA p SHIFT_D_B LSD VDD2 VDD2} {SHIFT_D_PB p LSD SHIFT_D_B VDD2 VDD2}}

test drive-gate-9 {the GN3 driver swings between DVDD and VDD2, its NMOS body on the substrate} -body {
    terminals [gate gn3_driver]
} -result {{GN3_DRIVER_N n GN3 MG DVDD VSS} {GN3_DRIVER_P p GN3 MG VDD2 VDD2}}

test drive-gate-9b {MG is an inverter of MB, so GN3 follows MB: high in VDD mode, at DVDD in VDD2 mode} -body {
    concat [terminals [gate mode_gn3]] [terminals [gate gn3_driver]]
} -result {{MODE_GN3_N n MG MB VSS VSS} {MODE_GN3_P p MG MB VDD2 VDD2} {GN3_DRIVER_N n GN3 MG DVDD VSS} {GN3_DRIVER_P p GN3 MG VDD2 VDD2}}

test drive-gate-10 {a DVDD-return inverter keeps its PMOS body on VDD2} -body {
    terminals [dict create name back kind inv_ret inputs {X} output Y supply DVDD ground VSS]
} -result {{BACK_N n Y X VSS VSS} {BACK_P p Y X DVDD VDD2}}

test drive-gate-11 {lone devices on GP3: gate first, then source, the output as drain} -body {
    concat [terminals [gate gp3_down]] [terminals [gate gp3_up]] [terminals [gate gp3_hold]]
} -result {{GP3_DOWN_N n GP3 Y VSS VSS} {GP3_UP_N n DVDD Z GP3 VSS} {GP3_HOLD_P p GP3 GWH VDD2 VDD2}}

test drive-gate-12 {an unknown kind fails, naming the gate} -body {
    craftdrive::drive::gate_devices [dict create name odd kind xor2_lv inputs {A B} output Y supply DVDD ground VSS]
} -returnCodes error -result {drive: gate odd has an unknown kind xor2_lv}

test drive-gate-13 {every net a gate, the switch or a testbench reads is a port, a gate's output or a latch's storage node} -body {
    set driven [concat $craftdrive::drive::ports [lmap gate [craftdrive::drive::gate_list] {dict get $gate output}]]
    foreach gate [craftdrive::drive::gate_list] {
        if {[dict get $gate kind] eq "latch"} {
            lappend driven [string toupper [dict get $gate name]]_S
        }
    }
    set read [concat $craftdrive::drive::switch_nets [craftdrive::drive::probed_nets]]
    foreach gate [craftdrive::drive::gate_list] {
        lappend read {*}[dict get $gate inputs]
    }
    set missing {}
    foreach net $read {
        if {$net ni $driven} {
            lappend missing $net
        }
    }
    lsort -unique $missing
} -result {}

# Devices and their sizes
test drive-devices-1 {a role size is taken before the type size} -body {
    set record [with_drive gate {n {1.0 1} p {2.0 1} nb {3.0 2}}]
    lmap name {GATE_NA GATE_NB GATE_PA GATE_PB} {device $record $name {w fingers}}
} -result {{1.0 1} {3.0 2} {2.0 1} {2.0 1}}

test drive-devices-2 {the latch feeding the mode shifter is wider than the others, its input gate with its output} -body {
    set widths [lmap name {LATCH2_MODE_TN LATCH2_MODE_IN LATCH2_MODE_IP LATCH1_MODE_TN LATCH1_MODE_IN LATCH1_MODE_IP} {
        lindex [device $unit $name {w fingers}] 0
    }]
    lassign $widths tn2 in2 ip2 tn1 in1 ip1
    list [expr {$tn2 > $tn1 && $in2 > $in1 && $ip2 > $ip1}] [expr {abs($tn2 / $in2 - 1.0) < 0.05}]
} -result {1 1}

test drive-devices-3 {1.8 V gates take 01v8 devices at 0.15 um, the others g5v0d10v5 at 0.5 um} -body {
    lmap name {CLOCK_BAR_N SHIFT_D_IN_P LATCH1_EN_TP SHIFT_D_NA GN3_DRIVER_N GP3_HOLD_P} {
        device $unit $name {model class l}
    }
} -result {{nfet_01v8 lv 0.15} {pfet_01v8 lv 0.15} {pfet_01v8 lv 0.15} {nfet_g5v0d10v5 mv 0.5} {nfet_g5v0d10v5 mv 0.5} {pfet_g5v0d10v5 mv 0.5}}

test drive-devices-4 {a size without a finger count is one finger} -body {
    device [with_drive clock_bar {n {1.0} p {2.0 2}}] CLOCK_BAR_N {w fingers}
} -result {1.0 1}

test drive-devices-5 {a size with neither the type nor the role fails} -body {
    craftdrive::drive::devices [with_drive gate {n {1.0 1}}]
} -returnCodes error -result {drive size of gate has no p or pa entry}

test drive-devices-6 {a record without a drive section fails} -body {
    craftdrive::drive::devices [dict remove $unit drive]
} -returnCodes error -result {sizing record has no drive section}

test drive-devices-7 {a gate missing from the drive section fails, naming it} -body {
    set record $unit
    dict unset record drive z_dummy
    craftdrive::drive::devices $record
} -returnCodes error -result {sizing record has no drive size for z_dummy}

test drive-devices-8 {every gate of the list is sized in the committed record} -body {
    set sized [lsort -unique [lmap device [craftdrive::drive::devices $unit] {dict get $device gate_name}]]
    expr {$sized eq [lsort [lmap gate [craftdrive::drive::gate_list] {dict get $gate name}]]}
} -result 1

# Probed-net list
test drive-probed-1 {the list written by probed_text reads back as the probed nets} -body {
    set path [file join $scratch written.nets]
    craftdrive::util::write_file $path [craftdrive::drive::probed_text sizing/scpa_unit.tcl]
    list [expr {[craftdrive::drive::read_probed $path] eq [craftdrive::drive::probed_nets]}] \
        [craftdrive::drive::probed_nets]
} -result {1 {CLK EN MODE PLATE VDD DVDD VDD2 VSS GN1 GP1 GP3 E1 E2}}

test drive-probed-2 {the committed list of the unit cell reads back the same} -body {
    expr {[craftdrive::drive::read_probed [file join $root cells scpa_unit.nets]] eq [craftdrive::drive::probed_nets]}
} -result 1

test drive-probed-3 {a garbled line fails, quoting it} -body {
    set path [file join $cases probed_garbled.nets]
    catch {craftdrive::drive::read_probed $path} message
    expr {$message eq "$path: cannot read the line \"gn1    MN1 gate\""}
} -result 1

test drive-probed-4 {an empty list fails} -body {
    set path [file join $scratch empty.nets]
    craftdrive::util::write_file $path ""
    catch {craftdrive::drive::read_probed $path} message
    expr {$message eq "$path: the probed-net list is empty"}
} -result 1

test drive-probed-5 {a list of comments only is empty too} -body {
    set path [file join $scratch comments.nets]
    craftdrive::util::write_file $path "# Nets of scpa_unit\n\n# none yet\n"
    catch {craftdrive::drive::read_probed $path} message
    expr {$message eq "$path: the probed-net list is empty"}
} -result 1

test drive-probed-6 {a missing list fails} -body {
    set path [file join $scratch no_such.nets]
    catch {craftdrive::drive::read_probed $path} message
    expr {$message eq "$path: no probed-net list"}
} -result 1

cleanupTests
