#!/usr/bin/env tclsh
# usage: tclsh tools/ctl_sim.tcl ?-model FILE? ?-params FILE? WORKDIR
#        tclsh tools/ctl_sim.tcl -read BENCH_LOG RESET_LOG
# prints failures, checks and reset_unknown from the controller's bench and its reset test

package require Tcl 8.6

namespace eval ctl {}

set ctl::root [file dirname [file dirname [file normalize [info script]]]]

proc ctl::fail {message} {
    puts stderr "ctl_sim: $message"
    exit 1
}

# Each figure must be printed exactly once, the run must have reached its $finish, and no line may
# carry an Icarus error.
proc ctl::read_log {path names} {
    if {![file readable $path]} {fail "no log at $path"}
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set figures [dict create]
    set finished 0
    foreach line [split $text "\n"] {
        if {[regexp {FATAL|VVP ERROR|ERROR:|[Ee]rror:|Segmentation|Abort} $line]} {
            fail "$path: $line"
        }
        if {[regexp {\$finish called} $line]} {set finished 1}
        foreach name $names {
            if {[regexp "^$name = (.*)\$" $line -> value]} {
                if {![string is integer -strict $value] || $value < 0} {fail "$path: $name is '$value', not a count"}
                if {[dict exists $figures $name]} {fail "$path prints $name twice"}
                dict set figures $name $value
            }
        }
    }
    if {!$finished} {fail "$path: the simulation did not reach its end"}
    foreach name $names {
        if {![dict exists $figures $name]} {fail "$path prints no $name"}
    }
    return $figures
}

proc ctl::run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set tail ""
        if {[file readable $log]} {
            set stream [open $log r]
            set tail [lrange [split [string trim [read $stream]] "\n"] end-5 end]
            close $stream
        }
        fail "[lindex $args 0] failed, see $log: [join $tail { / }]"
    }
}

proc ctl::simulate {work model params} {
    variable root
    foreach path [list $model $params] {
        if {![file readable $path]} {fail "no file at $path"}
    }
    file mkdir $work

    # The benches go first, so that files with no timescale of their own take theirs.
    set rtl [file join $root rtl boxhold_ctl.sv]

    run [file join $work bench_build.log] iverilog -g2012 -Wall -o [file join $work bench.vvp] \
        "-DCTL_PARAMS=\"$params\"" -s ctl_bench [file join $root benches ctl_bench.sv] $model $rtl
    run [file join $work bench.log] vvp -n [file join $work bench.vvp]

    run [file join $work reset_build.log] iverilog -g2012 -Wall -o [file join $work reset.vvp] \
        -s ctl_reset [file join $root benches ctl_reset.sv] $rtl
    run [file join $work reset.log] vvp -n [file join $work reset.vvp]

    return [list [file join $work bench.log] [file join $work reset.log]]
}

proc ctl::main {argv} {
    variable root
    if {[lindex $argv 0] eq "-read"} {
        if {[llength $argv] != 3} {fail "usage: ctl_sim.tcl -read BENCH_LOG RESET_LOG"}
        lassign [lrange $argv 1 end] bench reset
    } else {
        set model [file join $root model boxhold_model.sv]
        set params [file join $root tests cases ctl_model.txt]
        while {[llength $argv] > 1} {
            set argv [lassign $argv key value]
            switch -- $key {
                -model {set model [file normalize $value]}
                -params {set params [file normalize $value]}
                default {fail "unknown option '$key'"}
            }
        }
        if {[llength $argv] != 1} {fail "usage: ctl_sim.tcl ?-model FILE? ?-params FILE? WORKDIR"}
        lassign [simulate [file normalize [lindex $argv 0]] $model $params] bench reset
    }
    set figures [read_log $bench {failures checks}]
    set figures [dict merge $figures [read_log $reset {reset_unknown}]]
    foreach name {failures checks reset_unknown} {
        puts "$name = [dict get $figures $name]"
    }
}

ctl::main $argv
