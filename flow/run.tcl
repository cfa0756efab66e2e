#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl WORKDIR
#        tclsh flow/run.tcl -read ROUTE_LOG ROUTE_REPORT SLOW_LOG FAST_LOG
# prints setup_slack_ns, hold_slack_ns and route_violations of the routed controller

package require Tcl 8.6

namespace eval flow {}

set flow::here [file dirname [file normalize [info script]]]

proc flow::fail {message} {
    puts stderr "ctl_flow: $message"
    exit 1
}

proc flow::slurp {path} {
    if {![file readable $path]} {fail "no file at $path"}
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# the libraries that config.mk gives the flow's two corners
proc flow::libraries {} {
    variable here
    set libraries [dict create]
    foreach line [split [slurp [file join $here config.mk]] "\n"] {
        if {[regexp {^export (SLOW|FAST)_LIB_FILES = (\S+)$} $line -> corner path]} {
            dict set libraries [string tolower $corner] [string map [list {$(PDK_ROOT)} $::env(PDK_ROOT)] $path]
        }
    }
    foreach corner {slow fast} {
        if {![dict exists $libraries $corner]} {fail "config.mk gives no [string toupper $corner]_LIB_FILES"}
    }
    return $libraries
}

proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set tail [lrange [split [string trim [slurp $log]] "\n"] end-5 end]
        fail "[lindex $args 0] failed, see $log: [join $tail { / }]"
    }
}

# The last count that the detailed router logs must agree with its report of violations.
proc flow::route_violations {log report} {
    set counts [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)} [slurp $log]]
    if {![llength $counts]} {fail "$log holds no count of routing violations"}
    set count [lindex $counts end]
    set listed [regexp -all {violation type:} [slurp $report]]
    if {$listed != $count} {fail "$log counts $count routing violations, $report lists $listed"}
    return $count
}

proc flow::slacks {log} {
    set figures [dict create]
    foreach line [split [slurp $log] "\n"] {
        if {[regexp {^Error} $line]} {fail "$log: $line"}
        if {[regexp {^(setup_slack_ns|hold_slack_ns) = (.*)$} $line -> name value]} {
            if {![string is double -strict $value]} {fail "$log: $name is '$value'"}
            if {[dict exists $figures $name]} {fail "$log prints $name twice"}
            dict set figures $name $value
        }
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {![dict exists $figures $name]} {fail "$log prints no $name"}
    }
    return $figures
}

proc flow::build {work} {
    variable here
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {fail "$name is not set to a folder"}
    }
    set ::env(TMPDIR) /tmp
    if {![info exists ::env(NUM_CORES)]} {set ::env(NUM_CORES) 2}
    set orfs [file join $work orfs]
    file delete -force $orfs
    file mkdir $work
    run [file join $work flow.log] make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$orfs finish

    set results [file join $orfs results sky130hd boxhold_ctl base]
    set ::env(CTL_NETLIST) [file join $results 6_final.v]
    set ::env(CTL_SPEF) [file join $results 6_final.spef]
    set ::env(CTL_SDC) [file join $here constraint.sdc]
    dict for {corner library} [libraries] {
        set ::env(CTL_LIB) $library
        run [file join $work sta_$corner.log] sta -no_splash -exit [file join $here sta.tcl]
    }
    return [list [file join $orfs logs sky130hd boxhold_ctl base 5_2_route.log] \
        [file join $orfs reports sky130hd boxhold_ctl base 5_route_drc.rpt] \
        [file join $work sta_slow.log] [file join $work sta_fast.log]]
}

proc flow::main {argv} {
    if {[lindex $argv 0] eq "-read"} {
        if {[llength $argv] != 5} {fail "usage: run.tcl -read ROUTE_LOG ROUTE_REPORT SLOW_LOG FAST_LOG"}
        set paths [lrange $argv 1 end]
    } elseif {[llength $argv] == 1} {
        set paths [build [file normalize [lindex $argv 0]]]
    } else {
        fail "usage: run.tcl WORKDIR"
    }
    lassign $paths route_log route_report slow_log fast_log
    set violations [route_violations $route_log $route_report]
    set slow [slacks $slow_log]
    set fast [slacks $fast_log]
    set setup [expr {min([dict get $slow setup_slack_ns], [dict get $fast setup_slack_ns])}]
    set hold [expr {min([dict get $slow hold_slack_ns], [dict get $fast hold_slack_ns])}]
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "route_violations = $violations"
    foreach corner {slow fast} {
        set figures [set $corner]
        puts "${corner}_setup_slack_ns = [dict get $figures setup_slack_ns]"
        puts "${corner}_hold_slack_ns = [dict get $figures hold_slack_ns]"
    }
}

flow::main $argv
