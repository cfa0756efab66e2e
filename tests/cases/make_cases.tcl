#!/usr/bin/env tclsh
# writes the generated records in tests/cases/ that the tests read; commit what it writes

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]
set vcm 0.8

# tones: list of {bin amplitude_V phase_rad}; error: dict sample -> {diff_error_V cm_error_V}
proc record {name n tones {swap 0} {errors {}}} {
    global here pi vcm
    set out [open [file join $here $name] w]
    puts $out "k outp outn vin vcm"
    for {set k 0} {$k < $n} {incr k} {
        set vin 0.0
        set d 0.0
        foreach tone $tones {
            lassign $tone bin amplitude phase
            set v [expr {$amplitude * sin(2 * $pi * $bin * $k / double($n) + $phase)}]
            set d [expr {$d + $v}]
            # The first tone is the input; the others are spurs that the output alone carries.
            if {$tone eq [lindex $tones 0]} {set vin $v}
        }
        set cm $vcm
        if {[dict exists $errors $k]} {
            lassign [dict get $errors $k] de ce
            set d [expr {$d + $de}]
            set cm [expr {$cm + $ce}]
        }
        set p [expr {$cm + $d / 2.0}]
        set m [expr {$cm - $d / 2.0}]
        if {$swap} {lassign [list $m $p] p m}
        puts $out [format "%d %.12e %.12e %.12e %.12e" $k $p $m $vin $vcm]
    }
    close $out
}

proc dbc {amplitude db} {expr {$amplitude * pow(10.0, $db / 20.0)}}

set a 0.7   ;# 1.4 Vpp differential full scale
# A near-Nyquist tone (31/64) with its third harmonic planted 70 dB down: 3 x 31 = 93 folds to bin 29.
record hd3_70.txt 64 [list [list 31 $a 0.3] [list 29 [dbc $a -70] 1.1]]
# The same record with the differential pair swapped: the gain's sign must flip.
record hd3_70_swapped.txt 64 [list [list 31 $a 0.3] [list 29 [dbc $a -70] 1.1]] 1
# Two unequal spurs, in both orders: the worse one (66 dB down) sets the SFDR.
record spurs_66_at_3.txt 64 [list [list 7 $a 0.0] [list 3 [dbc $a -66] 0.5] [list 12 [dbc $a -72] 0.9]]
record spurs_66_at_12.txt 64 [list [list 7 $a 0.0] [list 3 [dbc $a -72] 0.5] [list 12 [dbc $a -66] 0.9]]
# Known hold errors: +3 mV then -5 mV differential, and a 12 mV common-mode step, and the same with
# the two differential errors in the other order.
record errors_a.txt 16 [list [list 7 $a 0.2]] 0 [dict create 4 {0.003 0.0} 9 {-0.005 0.0} 11 {0.0 0.012}]
record errors_b.txt 16 [list [list 7 $a 0.2]] 0 [dict create 4 {-0.005 0.0} 9 {0.003 0.0} 11 {0.0 -0.012}]

# Broken records, which the routine must refuse: cut short in the middle of a row, and garbled.
set stream [open [file join $here hd3_70.txt] r]
set lines [split [string trim [read $stream]] "\n"]
close $stream
set cut [open [file join $here truncated.txt] w]
puts $cut [join [lrange $lines 0 40] "\n"]
puts -nonewline $cut [string range [lindex $lines 41] 0 30]
close $cut
set bad [open [file join $here garbled.txt] w]
puts $bad [join [lreplace $lines 20 20 [string map {e-01 e-0x1} [lindex $lines 20]]] "\n"]
close $bad
set bad [open [file join $here nan.txt] w]
puts $bad [join [lreplace $lines 33 33 "32 nan nan 0.0 0.8"] "\n"]
close $bad
set bad [open [file join $here no_outn.txt] w]
puts $bad [join [lreplace $lines 0 0 "k outp outx vin vcm"] "\n"]
close $bad
set short [open [file join $here short.txt] w]
puts $short [join [lrange $lines 0 60] "\n"]
close $short
# A record without the input column, which the time-domain mode must refuse.
set in [open [file join $here errors_a.txt] r]
set rows [split [string trim [read $in]] "\n"]
close $in
set out [open [file join $here no_vin.txt] w]
puts $out "k outp outn vcm"
foreach row [lrange $rows 1 end] {
    lassign $row k p m x c
    puts $out "$k $p $m $c"
}
close $out

# Records for the settling routine (tools/settle.tcl), 16 samples each. Errors are {differential, common
# mode} in V against the bounds of 10 and 20 mV.
# Start-up: misses at 0 to 2, then good from 3 on, with a sample just inside each bound.
record settle_at_3.txt 16 [list [list 7 $a 0.2]] 0 [dict create 0 {0.3 -0.2} 1 {0.0 0.025} 2 {-0.0102 0.0} 5 {0.0099 0.0} 8 {0.0 -0.0199}]
# A miss that comes back after good samples: a hold-error miss at 2, a common-mode miss at 6, and the
# same in the other order. Both settle at 7.
record settle_back_a.txt 16 [list [list 7 $a 0.2]] 0 [dict create 0 {0.05 0.0} 2 {0.012 0.0} 6 {0.0 0.021}]
record settle_back_b.txt 16 [list [list 7 $a 0.2]] 0 [dict create 0 {0.05 0.0} 2 {0.0 -0.021} 6 {-0.012 0.0}]
# Good from the first sample; and a miss at 9, so sample 10 is followed by only 5 good samples.
record settle_none.txt 16 [list [list 7 $a 0.2]] 0 [dict create 4 {0.004 0.006}]
record settle_late.txt 16 [list [list 7 $a 0.2]] 0 [dict create 9 {0.0 0.03}]
# The last sample misses.
record settle_never.txt 16 [list [list 7 $a 0.2]] 0 [dict create 15 {0.02 0.0}]
# Cut short, and garbled in the middle.
set stream [open [file join $here settle_at_3.txt] r]
set lines [split [string trim [read $stream]] "\n"]
close $stream
set cut [open [file join $here settle_short.txt] w]
puts $cut [join [lrange $lines 0 12] "\n"]
close $cut
set bad [open [file join $here settle_garbled.txt] w]
puts $bad [join [lreplace $lines 7 7 [string map {e-01 e-O1} [lindex $lines 7]]] "\n"]
close $bad

# Parameter files for the model (model/boxhold_model.sv). The flat one has a constant Ron, no pedestal and
# a linear OTA of gain 1e4 that settles fully; the others change one thing each.
proc model_params {name scalars tables} {
    global here
    set out [open [file join $here $name] w]
    puts $out "# model parameters for tests/run.tcl"
    foreach {key value} $scalars {puts $out "$key $value"}
    foreach {table rows} $tables {
        puts $out "table $table [llength $rows]"
        foreach row $rows {puts $out [join $row " "]}
    }
    close $out
}
set flat_scalars {rs 50 cs 3e-12 beta 0.85 vcm 0.8 ugf 1e9 sr 1e10 noise_track 50e-6 noise_hold 100e-6 t_start 0 tau_bias 10e-9}
set flat_ron {{0 20} {1.8 20}}
set flat_pedestal {{-1 0} {1 0}}
set flat_transfer {{-1e-3 10} {1e-3 -10}}
model_params model_flat.txt $flat_scalars [list ron $flat_ron pedestal $flat_pedestal transfer $flat_transfer]
# Ron = R0 (1 + a u^2), u the input's distance from vcm, R0 = 20 ohm and a = 4 /V^2, over 0.35 to 1.25 V.
set cubic {}
for {set i -45} {$i <= 45} {incr i} {
    set u [expr {$i / 100.0}]
    lappend cubic [list [format %.3f [expr {0.8 + $u}]] [format %.9g [expr {20.0 * (1 + 4.0 * $u * $u)}]]]
}
model_params model_cubic_ron.txt $flat_scalars [list ron $cubic pedestal $flat_pedestal transfer $flat_transfer]
# Broken files, which the model must refuse: a table missing, a table shorter than its count, a garbled
# row, and a scalar missing.
model_params model_no_transfer.txt $flat_scalars [list ron $flat_ron pedestal $flat_pedestal]
set out [open [file join $here model_short_ron.txt] w]
puts $out "rs 50\ncs 3e-12\nbeta 0.85\nvcm 0.8\nugf 1e9\nsr 1e10\nnoise_track 50e-6\nnoise_hold 100e-6\nt_start 0\ntau_bias 10e-9"
puts $out "table ron 3\n0 20\n1.8 20\ntable pedestal 2\n-1 0\n1 0\ntable transfer 2\n-1e-3 10\n1e-3 -10"
close $out
model_params model_garbled_pedestal.txt $flat_scalars [list ron $flat_ron pedestal {{-1 0} {1 O}} transfer $flat_transfer]
model_params model_no_sr.txt [lreplace $flat_scalars 10 11] [list ron $flat_ron pedestal $flat_pedestal transfer $flat_transfer]
