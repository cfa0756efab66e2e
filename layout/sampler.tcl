set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off
snap internal

# geometry helpers (microns, 5 nm grid)

proc q {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc um {v} {
    return [format "%.3fum" [q $v]]
}

proc at {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from level lo to level hi (0 li, 1 m1 ... 5 m5), centred on x y
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        switch $level {
            0 { square mcon $x $y 0.17; square m1 $x $y 0.29 }
            1 { square via1 $x $y 0.26; sky130::via1_draw }
            2 { square via2 $x $y 0.28; sky130::via2_draw }
            3 { square via3 $x $y 0.32; sky130::via3_draw }
            4 { square via4 $x $y 1.18; sky130::via4_draw; square m4 $x $y 1.6 }
        }
    }
    for {set level [expr {$lo + 1}]} {$level < $hi} {incr level} {
        switch $level {
            3 { square m3 $x $y 0.5 }
            4 { square m4 $x $y 0.5 }
        }
    }
}

# via1 on a contact column, both pads along the column
proc column_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y 0.26
}

proc label_on {text layer x y {size 0.3}} {
    square $layer $x $y $size
    at $x $y $x $y
    label $text c $layer
}

# channel: one horizontal metal3 track a net, joined by metal2 drops

set pitch 0.8
set channel {VSS PONB hb P1 P1E IN OUT bot g ng gd VCMX nx xb XP gd2 XN n1 OUTX md P2 p1n P2B x P1EB ct VDD}
set i 0
foreach net $channel {
    set track($net) [expr {$i * $pitch}]
    incr i
}
set channel_top [expr {($i - 1) * $pitch}]
foreach {alias net} {TPP OUT TPN OUT OUTP OUTX OUTN OUTX INP IN INN IN} {
    set track($alias) $track($net)
}

proc reset_channel {} {
    global span drops
    array unset span
    set drops {}
}

proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    } else {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# metal2 from y to the net's track; two drops of different nets must not overlap
proc drop {net x y {from 1}} {
    global track drops
    set ty $track($net)
    foreach d $drops {
        lassign $d n dx y1 y2
        if {$n ne $net && abs($dx - $x) < 0.42 && min($y, $ty) < $y2 + 0.5 && max($y, $ty) > $y1 - 0.5} {
            error "drop $net at $x clashes with $n at $dx"
        }
    }
    lappend drops [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    if {$from < 2} {
        stack $x $y $from 2
    }
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    stack $x $ty 2 3
    reach $net $x
}

# metal4 riser from a track up or down to y, for plates and bars
proc riser {net x y {width 0.6}} {
    global track
    set ty $track($net)
    stack $x $ty 3 4
    rect m4 [expr {$x - $width / 2}] $ty [expr {$x + $width / 2}] $y
    reach $net $x
}

# Every free track between two drawn ones becomes a shield, tied to rail at x. The bootswitch's logic
# nodes are weak, and a clock edge on the next track pushes them past the rails.
proc shield {rail x} {
    global span track pitch channel_top
    foreach net [array names span] {
        set slot [expr {round($track($net) / $pitch)}]
        set b [lindex $span($net) 1]
        set end($slot) [expr {[info exists end($slot)] ? max($end($slot), $b) : $b}]
    }
    set top $track($rail)
    for {set i 1} {$i < round($channel_top / $pitch)} {incr i} {
        set below [expr {$i - 1}]
        set above [expr {$i + 1}]
        if {[info exists end($i)] || ![info exists end($below)] || ![info exists end($above)]} {
            continue
        }
        set y [expr {$i * $pitch}]
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {max($end($below), $end($above)) + 0.6}] [expr {$y + 0.2}]
        stack $x $y 2 3
        set top [expr {max($top, $y)}]
    }
    rect m2 [expr {$x - 0.13}] $track($rail) [expr {$x + 0.13}] $top
    stack $x $track($rail) 2 3
    reach $rail $x
}

# metal2 from the track of from down to that of net, at the first x from x that clears other nets' drops
proc tie {net from x} {
    global track drops clearance
    set y $track($from)
    set ty $track($net)
    while 1 {
        set ok 1
        foreach d $drops {
            lassign $d n dx y1 y2
            if {$n ne $net && abs($dx - $x) < $clearance && min($y, $ty) < $y2 + 0.5 && max($y, $ty) > $y1 - 0.5} {
                set ok 0
            }
        }
        if {$ok} {
            break
        }
        set x [expr {$x + 0.1}]
    }
    drop $net $x $y 2
    stack $x $y 2 3
    reach $from $x
    return $x
}

proc draw_tracks {{labels 0}} {
    global span track
    foreach net [array names span] {
        lassign $span($net) a b
        set y $track($net)
        rect m3 [expr {$a - 0.3}] [expr {$y - 0.2}] [expr {$b + 0.3}] [expr {$y + 0.2}]
        if {$labels && $net in $::channel} {
            at [expr {$a - 0.2}] $y [expr {$a - 0.2}] $y
            label $net c m3
        }
    }
}

# the generator's cell for a device; the guard ring's metal1 faces the channel
proc device {type W l nf side} {
    set near [expr {$side > 0}]
    return [magic::gencell_makecell sky130::$type w [expr {double($W) / $nf}] l $l nf $nf \
        guard 1 topc 1 botc 1 viagt [expr {100 * $near}] viagb [expr {100 * !$near}]]
}

# half width and half height of a device's guard ring (centre lines)
proc ring {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# first centre at or right of x whose drops (drain, gate, source, bulk) clear those of other nets.
# The clearance is wider than the rules ask, to keep the side coupling between drops low.
proc free_x {x half side y_near nets} {
    global track drops clearance
    while 1 {
        set ok 1
        foreach net $nets dx [list [expr {-$half - 0.6}] 0 [expr {$half + 0.6}] [expr {-$half}]] {
            set ty $track($net)
            foreach d $drops {
                lassign $d n xx y1 y2
                if {$n ne $net && abs($xx - $x - $dx) < $clearance && min($y_near, $ty) < $y2 + 0.5 && max($y_near, $ty) > $y1 - 0.5} {
                    set ok 0
                }
            }
        }
        if {$ok} {
            return $x
        }
        set x [expr {$x + 0.1}]
    }
}

# a row of devices from x, each clear of the drops already drawn; returns the row's right end
# and its depth
proc row {x y_near side devices} {
    global gap
    set depth 0
    foreach {name type W l nf nets} $devices {
        lassign [ring [device $type $W $l $nf $side]] half height
        set x [free_x [expr {$x + $half}] $half $side $y_near $nets]
        mos $name $type $W $l $nf $x $y_near $side $nets
        set x [expr {$x + $half + $gap}]
        set depth [expr {max($depth, 2 * $height)}]
    }
    return [list [expr {$x - $gap}] $depth]
}

# transistors from the kit's generator; side 1 has the channel above the device, -1 below.
# The guard ring's edge nearer the channel lies on y_near; nets are drain gate source bulk. A mirrored
# device has its drains, gate joint and bulk tap on the right.
proc mos {name type W l nf x y_near side nets {mirror 0}} {
    lassign $nets nd ng ns nb
    set w [expr {double($W) / $nf}]
    set cell [device $type $W $l $nf $side]
    lassign [ring $cell] ring_x ring_y
    set y [expr {$y_near - $side * $ring_y}]
    set m [expr {$mirror ? -1 : 1}]

    at $x $y $x $y
    if {$mirror} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $name

    # finger geometry as the generator draws it
    set half [expr {$nf > 1 ? max($l, 0.185) / 2.0 : $l / 2.0}]
    set p [expr {2 * $half + 0.29}]
    set gate_to_contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set gy [expr {$w / 2.0 + $gate_to_contact}]

    # gate straps on both sides, joined over the left side of the ring
    set gx2 [expr {$x + $m * (($nf - 1) * $p / 2.0 + 0.145)}]
    set near_y [expr {$y + $side * $gy}]
    set far_y [expr {$y - $side * $gy}]
    set lx [expr {$x - $m * $ring_x}]
    foreach sy [list $near_y $far_y] {
        rect m1 [expr {$lx - $m * 0.07}] [expr {$sy - 0.115}] $gx2 [expr {$sy + 0.115}]
    }
    rect m1 [expr {$lx - 0.07}] [expr {$far_y - 0.115}] [expr {$lx + 0.07}] [expr {$near_y + 0.115}]
    drop $ng $x $near_y

    # drains (even columns) to the left, sources (odd columns) to the right
    set height [expr {$nf > 1 ? min(0.36 + ($w - 1.0) / 4.0, 1.0) : 0.36}]
    if {$nf > 1} {
        set yd [expr {$y - $side * $w / 4.0}]
        set ys [expr {$y + $side * $w / 4.0}]
    } else {
        set yd [expr {$y - $side * 0.05}]
        set ys $yd
    }
    set xd [expr {$x - $m * ($ring_x + 0.6)}]
    set xs [expr {$x + $m * ($ring_x + 0.6)}]
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + $m * ($j - $nf / 2.0) * $p}]
        column_via $cx [expr {$j % 2 == 0 ? $yd : $ys}]
    }
    set last_d [expr {$x + $m * (2 * ($nf / 2) - $nf / 2.0) * $p}]
    set first_s [expr {$x + $m * (1 - $nf / 2.0) * $p}]
    rect m2 [expr {$xd - $m * 0.13}] [expr {$yd - $height / 2}] [expr {$last_d + $m * 0.13}] [expr {$yd + $height / 2}]
    rect m2 [expr {$first_s - $m * 0.13}] [expr {$ys - $height / 2}] [expr {$xs + $m * 0.13}] [expr {$ys + $height / 2}]
    drop $nd $xd $yd 2
    drop $ns $xs $ys 2

    # bulk from the near corner of the guard ring
    drop $nb [expr {$x - $m * $ring_x}] [expr {$y + $side * $ring_y}]
}

# deep n-well around a box of isolated devices, its ring tied to VDD from the channel side
proc deep_well {x1 y1 x2 y2 side} {
    at $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    set ry [expr {$side > 0 ? $y2 + 0.03 : $y1 - 0.03}]
    set rx [expr {$x1 + 0.6}]
    drop VDD $rx $ry 0
}

# MIM capacitor from the kit's generator, placed by the centre of its capm plate;
# mirrored units have their bottom-plate contact on the left
proc mim {name size x y {mirror 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    if {$mirror} {
        at [expr {$x - 0.73}] $y [expr {$x - 0.73}] $y
        getcell $cell h child 0 0
    } else {
        at [expr {$x + 0.73}] $y [expr {$x + 0.73}] $y
        getcell $cell child 0 0
    }
    identify $name
    set h [expr {$size / 2.0}]
    set sign [expr {$mirror ? -1 : 1}]
    # top plate metal4 half size, bottom-plate strip centre, metal3 half extents
    return [list [expr {$h - 0.195}] [expr {$x + $sign * ($h + 1.4)}] [expr {$h + 0.2}]]
}

# bootswitch

cellname create bootswitch
load bootswitch
reset_channel

set nrow -1.0
set prow [expr {$channel_top + 1.0}]
set gap 2.0
set clearance 1.4

# power-on hold first, the PMOS in an n-well of its own at bot
lassign [row 2.0 $nrow 1 {
    XMHL  sky130_fd_pr__pfet_01v8_lvt 0.42 1    1 {VSS VDD bot bot}
    XMHG  sky130_fd_pr__nfet_01v8_lvt 1    0.5  1 {gd PONB VSS VSS}
    XMHB  sky130_fd_pr__nfet_01v8_lvt 12   0.15 2 {bot PONB hb VSS}
    XMHM  sky130_fd_pr__nfet_01v8_lvt 12   0.15 2 {hb md VSS VSS}
}] x

# substrate NMOS, bulk at VSS. The devices gated by P1 come last, right of every logic node's drop,
# so no drop of a logic node crosses the P1 track.
lassign [row [expr {$x + $gap}] $nrow 1 {
    XM18  sky130_fd_pr__nfet_01v8_lvt 1    0.5  1 {x md nx VSS}
    XM19  sky130_fd_pr__nfet_01v8_lvt 4    0.5  1 {nx p1n VSS VSS}
    XMNX  sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 {xb x VSS VSS}
    XM20  sky130_fd_pr__nfet_01v8_lvt 0.42 0.5  1 {gd xb VSS VSS}
    XM10  sky130_fd_pr__nfet_01v8     1    0.15 1 {gd p1n gd2 VSS}
    XM11  sky130_fd_pr__nfet_01v8     4    0.15 1 {gd2 md bot VSS}
    XMD   sky130_fd_pr__nfet_01v8     12   0.15 2 {bot md VSS VSS}
    XM16  sky130_fd_pr__nfet_01v8     3    0.5  1 {md gd n1 VSS}
}] x
lassign [row [expr {$x + $gap}] $nrow 1 {
    XM14  sky130_fd_pr__nfet_01v8     1    0.15 1 {n1 P1 VSS VSS}
    XMNI  sky130_fd_pr__nfet_01v8     0.5  0.15 1 {p1n P1 VSS VSS}
    XM9   sky130_fd_pr__nfet_01v8_lvt 0.42 0.5  1 {ng P1 bot VSS}
}] x

# the cascode in its own p-well at gd
set margin 1.8
set left [expr {$x + 2.0}]
lassign [row [expr {$left + $margin}] $nrow 1 {
    XM7   sky130_fd_pr__nfet_01v8_lvt 8    0.5  2 {g VDD gd gd}
}] x depth
deep_well $left [expr {$nrow - $depth - $margin}] [expr {$x + $margin}] [expr {$nrow + $margin}] 1

# main switch and well lift in one p-well at bot
set left [expr {$x + $margin + 6.5}]
lassign [row [expr {$left + $margin}] $nrow 1 {
    XMB   sky130_fd_pr__nfet_01v8_lvt 0.42 0.5  1 {bot g IN bot}
    XMS   sky130_fd_pr__nfet_01v8_lvt 36   0.15 6 {IN g OUT bot}
}] x depth
deep_well $left [expr {$nrow - $depth - $margin}] [expr {$x + $margin}] [expr {$nrow + $margin}] 1
set right [expr {$x + $margin + 1.0}]

# PMOS, n-wells at VDD, the two on P1 clear of the logic nodes' tracks, then the four on ct.
# The two on P1 take it from a short track of their own under VDD (the sampler's P1EB track
# outside this cell), tied down to P1 beside them. Drops from them to the P1 track would run
# along the inverter's p1n drop.
set track(P1top) $track(P1EB)
lassign [row 2.0 $prow -1 {
    XMP18 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 {x p1n VDD VDD}
    XMP19 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 {x md VDD VDD}
    XMPX  sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 {xb x VDD VDD}
    XMP12 sky130_fd_pr__pfet_01v8     2    0.15 1 {ng x VDD VDD}
    XMP15 sky130_fd_pr__pfet_01v8_lvt 10   0.35 2 {md gd VDD VDD}
}] x
set logic_end 0
foreach net {nx xb gd2 n1 md x} {
    set logic_end [expr {max($logic_end, [lindex $span($net) 1])}]
}
lassign [row [expr {max($x + $gap, $logic_end + 1.5)}] $prow -1 {
    XMP13 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 {md P1top VDD VDD}
    XMPI  sky130_fd_pr__pfet_01v8_lvt 2    0.35 1 {p1n P1top VDD VDD}
}] x
set x [tie P1 P1top [expr {$x + 0.6}]]
row [expr {$x + $gap}] $prow -1 {
    XMP12b sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 {ng g ct ct}
    XMP21 sky130_fd_pr__pfet_01v8_lvt 2    0.35 1 {bot ct ct ct}
    XMPRE sky130_fd_pr__pfet_01v8_lvt 8    0.35 1 {VDD g ct ct}
    XMT   sky130_fd_pr__pfet_01v8_lvt 16   0.35 4 {g ng ct ct}
}

# bootstrap capacitors, ct on capm, and the loads on p1n, x and ct
set cap_y [expr {$prow + 7.0 + 10.2}]
foreach {name cx} [list XCB1 [expr {$right - 36.0}] XCB2 [expr {$right - 12.0}]] {
    lassign [mim $name 20 $cx $cap_y] top strip bottom
    riser ct $cx [expr {$cap_y - $top + 0.5}]
    riser bot $strip [expr {$cap_y - $top + 0.5}] 0.48
}
lassign [mim XCI 3.1 4.0 [expr {$prow + 9.0}]] top strip bottom
riser p1n 4.0 [expr {$prow + 9.0}]
riser VSS $strip [expr {$prow + 9.0}] 0.48
foreach {name size cx net plate} {XCX 2.5 10.0 x VSS XCV 4.0 17.0 ct VDD} {
    lassign [mim $name $size $cx [expr {$prow + 9.0}]] top strip bottom
    riser $net $cx [expr {$prow + 9.0}]
    riser $plate $strip [expr {$prow + 9.0}] 0.48
}

foreach net {VDD VSS P1 PONB IN OUT} {
    reach $net $right
}
shield VSS 0.0
draw_tracks 1
set boot_width $right

# sampler

cellname create sampler
load sampler
reset_channel

# bootswitches mirrored about the centre line, inputs outside
set edge 68.0
at [expr {-$edge - $boot_width}] 0 [expr {-$edge - $boot_width}] 0
getcell bootswitch child 0 0
identify XBSP
at [expr {$edge + $boot_width}] 0 [expr {$edge + $boot_width}] 0
getcell bootswitch h child 0 0
identify XBSN

# bottom-plate switches in one p-well at VCMX, the N side drawn as the mirror of the P side; the switch
# across XP and XN is two mirrored halves
set spacing 9.0
foreach {name x W nf nets mirror} [list \
        XMBP [expr {-1.5 * $spacing}] 80 8 {XP P1E VCMX VCMX} 0 \
        XMBXa [expr {-0.5 * $spacing}] 40 4 {XP P1E XN VCMX} 0 \
        XMBXb [expr {0.5 * $spacing}] 40 4 {XN P1E XP VCMX} 1 \
        XMBN [expr {1.5 * $spacing}] 80 8 {XN P1E VCMX VCMX} 1] {
    mos $name sky130_fd_pr__nfet_01v8_lvt $W 0.25 $nf $x $nrow 1 $nets $mirror
}
lassign [ring [device sky130_fd_pr__nfet_01v8_lvt 80 0.25 8 1]] half height
set depth [expr {2 * $height}]
deep_well [expr {-1.5 * $spacing - $half - $margin}] [expr {$nrow - $depth - $margin}] \
    [expr {1.5 * $spacing + $half + $margin}] [expr {$nrow + $margin}] 1

# flip switches, the N side mirrored
set flip 22.0
mos XMFPN sky130_fd_pr__nfet_01v8_lvt 48 0.5 4 [expr {-$flip}] $nrow 1 {TPP P2 OUTP VSS}
mos XMFNN sky130_fd_pr__nfet_01v8_lvt 48 0.5 4 $flip $nrow 1 {TPN P2 OUTN VSS} 1
mos XMFPP sky130_fd_pr__pfet_01v8_lvt 112 0.35 8 [expr {-$flip - 8.0}] $prow -1 {TPP P2B OUTP VDD}
mos XMFNP sky130_fd_pr__pfet_01v8_lvt 112 0.35 8 [expr {$flip + 8.0}] $prow -1 {TPN P2B OUTN VDD} 1

# kick capacitors, P1EB on capm
set kick_x 14.0
set kick_y [expr {$prow + 6.0}]
foreach {name x mirror tp} [list XCKP [expr {-$kick_x}] 0 TPP XCKN $kick_x 1 TPN] {
    lassign [mim $name 5 $x $kick_y $mirror] top strip bottom
    riser P1EB $x [expr {$kick_y - $top + 0.5}]
    riser $tp $strip [expr {$kick_y - $bottom + 0.7}] 0.48
}

# sampling array: 3 x 4 core in common centroid (A on XP/TPP, B on XN/TPN), a ring of dummies.
# A units reach the lanes on their left, B units (mirrored) those on their right; capm (c0) goes
# to the metal4 lanes, the metal3 plate (c1) to the metal3 lanes beneath them.
set pattern {ABAB BBAA ABAB}
set px 22.33
set py 17.26
set lane 1.0
set lane_offset [expr {9.49 + 0.45 + $lane / 2}]
set bar_tpn 36.0
set bar_tpp 37.5
set bar_xn 40.5
set bar_xp 44.2
set y0 [expr {47.2 + 8.03}]
set count(A) 0
set count(B) 0
set count(D) 0
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {($c - 2.5) * $px}]
        set y [expr {$y0 + $r * $py}]
        if {$r == 0 || $r == 4 || $c == 0 || $c == 5} {
            set kind D
        } else {
            set kind [string index [lindex $pattern [expr {$r - 1}]] [expr {$c - 1}]]
        }
        incr count($kind)
        switch $kind {
            A {
                mim XCSP$count(A) 15.66 $x $y
                set lx [expr {$x - $lane_offset}]
                rect m4 [expr {$lx - $lane / 2}] [expr {$y - 1.0}] [expr {$x - 7.0}] [expr {$y + 1.0}]
                rect m3 [expr {$lx - $lane / 2}] [expr {$y - 1.0}] [expr {$x - 7.5}] [expr {$y + 1.0}]
                lappend lanes(P) $lx
                set lane_top(P,$lx) [expr {$y + 1.0}]
            }
            B {
                mim XCSN$count(B) 15.66 $x $y 1
                set lx [expr {$x + $lane_offset}]
                rect m4 [expr {$x + 7.0}] [expr {$y - 1.0}] [expr {$lx + $lane / 2}] [expr {$y + 1.0}]
                rect m3 [expr {$x + 7.5}] [expr {$y - 1.0}] [expr {$lx + $lane / 2}] [expr {$y + 1.0}]
                lappend lanes(N) $lx
                set lane_top(N,$lx) [expr {$y + 1.0}]
            }
            D {
                mim XCD$count(D) 15.66 $x $y
                rect m4 [expr {$x + 7.0}] [expr {$y - 2.0}] [expr {$x + 9.47}] [expr {$y + 2.0}]
                stack [expr {$x + 8.44}] $y 4 5
            }
        }
    }
}

# dummy ring tied together on metal5
set ax1 [expr {-2.5 * $px - 8.03}]
set ax2 [expr {2.5 * $px + 9.49}]
set ay1 [expr {$y0 - 8.03}]
set ay2 [expr {$y0 + 4 * $py + 8.03}]
rect m5 $ax1 $ay1 $ax2 [expr {$y0 + 8.03}]
rect m5 $ax1 [expr {$y0 + 4 * $py - 8.03}] $ax2 $ay2
rect m5 $ax1 $ay1 [expr {-2.5 * $px + 9.49}] $ay2
rect m5 [expr {2.5 * $px - 8.03}] $ay1 $ax2 $ay2

# lanes down to the bars: XP, XN on metal5, TPP, TPN on metal2
foreach side {P N} xbar [list $bar_xp $bar_xn] tbar [list $bar_tpp $bar_tpn] shift {0.3 -0.3} {
    set xs [lsort -real -unique $lanes($side)]
    foreach lx $xs {
        rect m4 [expr {$lx - $lane / 2}] $xbar [expr {$lx + $lane / 2}] $lane_top($side,$lx)
        rect m3 [expr {$lx - $lane / 2}] $tbar [expr {$lx + $lane / 2}] $lane_top($side,$lx)
        stack [expr {$lx + $shift}] $xbar 4 5
        stack $lx $tbar 2 3
    }
    rect m5 [expr {[lindex $xs 0] - 1.5}] [expr {$xbar - 1.0}] [expr {[lindex $xs end] + 1.5}] [expr {$xbar + 1.0}]
    rect m2 [expr {[lindex $xs 0] - 0.5}] [expr {$tbar - 0.5}] [expr {[lindex $xs end] + 0.5}] [expr {$tbar + 0.5}]
    set lanes_sorted($side) $xs
}

# bars to the channel: XP, XN from the centre lanes, TPP, TPN from the outer ones
set xp_x [lindex $lanes_sorted(P) [expr {[llength $lanes_sorted(P)] / 2}]]
set xn_x [lindex $lanes_sorted(N) [expr {[llength $lanes_sorted(N)] / 2}]]
riser XP $xp_x $bar_xp $lane
riser XN $xn_x $bar_xn $lane
riser TPP [lindex $lanes_sorted(P) 0] $bar_tpp $lane
stack [lindex $lanes_sorted(P) 0] $bar_tpp 2 4
riser TPN [lindex $lanes_sorted(N) end] $bar_tpn $lane
stack [lindex $lanes_sorted(N) end] $bar_tpn 2 4

# dummies to VSS through the corner units
foreach x [list [expr {-2.5 * $px}] [expr {2.5 * $px}]] {
    riser VSS $x [expr {$y0 - 6.0}]
}

# channel of the sampler between the bootswitches
foreach net {VDD VSS P1 PONB} {
    reach $net [expr {-$edge}]
    reach $net $edge
}
reach TPP [expr {-$edge}]
reach TPN $edge
draw_tracks

# ports in the schematic's order, then the probed top plates
set ports [list VDD 0 $track(VDD) VSS 0 $track(VSS) \
    INP [expr {-$edge - 2.0}] $track(IN) INN [expr {$edge + 2.0}] $track(IN) \
    XP -6.0 $track(XP) XN 6.0 $track(XN) OUTP -21.0 $track(OUTP) OUTN 21.0 $track(OUTN) \
    VCMX -2.0 $track(VCMX) P1 0 $track(P1) P1B [expr {-$edge + 2.0}] [expr {$channel_top + 0.8}] \
    P1E -2.0 $track(P1E) P1EB -2.0 $track(P1EB) P2 -20.0 $track(P2) P2B -20.0 $track(P2B) \
    PONB 0 $track(PONB)]
set index 1
foreach {net x y} $ports {
    label_on $net m3 $x $y [expr {$net eq "P1B" ? 0.6 : 0.4}]
    port make $index
    incr index
}
label_on TPP m3 -50.0 $track(TPP) 0.4
label_on TPN m3 50.0 $track(TPN) 0.4

select top cell
gds write $out/sampler.gds
puts [format "sampler %.2f x %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
