#!/usr/bin/env tclsh
# usage: tclsh tools/stress_probes.tcl ?-drawn? ?ROOT?
# -drawn names the nets inside the sampler as its extraction does (xsamp.xbsp_g for xsamp.xbsp.g)

set root [file dirname [file dirname [file normalize [info script]]]]
set drawn 0
if {[lindex $argv 0] eq "-drawn"} {
    set drawn 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 1 || [string match -* [lindex $argv 0]]} {
    puts stderr "stress_probes: usage: stress_probes.tcl ?-drawn? ?ROOT?"
    exit 1
}
if {[llength $argv] == 1} {set root [file normalize [lindex $argv 0]]}

proc fail {message} {
    puts stderr "stress_probes: $message"
    exit 1
}

# The logical lines of a SPICE file: comments and inline '$' comments dropped, '+' lines joined.
proc spice_lines {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set lines {}
    foreach raw [split $text "\n"] {
        regsub {\s\$.*$} $raw {} raw
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {fail "$path starts with a continuation line"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# subckt name -> {ports elements}, each element {name nodes model}
proc read_subckts {path} {
    set found [dict create]
    set current ""
    foreach line [spice_lines $path] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                lappend ports $word
            }
            dict set found $current [list $ports {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} break
                lappend plain $word
            }
            set element [list $first [lrange $plain 0 end-1] [lindex $plain end]]
            dict set found $current [list [lindex [dict get $found $current] 0] \
                [concat [lindex [dict get $found $current] 1] [list $element]]]
        }
    }
    return $found
}

# The net that node has inside an instance at path, whose ports map to the parent's nets.
proc net {path portmap node} {
    if {$node in {0 gnd}} {return 0}
    if {[dict exists $portmap $node]} {return [dict get $portmap $node]}
    if {[string index $path end] in {. _}} {return "$path$node"}
    return "$path.$node"
}

# The port map of an instance: each port of its subckt -> the net of the parent (at parentpath) that
# the instance's node there names.
proc instance_map {ports nodes parentpath parentmap} {
    if {[llength $ports] != [llength $nodes]} {fail "an instance under $parentpath has [llength $nodes] nodes for [llength $ports] ports"}
    set map [dict create]
    foreach port $ports node $nodes {dict set map $port [net $parentpath $parentmap $node]}
    return $map
}

set bench [file join $root benches stress.sp]
set dut ""
foreach line [spice_lines $bench] {
    set words [string tolower [regexp -all -inline {\S+} $line]]
    if {[lindex $words 0] eq "xdut" && [lindex $words end] eq "boxhold"} {set dut $words}
}
if {$dut eq ""} {fail "$bench has no line 'Xdut ... boxhold'"}

set cells [dict merge \
    [read_subckts [file join $root blocks boxhold.spice]] \
    [read_subckts [file join $root blocks sampler.spice]] \
    [read_subckts [file join $root blocks bootswitch.spice]]]
foreach needed {boxhold sampler bootswitch} {
    if {![dict exists $cells $needed]} {fail "no .subckt $needed"}
}

# The bench's nets are the top's port map; then down through xsamp to each bootswitch.
set topmap [dict create]
foreach port [lindex [dict get $cells boxhold] 0] node [lrange $dut 1 end-1] {dict set topmap $port $node}
set devices {}
set wells [dict create]
foreach top [lindex [dict get $cells boxhold] 1] {
    lassign $top name nodes model
    if {$model ne "sampler"} continue
    set sampmap [instance_map [lindex [dict get $cells sampler] 0] $nodes xdut $topmap]
    foreach inner [lindex [dict get $cells sampler] 1] {
        lassign $inner sname snodes smodel
        if {$smodel ne "bootswitch"} continue
        set path [expr {$drawn ? "xdut.$name.${sname}_" : "xdut.$name.$sname."}]
        set switchmap [instance_map [lindex [dict get $cells bootswitch] 0] $snodes "xdut.$name" $sampmap]
        foreach device [lindex [dict get $cells bootswitch] 1] {
            lassign $device dname dnodes dmodel
            set terminals {}
            foreach node $dnodes {lappend terminals [net $path $switchmap $node]}
            lappend devices [list "$sname.$dname" $dmodel $terminals]

            # wells that are no terminal: a p-well off VSS sits in a deep n-well at VDD, an n-well off
            # VDD meets the substrate
            set supply [dict get $switchmap vdd]
            set ground [dict get $switchmap vss]
            set bulk [lindex $terminals 3]
            if {[regexp {nfet} $dmodel] && $bulk ne $ground} {
                dict set wells "$supply $bulk" [list deep_nwell $supply $bulk]
            } elseif {[regexp {pfet} $dmodel] && $bulk ne $supply} {
                dict set wells "$bulk $ground" [list nwell $bulk $ground]
            }
        }
    }
}
if {![llength $devices]} {fail "found no bootswitch device under the top"}

proc v {net} {expr {$net eq "0" ? "0" : "v($net)"}}

set out [open [file join $root benches stress_probes.spi] w]
puts $out "* generated by tools/stress_probes.tcl[expr {$drawn ? { -drawn} : {}}] from the stress bench, the top, the sampler and the"
puts $out "* bootswitch; run it again after any change to them"
puts $out "let win = time gt t_a"
set count 0
foreach device $devices {
    lassign $device label model terminals
    set id [string map {. _} $label]
    set pairs {}
    for {set i 0} {$i < [llength $terminals]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $terminals]} {incr j} {
            set a [lindex $terminals $i]
            set b [lindex $terminals $j]
            if {$a ne $b} {lappend pairs [list $a $b]}
        }
    }
    puts $out "* $label ($model): [join $terminals { }]"
    puts $out "let pair_v = 0"
    foreach pair $pairs {
        lassign $pair a b
        puts $out "let one = vecmax(abs([v $a] - [v $b]) * win)"
        puts $out "let pair_v = (pair_v + one + abs(pair_v - one)) / 2"
        incr count
    }
    set junctions {}
    if {[regexp {nfet} $model]} {
        lassign $terminals d g s b
        set junctions [list [list $b $s] [list $b $d]]
    } elseif {[regexp {pfet} $model]} {
        lassign $terminals d g s b
        set junctions [list [list $s $b] [list $d $b]]
    }
    puts $out "let jf_v = -10"
    foreach junction $junctions {
        lassign $junction anode cathode
        if {$anode eq $cathode} continue
        puts $out "let one = vecmax(([v $anode] - [v $cathode]) * win + (win - 1) * 10)"
        puts $out "let jf_v = (jf_v + one + abs(jf_v - one)) / 2"
    }
    puts $out "let stress_$id = pair_v"
    puts $out "let junction_$id = jf_v"
    puts $out "print stress_$id junction_$id"
    puts $out "let max_v = (max_v + pair_v + abs(max_v - pair_v)) / 2"
    puts $out "let fwd_v = (fwd_v + jf_v + abs(fwd_v - jf_v)) / 2"
}
puts $out "* well junctions: deep n-well over p-well folded into max_v, n-well over substrate printed as nwell_v"
puts $out "let nwell_v = 0"
dict for {key well} $wells {
    lassign $well kind cathode anode
    puts $out "* $kind: [v $cathode] over [v $anode]"
    puts $out "let one = vecmax(([v $cathode] - [v $anode]) * win)"
    if {$kind eq "nwell"} {
        puts $out "let nwell_v = (nwell_v + one + abs(nwell_v - one)) / 2"
    } else {
        puts $out "let max_v = (max_v + one + abs(max_v - one)) / 2"
    }
    puts $out "let one = vecmax(([v $anode] - [v $cathode]) * win + (win - 1) * 10)"
    puts $out "let fwd_v = (fwd_v + one + abs(fwd_v - one)) / 2"
}
puts $out "print nwell_v"
close $out

# the nodes that the probes read, for a bench that saves no others
set nodes [dict create]
foreach device $devices {
    foreach terminal [lindex $device 2] {if {$terminal ne "0"} {dict set nodes $terminal 1}}
}
dict for {key well} $wells {
    foreach terminal [lrange $well 1 2] {if {$terminal ne "0"} {dict set nodes $terminal 1}}
}
set out [open [file join $root benches stress_saves.spi] w]
puts $out "* generated by tools/stress_probes.tcl with stress_probes.spi; run it again after any change"
set line "save"
foreach node [lsort [dict keys $nodes]] {
    if {[string length "$line $node"] > 100} {
        puts $out $line
        set line "save"
    }
    append line " $node"
}
puts $out $line
close $out
puts "stress_probes: [llength $devices] devices, $count terminal pairs, [dict size $wells] wells"
