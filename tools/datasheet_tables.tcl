#!/usr/bin/env tclsh
# usage: tclsh tools/datasheet_tables.tcl characteristics|results VALUES_CSV RUN FILE
# rewrites a generated table in FILE (the datasheet's characteristics, or the README's results against
# every row of signoff/boxhold.toml and the limits it includes) from a sign-off run's values.csv

package require Tcl 8.6
package require csv

proc fail {message} {
    puts stderr "datasheet_tables: $message"
    exit 1
}

# row, parameter, conditions; the order of the table
set rows {
    hold_error       "Hold error"                      "1.4 Vpp at 7/64 fs, input CM VCM +-50 mV, 20 MS/s"
    sfdr_20m         "SFDR, 20 MS/s"                   "1.4 Vpp at 31/64 fs, 64 samples"
    sfdr_5m          "SFDR, 5 MS/s"                    "1.4 Vpp at 31/64 fs, 64 samples, SPEED low"
    noise            "Output noise"                    "100 C, both speeds, .noise estimate"
    offset           "Offset (sigma)"                  "30 mismatch samples, tt"
    offset_mean      "Offset (mean)"                   "30 mismatch samples, tt"
    idd_20m          "Supply current, 20 MS/s"         "tt, averaged over the SFDR record"
    idd_5m           "Supply current, 5 MS/s"          "tt, SPEED low"
    hold_cm          "Output CM error at end of hold"  "7/64 fs record, input CM VCM +-50 mV"
    hold_cm_nyquist  "Output CM error at end of hold"  "31/64 fs record, 20 MS/s"
    hold_cm_5m       "Output CM error at end of hold"  "31/64 fs record, 5 MS/s"
    pm_diff          "Phase margin, differential"      "hold network, both speeds"
    pm_cm            "Phase margin, CM loops"          "hold network, both speeds"
    gm_diff          "Gain margin, differential"       "hold network, both speeds"
    ugf_hold         "Loop unity-gain frequency"       "hold network, 20 MS/s"
    ron_boot         "Bootstrapped switch Ron"         "over the input range"
    ron_boot_spread  "Bootstrapped switch Ron spread"  "over the input range"
    stress           "Bootstrap device stress"         "VDD 1.9 V, any terminal pair"
    fwd_bias         "Junction forward bias"           "VDD 1.9 V, running"
    power_up_valid   "Samples to valid after reset"    "2 us supply ramp, 20 MS/s"
    power_up_fwd     "Junction forward bias, ramp"     "2 us supply ramp"
    por_rise         "Power-on threshold, rising"      "slow supply ramp"
    por_hyst         "Power-on hysteresis"             "slow supply ramp, up and down"
    speed_settle     "Samples to valid after SPEED"    "CLK 5 MHz, either edge"
    clock_step       "Samples lost at CLK 5 to 20 MHz" "SPEED high"
    nonoverlap_min   "Phase non-overlap, shorter way"  "P1 to P2 and back, 50 % crossings"
    p1e_lead         "P1E lead on P1"                  "50 % crossings"
    model_sfdr_20m   "SFDR, 20 MS/s, model"            "64 samples, noise off, tt"
    model_sndr_20m   "SNDR, 20 MS/s, model"            "4096 samples, noise on, tt"
}

lassign $argv mode values_path run target
if {$target eq "" || $mode ni {characteristics results}} {
    fail "usage: datasheet_tables.tcl characteristics|results VALUES_CSV RUN FILE"
}
if {[catch {open $values_path} in]} {fail "can't read $values_path"}
set lines [split [string trim [read $in]] "\n"]
close $in
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {fail "$values_path: unexpected header '[lindex $lines 0]'"}

set values [dict create]
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value unit netlist
    if {![string is double -strict $value]} {fail "$values_path: '$value' for $row at $where is not a number"}
    dict lappend values $row [list $where $value $unit]
}

proc number {value} {
    if {$value == round($value) && abs($value) < 1e6} {return [expr {round($value)}]}
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

proc read_text {path} {
    if {[catch {open $path} in]} {fail "can't read $path"}
    set text [read $in]
    close $in
    return $text
}

# every [[spec]] of a configuration and the files it includes, in order
proc spec_rows {path} {
    set rows {}
    set current {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows $included]
        } elseif {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {[dict size $current]} {lappend rows $current}
            set current [expr {$table eq "spec" ? [dict create] : {}}]
            set in_spec [expr {$table eq "spec"}]
        } elseif {[regexp {^\[} $line]} {
            if {[dict size $current]} {lappend rows $current}
            set current {}
            set in_spec 0
        } elseif {[info exists in_spec] && $in_spec && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {[dict size $current]} {lappend rows $current}
    return $rows
}

proc replace_block {path begin end table} {
    set text [read_text $path]
    set first [string first [lindex [regexp -inline {^<!-- \w+ generated by \S+} $begin] 0] $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {fail "$path has no generated block to replace"}
    set text "[string range $text 0 [expr {$first - 1}]]$begin\n[join $table "\n"]\n[string range $text $last end]"
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

if {$mode eq "characteristics"} {
    set table [list "| parameter | conditions | min | typ | max | unit |" "|---|---|---|---|---|---|"]
    foreach {row parameter conditions} $rows {
        if {![dict exists $values $row]} {fail "$values_path has no figure for row $row"}
        set all {}
        set typical {}
        set unit ""
        foreach entry [dict get $values $row] {
            lassign $entry where value unit
            lappend all $value
            if {[regexp {^tt\M} $where]} {lappend typical $value}
        }
        set low [number [tcl::mathfunc::min {*}$all]]
        set high [number [tcl::mathfunc::max {*}$all]]
        set typ [expr {[llength $typical] ? [number [lindex [lsort -real $typical] end]] : ""}]
        if {[llength $all] == 1} {lassign [list "" [number [lindex $all 0]] ""] low typ high}
        lappend table "| $parameter | $conditions | $low | $typ | $high | $unit |"
    }
    replace_block $target "<!-- characteristics generated by tools/datasheet_tables.tcl from $run: do not edit by hand -->" \
        "<!-- end of generated characteristics -->" $table
    exit 0
}

set pending {}
foreach line [split [read_text signoff/pending] "\n"] {
    if {[regexp {^boxhold:spec:(\w+)\s} $line -> row]} {lappend pending $row}
}
set table [list "| row | limit | worst (where) | best | status |" "|---|---|---|---|---|"]
foreach spec [spec_rows signoff/boxhold.toml] {
    set row [dict get $spec name]
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set limits {}
    if {[dict exists $spec min]} {lappend limits "at least [dict get $spec min]$unit"}
    if {[dict exists $spec max]} {lappend limits "at most [dict get $spec max]$unit"}
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
    set limit [expr {[llength $limits] ? [join $limits " and "] : "none"}][expr {$stretch ? " (stretch)" : ""}]
    if {![dict exists $values $row]} {
        set status [expr {$row in $pending ? "no figure, listed in signoff/pending" : "**no figure**"}]
        lappend table "| $row | $limit |  |  | $status |"
        continue
    }
    set entries [dict get $values $row]
    # worst is the value nearest the bound that the row holds it to
    set sorted [lsort -real -index 1 $entries]
    if {[dict exists $spec max] || ![dict exists $spec min]} {
        lassign [list [lindex $sorted end] [lindex $sorted 0]] worst best
    } else {
        lassign [list [lindex $sorted 0] [lindex $sorted end]] worst best
    }
    set missed 0
    foreach entry $entries {
        set value [lindex $entry 1]
        if {[dict exists $spec max] && $value > [dict get $spec max]} {set missed 1}
        if {[dict exists $spec min] && $value < [dict get $spec min]} {set missed 1}
    }
    if {$missed} {
        set status [expr {$row in $pending ? "**missed**, listed in signoff/pending" : "**missed**"}]
    } elseif {$stretch && ![llength $limits]} {
        set status "printed"
    } else {
        set status "met"
    }
    set best_text [expr {[llength $entries] > 1 ? "[number [lindex $best 1]] [lindex $best 2]" : ""}]
    set worst_text [string trim "[number [lindex $worst 1]] [lindex $worst 2]"]
    lappend table "| $row | $limit | $worst_text ([lindex $worst 0]) | [string trim $best_text] | $status |"
}
replace_block $target "<!-- results generated by tools/datasheet_tables.tcl from $run: do not edit by hand -->" \
    "<!-- end of generated results -->" $table
