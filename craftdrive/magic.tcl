# Run the layout procedures in a batch Magic with the request's kit
proc craftdrive::layout_run {record_path outdir probed_path} {
    set record [craftdrive::record::read $record_path]
    craftdrive::drive::read_probed $probed_path
    set kit [dict get $record request kit]
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $pdk_root $kit libs.tech magic $kit.magicrc]
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set outdir [file normalize $outdir]
    set folder [file join $outdir magic]
    file mkdir $folder
    set script [file join $folder draw.tcl]
    craftdrive::util::write_file $script [string map [list @ROOT@ $craftdrive::root \
        @RECORD@ [file normalize $record_path] @OUT@ $outdir @NETS@ [file normalize $probed_path]] {
lappend auto_path {@ROOT@}
if {[catch {
    package require craftdrive
    craftdrive::layout::main {@RECORD@} {@OUT@} {@NETS@}
} message]} {
    puts "layout failed: $message"
    puts $::errorInfo
    exit 1
}
quit -noprompt
}]
    set log [file join $folder draw.log]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script > $log 2>@1} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || ![regexp {layout: wrote} $text] || [regexp {layout failed} $text]} {
        error "Magic did not draw the cells, see $log"
    }

    # A contact too small for its cut is dropped from the GDS with only a note
    if {[regexp {(\d+) problems? occurred} $text -> count]} {
        error "Magic reported $count problems while writing the cells, see $log"
    }
    puts [lindex [regexp -inline {layout: wrote[^\n]*} $text] 0]
}
