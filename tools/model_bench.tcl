#!/usr/bin/env tclsh
# usage: tclsh tools/model_bench.tcl, as the command of the bench "model" (signoff sets SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST); prints sfdr64_db, gain64, sndr4096_db and sfdr4096_db, and exits 1 when a
# simulation or a figure fails

package require Tcl 8.6
source [file join [file dirname [info script]] record.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {fail "$name is not set: run this through signoff"}
    return $::env($name)
}

proc model::read_file {path} {
    if {[catch {open $path r} stream]} {fail "cannot read $path"}
    set text [read $stream]
    close $stream
    return $text
}

proc model::write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# A bench deck with the corner's models and cells after its title line; relative includes resolved
# from the bench's own folder, since the deck runs in the run folder.
proc model::compose {bench extra} {
    variable root
    set source [file join $root benches $bench]
    set lines [split [read_file $source] \n]
    set deck [list [lindex $lines 0] ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    lappend deck {*}$extra
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $source] $path]]"
        }
        lappend deck $line
    }
    return [join $deck \n]
}

# Runs a deck in the run folder; returns its printed figures as a dict. Any ngspice error, or a
# figure that is missing or not a number, stops the bench.
proc model::simulate {bench needed {extra {}}} {
    set dir [env SIGNOFF_DIR]
    set name [file rootname [file tail $bench]]
    write_file [file join $dir $name.sp] [compose $bench $extra]
    set log [file join $dir $name.log]
    set code [catch {exec ngspice -b $name.sp >& $log} message]
    set text [read_file $log]
    if {$code} {fail "$bench: ngspice failed ($message); see $log"}
    foreach pattern {{\merror\M} {timestep too small} {no convergence} {failed!}} {
        if {[regexp -nocase -line "^.*$pattern.*$" $text found]} {fail "$bench: '$found'; see $log"}
    }
    set figures [dict create]
    foreach {line key value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set figures [string tolower $key] $value
    }
    foreach key $needed {
        if {![dict exists $figures $key]} {fail "$bench printed no '$key'; see $log"}
        if {![string is double -strict [dict get $figures $key]]} {fail "$bench: $key = [dict get $figures $key] is not a number"}
    }
    return $figures
}

# Rows of numbers from a wrdata file with a header, as a list of lists; the count must be exact.
proc model::read_table {path columns count} {
    set lines [split [string trim [read_file $path]] \n]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {fail "$path: '$line' has not $columns fields"}
        foreach field $fields {
            if {![string is double -strict $field]} {fail "$path: '$field' is not a number"}
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {fail "$path holds [llength $rows] rows, not $count"}
    return $rows
}

# The staircase of model_steps.sp: the differential levels in the order given, each from mid-hold of the
# period before its sample, with 1 ns edges. The last warm-up period holds the negated first level.
proc model::staircase {fs nwarm levels} {
    set period [expr {1.0 / $fs}]
    set count [llength $levels]
    set lines [list ".param nwarm=$nwarm nlevel=$count" ".csparam nwarm=$nwarm" ".csparam nlevel=$count"]
    foreach {side sign} {p 1 n -1} {
        set points [list 0 0]
        for {set k -1} {$k < $count} {incr k} {
            set level [expr {$k < 0 ? -[lindex $levels 0] : [lindex $levels $k]}]
            set t [expr {($nwarm + $k - 0.25) * $period}]
            lappend points [format %.6g $t] [lindex $points end] [format %.6g [expr {$t + 1e-9}]] [format %.6g [expr {$sign * $level / 2}]]
        }
        set pairs {}
        foreach {t v} $points {lappend pairs "$t {3/7*vdd+$v}"}
        lappend lines "Vin$side in${side}s 0 pwl([join $pairs { }])"
    }
    return $lines
}

# Levels from -high to high in count steps, ordered so that each follows one of the other sign, as the
# samples of a tone near Nyquist do.
proc model::alternating {high count} {
    set levels {}
    for {set k 0} {$k < $count / 2} {incr k} {
        set level [expr {$high * (1.0 - 2.0 * $k / ($count - 1))}]
        lappend levels [expr {-$level}] $level
    }
    if {$count % 2} {lappend levels 0.0}
    return $levels
}

# The DC sweep's rows over the output range, with one row past each end.
proc model::transfer_rows {rows limit} {
    set inside {}
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {abs([lindex $rows $i 1]) <= $limit} {lappend inside $i}
    }
    if {[llength $inside] < 4} {fail "the DC transfer has [llength $inside] rows within $limit V: the OTA does not hold"}
    set first [expr {max(0, [lindex $inside 0] - 1)}]
    set last [expr {min([llength $rows] - 1, [lindex $inside end] + 1)}]
    return [lrange $rows $first $last]
}

proc model::interpolate {rows x} {
    if {$x <= [lindex $rows 0 0]} {return [lindex $rows 0 1]}
    if {$x >= [lindex $rows end 0]} {return [lindex $rows end 1]}
    set low 0
    while {[lindex $rows [expr {$low + 1}] 0] < $x} {incr low}
    lassign [lindex $rows $low] x0 y0
    lassign [lindex $rows [expr {$low + 1}]] x1 y1
    return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}

# The held output that the static transfer gives for a sampled value: T(vx) = sampled + vx / beta,
# solved by bisection as the model solves it.
proc model::static_output {transfer beta sampled} {
    set low [lindex $transfer 0 0]
    set high [lindex $transfer end 0]
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[interpolate $transfer $middle] - $middle / $beta > $sampled} {set low $middle} else {set high $middle}
    }
    return [interpolate $transfer [expr {($low + $high) / 2}]]
}

proc model::table {name rows} {
    set lines [list "table $name [llength $rows]"]
    foreach row $rows {lappend lines [format "%.9g %.9g" {*}$row]}
    return $lines
}

# Icarus on the tone bench; returns the record's path.
proc model::run_model {params samples tone noise seed} {
    variable root
    set dir [env SIGNOFF_DIR]
    set record [file join $dir held$samples.txt]
    set binary [file join $dir model$samples.vvp]
    file delete $record
    set sources [list [file join $root model boxhold_model.sv] [file join $root model model_tb.sv]]
    set options [list -g2012 -o $binary "-DPARAMS=\"$params\"" "-DRECORD=\"$record\"" \
        -Pmodel_tb.SAMPLES=$samples -Pmodel_tb.TONE=$tone -Pmodel_tb.NOISE=$noise -Pmodel_tb.SEED=$seed]
    if {[catch {exec iverilog {*}$options {*}$sources 2>@1} message]} {fail "iverilog: $message"}
    set log [file join $dir model$samples.log]
    if {[catch {exec vvp -n $binary > $log 2>@1}]} {fail "the model stopped; see $log"}
    if {![file exists $record]} {fail "the model wrote no record $record; see $log"}
    return $record
}

proc model::spectrum {record samples tone} {
    variable root
    if {[catch {exec tclsh [file join $root tools spectrum.tcl] $record -n $samples -tone $tone 2>@1} output]} {
        fail "spectrum of $record: $output"
    }
    set figures [dict create]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {dict set figures $key $value}
    foreach key {sfdr_db sndr_db spur_bin gain} {
        if {![dict exists $figures $key]} {fail "spectrum of $record printed no $key"}
    }
    return $figures
}

proc model::main {} {
    variable root
    set dir [env SIGNOFF_DIR]
    env SIGNOFF_HEADER
    env SIGNOFF_NETLIST
    cd $dir
    write_file .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

    # blocks at this corner
    set switch [simulate model_switch.sp {cs_f}]
    set ron [read_table ron.txt 2 9]
    simulate model_transfer.sp {}
    set transfer [transfer_rows [read_table transfer.txt 2 201] 1.0]
    set steps [simulate model_steps.sp {sr_max vcm_out} [staircase 20e6 4 [alternating 0.8 17]]]
    set levels [lsort -real -index 0 [read_table steps.txt 4 17]]
    set noise [simulate noise.sp {beta track_uv hold_uv}]
    set loop [simulate loop.sp {ugf_mhz}]
    set bias [simulate model_bias.sp {start_after_ramp tau_bias}]
    if {![regexp -line {^Rinp\s+\S+\s+\S+\s+(\S+)\s*$} [read_file [file join $root benches model_steps.sp]] -> rs]} {
        fail "benches/model_steps.sp has no source resistor Rinp"
    }

    # parameters
    set beta [dict get $noise beta]
    set pedestal {}
    set settle {}
    set delay 0.0
    foreach row $levels {
        lassign $row vin vout vx sample_delay
        set delay [expr {$delay + $sample_delay / [llength $levels]}]
        set sampled [expr {$vout - $vx / $beta}]
        lappend pedestal [list $vin [expr {$sampled - $vin}]]
        lappend settle [list $sampled [expr {$vout - [static_output $transfer $beta $sampled]}]]
    }
    set scalars [dict create \
        rs $rs \
        cs [dict get $switch cs_f] \
        beta $beta \
        vcm [dict get $steps vcm_out] \
        ugf [expr {[dict get $loop ugf_mhz] * 1e6 / $beta}] \
        sr [dict get $steps sr_max] \
        noise_track [expr {[dict get $noise track_uv] * 1e-6}] \
        noise_hold [expr {[dict get $noise hold_uv] * 1e-6}] \
        t_start [expr {max(0.0, [dict get $bias start_after_ramp] - [dict get $bias tau_bias])}] \
        tau_bias [dict get $bias tau_bias] \
        t_sample $delay]
    set lines [list "# boxhold model parameters at corner [env SIGNOFF_CORNER], written by tools/model_bench.tcl from this run's simulations"]
    dict for {name value} $scalars {lappend lines [format "%s %.9g" $name $value]}
    lappend lines {*}[table ron $ron] {*}[table pedestal $pedestal] {*}[table transfer $transfer] {*}[table settle $settle]
    set params [file join $dir params.txt]
    write_file $params "[join $lines \n]\n"

    # the model on the 64-sample record of sfdr_20m, then on 4096 samples with noise
    set short [spectrum [run_model $params 64 31 0 1] 64 31]
    set long [spectrum [run_model $params 4096 1983 1 1] 4096 1983]
    puts [format "sfdr64_db = %.6g" [dict get $short sfdr_db]]
    puts [format "spur64_bin = %d" [dict get $short spur_bin]]
    puts [format "gain64 = %.6g" [dict get $short gain]]
    puts [format "sndr4096_db = %.6g" [dict get $long sndr_db]]
    puts [format "sfdr4096_db = %.6g" [dict get $long sfdr_db]]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {model::main}
