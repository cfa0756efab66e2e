#!/usr/bin/env tclsh
# usage: tclsh tools/settle.tcl ?-after M? ?-error MV? ?-cm MV? ?-worst NAME? NAME RECORD N ?NAME RECORD N ...?
# prints NAME, the first held sample of RECORD from which every later one is within both bounds

package require Tcl 8.6
source [file join [file dirname [info script]] record.tcl]

namespace eval settle {}

proc settle::fail {message} {
    puts stderr "settle: $message"
    exit 1
}

proc settle::parse_args {argv} {
    set options [dict create after 8 error 10.0 cm 20.0 worst "" records {}]
    while {[llength $argv] && [string index [lindex $argv 0] 0] eq "-"} {
        set argv [lassign $argv key value]
        switch -- $key {
            -after {
                if {![string is integer -strict $value] || $value < 1} {fail "-after takes a whole number of samples, not '$value'"}
            }
            -error - -cm {
                if {![string is double -strict $value] || !($value > 0)} {fail "$key takes a bound in mV, not '$value'"}
            }
            -worst {
                if {![regexp {^[a-z]\w*$} $value]} {fail "-worst takes a figure name, not '$value'"}
            }
            default {fail "unknown option '$key'"}
        }
        dict set options [string range $key 1 end] $value
    }
    if {![llength $argv] || [llength $argv] % 3} {fail "usage: settle.tcl ?options? NAME RECORD N ?NAME RECORD N ...?"}
    foreach {name path count} $argv {
        if {![regexp {^[a-z]\w*$} $name]} {fail "'$name' is not a figure name"}
        if {![string is integer -strict $count] || $count < 1} {fail "$name: '$count' is not a number of samples"}
        dict lappend options records [list $name $path $count]
    }
    return $options
}

proc settle::read_record {path expected} {
    if {[catch {record::load $path $expected {outp outn vin vcm}} columns]} {fail $columns}
    return $columns
}

# {index after worst_error_mv worst_cm_mv} of one record; index is the sample after the last bad one.
proc settle::settle {columns error_bound cm_bound} {
    set errors {}
    set cms {}
    foreach p [dict get $columns outp] m [dict get $columns outn] x [dict get $columns vin] c [dict get $columns vcm] {
        lappend errors [expr {1000.0 * abs($p - $m - $x)}]
        lappend cms [expr {1000.0 * abs(($p + $m) / 2.0 - $c)}]
    }
    set index 0
    set k 0
    foreach error $errors cm $cms {
        incr k
        if {$error > $error_bound || $cm > $cm_bound} {set index $k}
    }
    set worst_error [tcl::mathfunc::max 0.0 {*}[lrange $errors $index end]]
    set worst_cm [tcl::mathfunc::max 0.0 {*}[lrange $cms $index end]]
    return [list $index [expr {[llength $errors] - 1 - $index}] $worst_error $worst_cm]
}

proc settle::main {argv} {
    set options [parse_args $argv]
    set figures {}
    set worst -1
    foreach record [dict get $options records] {
        lassign $record name path count
        set columns [read_record $path $count]
        lassign [settle $columns [dict get $options error] [dict get $options cm]] index after error cm
        if {$index >= $count} {fail "$name: the last sample of $path misses a bound"}
        if {$after < [dict get $options after]} {
            fail "$name: sample $index of $path is followed by $after good samples, not [dict get $options after]"
        }
        lappend figures $name $index ${name}_after $after ${name}_error_mv $error ${name}_cm_mv $cm
        set worst [expr {max($worst, $index)}]
    }
    if {[dict get $options worst] ne ""} {lappend figures [dict get $options worst] $worst}
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

settle::main $argv
