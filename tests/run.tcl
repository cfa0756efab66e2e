#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools spectrum.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

# Run the routine; returns {exit_code figures_dict stderr}.
proc spectrum {record args} {
    global tool cases
    set code [catch {exec tclsh $tool [file join $cases $record] {*}$args 2>@1} output options]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return [list [expr {$code ? 1 : 0}] $figures $output]
}

proc file_text {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc check {name condition detail} {
    global passed failed
    if {$condition} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc near {figures name want tolerance} {
    if {![dict exists $figures $name]} {return 0}
    expr {abs([dict get $figures $name] - $want) <= $tolerance}
}

# A tone with its third harmonic planted 70 dB down: SFDR within 0.1 dB (a factor of 2 in the
# harmonic's amplitude is 6 dB), the spur in the bin that 3 x 31 folds to, gain +1.
lassign [spectrum hd3_70.txt -n 64 -tone 31] code f out
check planted_hd3_sfdr [expr {$code == 0 && [near $f sfdr_db 70.0 0.1]}] $out
check planted_hd3_bin [expr {$code == 0 && [near $f spur_bin 29 0]}] $out
check planted_hd3_level [expr {$code == 0 && [near $f fund_vpk 0.7 0.0007]}] $out
check planted_hd3_gain [expr {$code == 0 && [near $f gain 1.0 0.001]}] $out
check planted_hd3_hold_error [expr {$code == 0 && [near $f hold_error_mv [expr {700 * pow(10, -3.5)}] 0.002]}] $out

# The same record with OUTP and OUTN swapped: the same SFDR, the gain's sign flips.
lassign [spectrum hd3_70_swapped.txt -n 64 -tone 31] code f out
check swapped_sfdr [expr {$code == 0 && [near $f sfdr_db 70.0 0.1]}] $out
check swapped_gain [expr {$code == 0 && [near $f gain -1.0 0.001]}] $out

# The bin list for plots: n/2 lines, the tone at 0 dBc, the planted spur at -70 dBc.
set bins_path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] spectrum_bins_[pid].txt]
lassign [spectrum hd3_70.txt -n 64 -tone 31 -bins $bins_path] code f out
set bin_levels [dict create]
if {$code == 0 && [file exists $bins_path]} {
    foreach line [split [string trim [file_text $bins_path]] "\n"] {dict set bin_levels {*}$line}
    file delete $bins_path
}
check bins_written [expr {[dict size $bin_levels] == 32 && [dict get $bin_levels 31] == 0.0 && abs([dict get $bin_levels 29] + 70.0) < 0.01}] $out

# Two unequal spurs, in both orders: the worse one (66 dB down) is the one read, wherever it is.
foreach {record bin} {spurs_66_at_3.txt 3 spurs_66_at_12.txt 12} {
    lassign [spectrum $record -n 64 -tone 7] code f out
    check "worst_spur_$bin" [expr {$code == 0 && [near $f sfdr_db 66.0 0.1] && [near $f spur_bin $bin 0]}] $out
    check "sndr_two_spurs_$bin" [expr {$code == 0 && [near $f sndr_db [expr {-10 * log10(pow(10, -6.6) + pow(10, -7.2))}] 0.05]}] $out
}

# Known hold errors, +3 and -5 mV in both orders: the larger magnitude (5 mV) is read; a 12 mV
# common-mode step, up or down, reads 12 mV.
foreach record {errors_a.txt errors_b.txt} {
    lassign [spectrum $record -n 16 -tone 7] code f out
    check "hold_error_$record" [expr {$code == 0 && [near $f hold_error_mv 5.0 0.001]}] $out
    check "hold_cm_$record" [expr {$code == 0 && [near $f hold_cm_mv 12.0 0.001]}] $out
}

# The time-domain mode (-tone 0, for a record that is not coherent): the same hold figures, no spectrum.
lassign [spectrum errors_b.txt -n 16 -tone 0] code f out
check time_domain_hold_error [expr {$code == 0 && [near $f hold_error_mv 5.0 0.001] && [near $f hold_cm_mv 12.0 0.001]}] $out
check time_domain_no_spectrum [expr {$code == 0 && ![dict exists $f sfdr_db] && ![dict exists $f gain]}] $out

# Records and calls that must fail, with no figure printed.
foreach {name record args} {
    truncated truncated.txt {-n 64 -tone 31}
    short short.txt {-n 64 -tone 31}
    garbled garbled.txt {-n 64 -tone 31}
    nan nan.txt {-n 64 -tone 31}
    missing_column no_outn.txt {-n 64 -tone 31}
    missing_file no_such_record.txt {-n 64 -tone 31}
    wrong_size hd3_70.txt {-n 128 -tone 31}
    not_coherent hd3_70.txt {-n 64 -tone 32}
    no_tone_given hd3_70.txt {-n 64}
    negative_tone hd3_70.txt {-n 64 -tone -3}
    time_domain_without_input no_vin.txt {-n 16 -tone 0}
} {
    lassign [spectrum $record {*}$args] code f out
    check "refuses_$name" [expr {$code != 0 && [dict size $f] == 0}] "exit $code, printed: $out"
}

# The stress bench's probe generator, on a small tree (tests/cases/probes): two switch instances, one on
# an inner net of the sampler, a clock on an inner net of the top, an NMOS well on an inner node, a PMOS
# n-well on its source, a cap, a continuation line and an inline comment. Each run is on a copy in a
# temporary folder, where the generator writes benches/stress_probes.spi.
proc probes {case args} {
    global root
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "boxhold_probes_[pid]_$case"]
    file delete -force $work
    file copy [file join $root tests cases $case] $work
    set code [catch {exec tclsh [file join $root tools stress_probes.tcl] {*}$args $work 2>@1} output]
    set text ""
    set written [file join $work benches stress_probes.spi]
    if {[file exists $written]} {
        set stream [open $written r]
        set text [read $stream]
        close $stream
    }
    file delete -force $work
    return [list [expr {$code ? 1 : 0}] $output $text]
}
lassign [probes probes] code out text
check probes_count [expr {$code == 0 && [string match "*6 devices, 24 terminal pairs*" $out]}] $out
check probes_inner_nets [expr {[string first {abs(v(xdut.xsamp.xa.g) - v(inp))} $text] >= 0
    && [string first {abs(v(xdut.xsamp.midp) - v(xdut.xsamp.xa.g))} $text] >= 0
    && [string first {abs(v(xdut.xsamp.xa.g) - v(xdut.p1))} $text] >= 0
    && [string first {v(xdut.xsamp.xb.g) - v(xdut.topn)} $text] < 0
    && [string first {abs(v(xdut.topn) - v(xdut.xsamp.xb.g))} $text] >= 0}] "generated: [string range $text 0 400]"
check probes_junctions [expr {[string first {(v(xdut.xsamp.xa.bot) - v(inp)) * win} $text] >= 0
    && [string first {(v(xdut.xsamp.xa.g) - v(xdut.xsamp.xa.ct)) * win} $text] >= 0
    && [string first {(v(xdut.xsamp.xa.ct) - v(xdut.xsamp.xa.ct))} $text] < 0}] "junction lines missing or wrong"
lassign [probes probes -drawn] code out text
check probes_drawn_names [expr {$code == 0 && [string first {v(xdut.xsamp.xa_g)} $text] >= 0
    && [string first {xdut.xsamp.xa.g} $text] < 0
    && [string first {abs(v(xdut.xsamp.midp) - v(xdut.xsamp.xa_g))} $text] >= 0}] "generated: [string range $text 0 400]"
check probes_wells [expr {[regexp {deep_nwell: v\(vdd\) over v\(xdut\.xsamp\.xa_bot\)} $text]
    && [string first {print nwell_v} $text] >= 0}] "well lines missing"
lassign [probes probes_bad] code out text
check probes_refuses_port_mismatch [expr {$code != 0 && $text eq ""}] "exit $code: $out"
set code [catch {exec tclsh [file join $root tools stress_probes.tcl] [file join $root tests cases no_such_tree] 2>@1} out]
check probes_refuses_missing_tree [expr {$code != 0}] $out

proc noise_split {label record args} {
    global root cases
    set code [catch {exec tclsh [file join $root tools noise_split.tcl] $label [file join $cases $record] {*}$args 2>@1} output]
    set lines [list]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {lappend lines $name $value}
    }
    return [list [expr {$code ? 1 : 0}] $lines $output]
}

# Noise split: a transistor, a kit resistor in two parts and a bench resistor, in both orders; each
# device's own terms are summed in power, and the noise-source lines are not counted again.
foreach record {noise_split_known.txt noise_split_reversed.txt} {
    lassign [noise_split hold $record 3] code lines out
    check "noise_split_order_$record" [expr {$code == 0 && [lsort -unique [dict keys $lines]] eq [lsort {hold_xa_xr1_uv hold_xa_xm1_uv hold_rsrc_uv}]
        && [lindex $lines 0] eq "hold_xa_xr1_uv" && [lindex $lines 2] eq "hold_xa_xm1_uv" && [lindex $lines 4] eq "hold_rsrc_uv"}] $out
    check "noise_split_values_$record" [expr {$code == 0 && abs([dict get $lines hold_xa_xr1_uv] - 50.0) < 0.01
        && abs([dict get $lines hold_xa_xm1_uv] - 30.0) < 0.01 && abs([dict get $lines hold_rsrc_uv] - 10.0) < 0.01}] $out
}
lassign [noise_split track noise_split_known.txt 1] code lines out
check noise_split_count [expr {$code == 0 && [dict size $lines] == 1 && [dict exists $lines track_xa_xr1_uv]}] $out
foreach {name record} {
    wrong_total noise_split_wrong_total.txt
    garbled noise_split_garbled.txt
    no_total noise_split_no_total.txt
    missing no_such_noise.txt
} {
    lassign [noise_split hold $record] code lines out
    check "noise_split_refuses_$name" [expr {$code != 0 && [llength $lines] == 0}] "exit $code: $out"
}

# The settling routine (tools/settle.tcl) on records with known misses.
set settle_tool [file join $root tools settle.tcl]
proc settle {args} {
    global settle_tool cases
    set words {}
    foreach word $args {
        lappend words [expr {[string match *.txt $word] ? [file join $cases $word] : $word}]
    }
    set code [catch {exec tclsh $settle_tool {*}$words 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return [list [expr {$code ? 1 : 0}] $figures $output]
}
lassign [settle first_valid settle_at_3.txt 16] code f out
check settle_index [expr {$code == 0 && [near $f first_valid 3 0] && [near $f first_valid_after 12 0]}] $out
check settle_inside_bounds [expr {$code == 0 && [near $f first_valid_error_mv 9.9 0.001] && [near $f first_valid_cm_mv 19.9 0.001]}] $out
foreach record {settle_back_a.txt settle_back_b.txt} {
    lassign [settle step $record 16] code f out
    check "settle_comes_back_$record" [expr {$code == 0 && [near $f step 7 0]}] $out
}
lassign [settle step settle_none.txt 16] code f out
check settle_at_once [expr {$code == 0 && [near $f step 0 0] && [near $f step_after 15 0] && [near $f step_error_mv 4 0.001]}] $out
lassign [settle -after 5 step settle_late.txt 16] code f out
check settle_late_enough [expr {$code == 0 && [near $f step 10 0] && [near $f step_after 5 0]}] $out
lassign [settle -worst worst fall settle_back_a.txt 16 rise settle_at_3.txt 16] code f out
check settle_worst_of_two [expr {$code == 0 && [near $f fall 7 0] && [near $f rise 3 0] && [near $f worst 7 0]}] $out
lassign [settle -worst worst rise settle_at_3.txt 16 fall settle_back_b.txt 16] code f out
check settle_worst_other_order [expr {$code == 0 && [near $f worst 7 0]}] $out
lassign [settle -error 20 -cm 30 step settle_back_a.txt 16] code f out
check settle_other_bounds [expr {$code == 0 && [near $f step 1 0]}] $out
foreach {name arguments} {
    too_few_after {step settle_late.txt 16}
    never {step settle_never.txt 16}
    short {step settle_short.txt 16}
    garbled {step settle_garbled.txt 16}
    missing {step no_such_record.txt 16}
    no_vin {step no_vin.txt 16}
    wrong_count {step settle_at_3.txt 20}
    one_bad_of_two {-worst worst rise settle_at_3.txt 16 fall settle_never.txt 16}
    no_count {step settle_at_3.txt}
    bad_option {-after 0 step settle_at_3.txt 16}
} {
    lassign [settle {*}$arguments] code f out
    check "settle_refuses_$name" [expr {$code != 0 && [dict size $f] == 0}] "exit $code, printed: $out"
}

# power_up saves only the nodes it reads: every node of the stress probes must be among them.
set saved {}
foreach file {power_up.spi stress_saves.spi} {
    foreach {line words} [regexp -all -inline -line {^save\s+(.*)$} [file_text [file join $root benches $file]]] {
        lappend saved {*}[string tolower $words]
    }
}
set unsaved {}
foreach {match node} [regexp -all -inline {v\(([^)]+)\)} [file_text [file join $root benches stress_probes.spi]]] {
    if {[string tolower $node] ni $saved} {lappend unsaved $node}
}
check power_up_saves_probe_nodes [expr {[llength $saved] && ![llength $unsaved]}] "not saved: [lsort -unique $unsaved]"

# The controller's command scripts read their logs strictly: each figure once, the run at its end, no
# simulator or timer error, and the router's count equal to its report. Anything else fails with no figure.
proc figures_of {script args} {
    global root cases
    set words {}
    foreach word $args {
        lappend words [expr {[string match *.txt $word] ? [file join $cases $word] : $word}]
    }
    set code [catch {exec tclsh [file join $root {*}$script] {*}$words 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return [list [expr {$code ? 1 : 0}] $figures $output]
}
lassign [figures_of {tools ctl_sim.tcl} -read ctl_bench_log.txt ctl_reset_log.txt] code f out
check ctl_sim_reads [expr {$code == 0 && [dict size $f] == 3 && [near $f failures 0 0] && [near $f checks 6490 0]
    && [near $f reset_unknown 0 0]}] $out
lassign [figures_of {tools ctl_sim.tcl} -read ctl_bench_log_failing.txt ctl_reset_log.txt] code f out
check ctl_sim_passes_failures_on [expr {$code == 0 && [near $f failures 55 0] && [near $f checks 6278 0]}] $out
foreach {name bench reset} {
    fatal ctl_bench_log_fatal.txt ctl_reset_log.txt
    unfinished ctl_bench_log_unfinished.txt ctl_reset_log.txt
    twice ctl_bench_log_twice.txt ctl_reset_log.txt
    garbled ctl_bench_log_garbled.txt ctl_reset_log.txt
    no_checks ctl_bench_log_no_checks.txt ctl_reset_log.txt
    vvp_error ctl_bench_log.txt ctl_reset_log_vvp_error.txt
    reset_without_figure ctl_bench_log.txt ctl_bench_log.txt
    missing_log ctl_bench_log.txt no_such_log.txt
} {
    lassign [figures_of {tools ctl_sim.tcl} -read $bench $reset] code f out
    check "ctl_sim_refuses_$name" [expr {$code != 0 && [dict size $f] == 0}] "exit $code, printed: $out"
}
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "boxhold_ctl_sim_[pid]"]
lassign [figures_of {tools ctl_sim.tcl} -model [file join $cases no_such_model.sv] $work] code f out
check ctl_sim_refuses_missing_model [expr {$code != 0 && [dict size $f] == 0}] "exit $code, printed: $out"
lassign [figures_of {tools ctl_sim.tcl} -params [file join $cases no_such_params.txt] $work] code f out
check ctl_sim_refuses_missing_params [expr {$code != 0 && [dict size $f] == 0}] "exit $code, printed: $out"
file delete -force $work

lassign [figures_of {flow run.tcl} -read ctl_route_log.txt ctl_route_report_clean.txt ctl_sta_slow.txt ctl_sta_fast.txt] code f out
check ctl_flow_reads [expr {$code == 0 && [near $f route_violations 0 0] && [near $f setup_slack_ns 37.2236 1e-6]
    && [near $f hold_slack_ns 0.1788 1e-6] && [near $f slow_hold_slack_ns 0.8379 1e-6]}] $out
lassign [figures_of {flow run.tcl} -read ctl_route_log_two.txt ctl_route_report_two.txt ctl_sta_fast_negative.txt ctl_sta_slow.txt] code f out
check ctl_flow_passes_misses_on [expr {$code == 0 && [near $f route_violations 2 0] && [near $f hold_slack_ns -0.042 1e-6]}] $out
foreach {name route report slow fast} {
    count_not_report ctl_route_log_two.txt ctl_route_report_clean.txt ctl_sta_slow.txt ctl_sta_fast.txt
    report_not_count ctl_route_log.txt ctl_route_report_two.txt ctl_sta_slow.txt ctl_sta_fast.txt
    no_count ctl_route_log_no_count.txt ctl_route_report_clean.txt ctl_sta_slow.txt ctl_sta_fast.txt
    no_report ctl_route_log.txt no_such_report.txt ctl_sta_slow.txt ctl_sta_fast.txt
    sta_error ctl_route_log.txt ctl_route_report_clean.txt ctl_sta_slow.txt ctl_sta_error.txt
    no_hold ctl_route_log.txt ctl_route_report_clean.txt ctl_sta_no_hold.txt ctl_sta_fast.txt
    missing_corner ctl_route_log.txt ctl_route_report_clean.txt ctl_sta_slow.txt no_such_log.txt
} {
    lassign [figures_of {flow run.tcl} -read $route $report $slow $fast] code f out
    check "ctl_flow_refuses_$name" [expr {$code != 0 && [dict size $f] == 0}] "exit $code, printed: $out"
}

# The datasheet's tables: a value that is not a number, a foreign header, a missing generated block or a
# missing row each fail and leave the file as it was.
proc tables {args} {
    global root
    set code [catch {exec tclsh [file join $root tools datasheet_tables.tcl] {*}$args 2>@1} output]
    return [list [expr {$code ? 1 : 0}] $output]
}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_[pid].md]
foreach {name values target} {
    garbled values_garbled.csv datasheet_no_block.md
    header values_header.csv datasheet_no_block.md
    no_block values_small.csv datasheet_no_block.md
    no_row values_small.csv datasheet_block.md
} {
    file copy -force [file join $cases $target] $scratch
    lassign [tables characteristics [file join $cases $values] "test" $scratch] code out
    check "tables_refuse_$name" [expr {$code != 0 && [file_text $scratch] eq [file_text [file join $cases $target]]}] "exit $code: $out"
}
file delete $scratch

# The model (model/boxhold_model.sv) on its tone bench, 64 samples at 31/64 fs, with parameter files from
# tests/cases; returns {exit_code figures output}, the figures from the spectrum of the held record.
proc model_run {params} {
    global root cases
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "boxhold_model_[pid]"]
    file delete -force $work
    file mkdir $work
    set record [file join $work held.txt]
    set sources [list [file join $root model boxhold_model.sv] [file join $root model model_tb.sv]]
    set code [catch {
        exec iverilog -g2012 -o [file join $work tb.vvp] "-DPARAMS=\"[file join $cases $params]\"" "-DRECORD=\"$record\"" {*}$sources 2>@1
        exec vvp -n [file join $work tb.vvp] 2>@1
    } output]
    set figures [dict create]
    if {!$code && [file exists $record]} {
        catch {exec tclsh [file join $root tools spectrum.tcl] $record -n 64 -tone 31 2>@1} spectrum
        foreach line [split $spectrum "\n"] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
        }
    }
    set written [file exists $record]
    file delete -force $work
    return [list [expr {$code ? 1 : 0}] $figures $output $written]
}

# Flat tables: nothing bends the transfer, so the spurs are the arithmetic's.
lassign [model_run model_flat.txt] code f out
check model_flat_sfdr [expr {$code == 0 && [dict exists $f sfdr_db] && [dict get $f sfdr_db] > 100}] "$out $f"

# Ron = R0 (1 + a u^2) on each side: the track lag 2 (Rs + Ron) Cs du/dt carries 2 Cs R0 a u^2 du/dt, whose
# third harmonic makes HD3 = Cs R0 a A^2 w / 16 for a differential amplitude A at w, in bin 29.
set hd3 [expr {3e-12 * 20.0 * 4.0 * 0.7 * 0.7 * 2 * acos(-1) * 20e6 * 31 / 64.0 / 16}]
lassign [model_run model_cubic_ron.txt] code f out
check model_cubic_ron_hd3 [expr {$code == 0 && [near $f sfdr_db [expr {-20 * log10($hd3)}] 1.0]}] "expected [expr {-20 * log10($hd3)}] dB: $f"
check model_cubic_ron_bin [expr {$code == 0 && [near $f spur_bin 29 0]}] $f

# Parameter files that must stop the model with a message naming the fault, and leave no record.
foreach {name params message} {
    no_table model_no_transfer.txt {gives no table transfer}
    short_table model_short_ron.txt {table ron has 2 of its 3 rows}
    garbled_row model_garbled_pedestal.txt {table pedestal has 1 of its 2 rows, then '1 O'}
    no_scalar model_no_sr.txt {gives no scalar sr}
    no_file model_no_such_file.txt {cannot open the parameter file}
} {
    lassign [model_run $params] code f out written
    check "model_refuses_$name" [expr {$code != 0 && !$written && [string first $message $out] >= 0}] "exit $code: $out"
}

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
