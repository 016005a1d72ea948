namespace eval craftdrive::util {}

# Read a file of key and value pairs, with whole-line comments
proc craftdrive::util::read_pairs {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        lappend kept $line
    }
    set body [join $kept \n]
    if {[catch {llength $body} count] || $count % 2} {
        error "$path: not a list of key and value pairs"
    }
    set pairs [dict create]
    foreach {key value} $body {
        if {[dict exists $pairs $key]} {
            error "$path: $key is given twice"
        }
        dict set pairs $key $value
    }
    return $pairs
}

proc craftdrive::util::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc craftdrive::util::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
