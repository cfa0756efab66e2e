#!/usr/bin/env tclsh
# usage: tclsh tools/plots.tcl RUN_DIR CM_SWEEP OUT
# draws the datasheet's curves with gnuplot into OUT from a whole sign-off run's folder (its spec/ holds
# the sfdr_20m, loop and model runs at tt) and the output of `make cm-sweep`

package require Tcl 8.6

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {fail "missing $path"}
    return $path
}

proc one_file {pattern} {
    set found [glob -nocomplain $pattern]
    if {[llength $found] != 1} {fail "expected one file matching $pattern, found [llength $found]"}
    return [lindex $found 0]
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} output]} {fail "gnuplot: $output"}
}

proc write_lines {path lines} {
    set out [open $path w]
    puts $out [join $lines "\n"]
    close $out
}

set style {
set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set grid lc rgb "#d0d0d0"
set key off
}

lassign $argv runs sweep out
if {$out eq ""} {fail "usage: plots.tcl RUN_DIR CM_SWEEP OUT"}
file mkdir $out
set work [file join build plot_data]
file mkdir $work

# a held record's spectrum as dBc against bin; returns the spectrum routine's figure NAME
proc spectrum_plot {record n tone name title floor style_line} {
    global style work out
    set bins [file join $work "bins_$n.txt"]
    if {[catch {exec tclsh tools/spectrum.tcl $record -n $n -tone $tone -bins $bins} figures]} {fail "spectrum: $figures"}
    if {![regexp "$name = (\\S+)" $figures -> value]} {fail "spectrum printed no $name"}
    gnuplot "$style
set output '[file join $out [lindex $title 0]]'
set title '[lindex $title 1]: [string toupper [string map {_db {}} $name]] [format %.1f $value] dB'
set xlabel 'bin (fs/$n)'
set ylabel 'dBc'
set yrange \[$floor:5\]
set xrange \[0:[expr {$n / 2 + 1}]\]
plot '$bins' using 1:(\$2 < $floor ? $floor : \$2) $style_line lc rgb '#1f4e79'
"
}

spectrum_plot [need [one_file [file join $runs spec sfdr_20m tt held.txt]]] 64 31 sfdr_db \
    {spectrum_20m.png {Held output spectrum, 20 MS/s, 31/64 fs, tt (sampler extracted)}} -140 {with impulses lw 3}
spectrum_plot [need [one_file [file join $runs spec model tt held4096.txt]]] 4096 1983 sndr_db \
    {spectrum_model_4096.png {Model, 4096-point record with noise, 20 MS/s, tt}} -160 {with lines}

# differential loop gain in hold, 20 MS/s
set loop [need [one_file [file join $runs spec loop tt_speed_1* loop_diff.txt]]]
gnuplot "$style
set output '[file join $out loop_gain.png]'
set title 'Differential loop gain in hold, 20 MS/s, tt (sampler extracted)'
set logscale x
set format x '10^{%L}'
set xrange \[1e3:5e9\]
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set y2label 'phase (deg)'
set ytics nomirror
set y2tics
set key top right
plot '$loop' using 1:2 with lines lw 2 lc rgb '#1f4e79' title 'gain', \
     '$loop' using 1:4 axes x1y2 with lines lw 2 lc rgb '#c55a11' title 'phase'
"

# SFDR against the input common mode
need $sweep
set points {}
set in [open $sweep]
foreach line [split [read $in] "\n"] {
    if {[regexp {^sfdr_20m tt cmoff=(\S+):.*\msfdr_db=([0-9.eE+-]+)} $line -> offset value]} {
        lappend points [format "%g %g" [expr {1000.0 * $offset}] $value]
    }
}
close $in
if {[llength $points] < 3} {fail "$sweep holds [llength $points] sweep points"}
set sweep_data [file join $work cm_sweep.txt]
write_lines $sweep_data $points
gnuplot "$style
set output '[file join $out sfdr_cm.png]'
set title 'SFDR at 20 MS/s against the input common mode, tt (sampler extracted)'
set xlabel 'input common mode - VCM (mV)'
set ylabel 'SFDR (dB)'
set yrange \[55:100\]
plot '$sweep_data' using 1:2 with linespoints lw 2 pt 7 lc rgb '#1f4e79', 60 lc rgb '#c00000' dt 2
"
