namespace eval craftdrive::record {}

# Sizing record, with its request read and checked too
proc craftdrive::record::read {path} {
    set record [craftdrive::util::read_pairs $path]
    foreach key {cell request switch caps drive} {
        if {![dict exists $record $key]} {
            error "$path: sizing record has no $key"
        }
    }
    set request_path [dict get $record request]
    if {[file pathtype $request_path] eq "relative"} {
        set request_path [file join $craftdrive::root $request_path]
    }
    dict set record request [craftdrive::request::read $request_path]
    dict set record path $path
    return $record
}
