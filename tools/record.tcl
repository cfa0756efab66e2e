# a record of held samples as ngspice's wrdata writes it, read into a dict of column name -> values;
# every row must be complete and numeric, and the count exact
namespace eval record {}

proc record::load {path expected needed} {
    if {![file readable $path]} {error "no record at $path"}
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 2} {error "$path holds no samples"}
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    foreach name $needed {
        if {$name ni $names} {error "$path has no column '$name' (header: $names)"}
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {error "$path repeats a column name"}
    set columns [dict create]
    foreach name $names {dict set columns $name {}}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path line $row: '$field' is not a number"
            }
            dict lappend columns $name [expr {double($field)}]
        }
    }
    set count [expr {$row - 1}]
    if {$count != $expected} {error "$path holds $count samples, not $expected"}
    return $columns
}
