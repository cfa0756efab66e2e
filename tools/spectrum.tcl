#!/usr/bin/env tclsh
# usage: tclsh tools/spectrum.tcl RECORD -n N -tone K [-bins PATH], or -tone 0 for the hold figures alone
# -bins writes each bin's power relative to the tone (bin, dBc) for the datasheet's plots
# the DFT of outp - outn with no window, on a coherent tone ("Behavioural simulation for the synthesis of
# fast CMOS analog-to-digital converters", chapter 3); a faulty record prints nothing and exits 1

package require Tcl 8.6
package require math::fourier
source [file join [file dirname [info script]] record.tcl]

namespace eval spectrum {}

proc spectrum::fail {message} {
    puts stderr "spectrum: $message"
    exit 1
}

proc spectrum::parse_args {argv} {
    if {[llength $argv] < 1} {fail "usage: spectrum.tcl RECORD -n N -tone K"}
    set options [dict create record [lindex $argv 0]]
    foreach {key value} [lrange $argv 1 end] {
        switch -- $key {
            -n - -tone {
                if {![string is integer -strict $value]} {fail "$key takes a whole number, not '$value'"}
                dict set options [string range $key 1 end] $value
            }
            -bins {dict set options bins $value}
            default {fail "unknown option '$key'"}
        }
    }
    foreach key {n tone} {
        if {![dict exists $options $key]} {fail "-$key is required"}
    }
    return $options
}

proc spectrum::read_record {path expected} {
    if {[catch {record::load $path $expected {outp outn}} columns]} {fail $columns}
    return $columns
}

# The one-sided power of bin j of a DFT of n real samples.
proc spectrum::power {bins j n} {
    lassign [lindex $bins $j] re im
    set scale [expr {$j == 0 || 2 * $j == $n ? 1.0 : 2.0}]
    return [expr {$scale * ($re * $re + $im * $im) / double($n * $n)}]
}

proc spectrum::gcd {a b} {
    while {$b} {lassign [list $b [expr {$a % $b}]] a b}
    return $a
}

proc spectrum::main {argv} {
    set options [parse_args $argv]
    set n [dict get $options n]
    set tone [dict get $options tone]
    if {$n < 8} {fail "-n $n: a record needs at least 8 samples"}
    if {$tone != 0} {
        if {$tone < 0 || 2 * $tone >= $n} {fail "-tone $tone is not between 0 and N/2 = [expr {$n / 2}]"}
        if {[gcd $n $tone] != 1} {fail "-tone $tone and -n $n are not coprime: the record is not coherent"}
    }
    set columns [read_record [dict get $options record] $n]
    set diff {}
    foreach p [dict get $columns outp] m [dict get $columns outn] {lappend diff [expr {$p - $m}]}
    if {$tone == 0} {
        if {![dict exists $columns vin]} {fail "-tone 0 gives time-domain figures only, and the record has no column 'vin'"}
        set figures {}
    } else {
        set figures [spectral $columns $diff $n $tone [expr {[dict exists $options bins] ? [dict get $options bins] : ""}]]
    }
    if {[dict exists $columns vin]} {
        set error 0.0
        foreach d $diff x [dict get $columns vin] {set error [expr {max($error, abs($d - $x))}]}
        lappend figures hold_error_mv [expr {1000.0 * $error}]
    }
    if {[dict exists $columns vcm]} {
        set cm 0.0
        foreach p [dict get $columns outp] m [dict get $columns outn] c [dict get $columns vcm] {
            set cm [expr {max($cm, abs(($p + $m) / 2.0 - $c))}]
        }
        lappend figures hold_cm_mv [expr {1000.0 * $cm}]
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# The figures of the spectrum of diff, a coherent record with its tone in bin tone.
proc spectrum::spectral {columns diff n tone bins_path} {
    set bins [math::fourier::dft $diff]
    set signal [power $bins $tone $n]
    if {!($signal > 0.0)} {fail "the record has no tone at bin $tone"}
    set worst 0.0
    set worst_bin 0
    set spurs 0.0
    for {set j 1} {2 * $j <= $n} {incr j} {
        if {$j == $tone} continue
        set p [power $bins $j $n]
        set spurs [expr {$spurs + $p}]
        if {$p > $worst} {set worst $p; set worst_bin $j}
    }
    # A spur below 1e-30 of the tone is the arithmetic's floor, not the circuit's: read it as 300 dB.
    set floor [expr {$signal * 1e-30}]
    if {$bins_path ne ""} {
        if {[catch {open $bins_path w} out]} {fail "can't write $bins_path"}
        for {set j 1} {2 * $j <= $n} {incr j} {
            puts $out [format "%d %.3f" $j [expr {10.0 * log10(max([power $bins $j $n], $floor) / $signal)}]]
        }
        close $out
    }
    set figures [list \
        sfdr_db [expr {10.0 * log10($signal / max($worst, $floor))}] \
        sndr_db [expr {10.0 * log10($signal / max($spurs, $floor))}] \
        spur_bin $worst_bin \
        fund_vpk [expr {sqrt(2.0 * $signal)}]]

    if {[dict exists $columns vin]} {
        set vin [dict get $columns vin]
        lassign [lindex [math::fourier::dft $vin] $tone] xr xi
        lassign [lindex $bins $tone] dr di
        set xx [expr {$xr * $xr + $xi * $xi}]
        if {!($xx > 0.0)} {fail "the input column has no tone at bin $tone"}
        set real [expr {($dr * $xr + $di * $xi) / $xx}]
        set imag [expr {($di * $xr - $dr * $xi) / $xx}]
        set magnitude [expr {hypot($real, $imag)}]
        lappend figures gain [expr {$real < 0 ? -$magnitude : $magnitude}]
    }
    return $figures
}

spectrum::main $argv
