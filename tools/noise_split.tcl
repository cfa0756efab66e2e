#!/usr/bin/env tclsh
# usage: tclsh tools/noise_split.tcl LABEL FILE [COUNT]
# FILE is ngspice's "print all" of an integrated noise plot (noise ... 1); prints the COUNT largest
# contributors by device as LABEL_DEVICE_uv, each device's own terms summed in power

proc fail {message} {
    puts stderr "noise_split: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {fail "usage: noise_split.tcl LABEL FILE \[COUNT\]"}
lassign $argv label path count
if {$count eq ""} {set count 6}
if {![string is integer -strict $count] || $count < 1} {fail "COUNT must be a whole number above 0"}
if {![regexp {^[a-z][a-z0-9_]*$} $label]} {fail "LABEL must be a lower-case name"}
if {[catch {open $path} channel]} {fail "cannot read $path"}
set lines [split [read $channel] \n]
close $channel

set total ""
set power [dict create]
foreach line $lines {
    if {[string trim $line] eq ""} continue
    if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
    if {![string is double -strict $value]} {fail "unparsed value in: $line"}
    if {$name eq "onoise_total"} {
        set total $value
        continue
    }
    # device totals only, with no noise-source suffix: transistors as onoise_total.m.PATH.MODEL,
    # resistors as onoise_total_r.PATH.PART (the kit's body and heads) or onoise_total_NAME
    if {[regexp {^onoise_total\.[a-z]+\.(.+)\.m?sky130_fd_pr__[a-z0-9_]+$} $name -> device]} {
    } elseif {[regexp {_(1overf|thermal)$} $name]} {
        continue
    } elseif {[regexp {^onoise_total_r\.(.+)\.r[a-z]+$} $name -> device]} {
    } elseif {[regexp {^onoise_total_([a-z][a-z0-9_]*)$} $name -> device]} {
    } else {
        continue
    }
    if {$value < 0} {fail "negative contribution for $device"}
    if {![dict exists $power $device]} {dict set power $device 0.0}
    dict set power $device [expr {[dict get $power $device] + $value * $value}]
}
if {$total eq ""} {fail "no onoise_total in $path"}
if {[dict size $power] == 0} {fail "no device contributions in $path"}

set sum 0.0
dict for {device value} $power {set sum [expr {$sum + $value}]}
if {abs(sqrt($sum) - $total) > 0.05 * $total} {
    fail [format "device terms sum to %.4g, not the total %.4g" [expr {sqrt($sum)}] $total]
}

set ranked [lsort -stride 2 -index 1 -real -decreasing $power]
set printed 0
foreach {device value} $ranked {
    if {$printed == $count} break
    set key [string map {. _} $device]
    puts [format "%s_%s_uv = %.4g" $label $key [expr {1e6 * sqrt($value)}]]
    incr printed
}
