# Liltrim core layout

# Coordinates are in um, origin at the centre of the LSB row. The strip, pad and head offsets
# below are those that the kit's generators draw (finger pitch l + 0.29 um, pads 0.205 um past the strips).
set out build/layout/liltrim_core.gds
file mkdir [file dirname $out]
cellname create liltrim_core
load liltrim_core
snap internal

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a via of the given type centred on x y, with its two metals around it
proc via {type x y {w 0.3} {h 0.3}} {
    set layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    lassign [dict get $layers $type] lower upper
    if {$type eq "via3"} {
        set w [expr {max($w, 0.34)}]
        set h [expr {max($h, 0.34)}]
    }
    set e 0.08
    rect $lower [expr {$x - $w/2 - $e}] [expr {$y - $h/2 - $e}] [expr {$x + $w/2 + $e}] [expr {$y + $h/2 + $e}]
    rect $upper [expr {$x - $w/2 - $e}] [expr {$y - $h/2 - $e}] [expr {$x + $w/2 + $e}] [expr {$y + $h/2 + $e}]
    rect $type [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# Stack vias from one metal level up to another
proc stack {x y from to {w 0.3} {h 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $w $h
    }
}

# Place a generated device with its centre at x y
proc place {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# Paint an n-tap with its contacts up to metal1
proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.08}] $y1 [expr {$x2 - 0.08}] $y2
    rect metal1 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
    rect nsubdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.2}] [expr {$x2 - 0.165}] [expr {$y2 - 0.2}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.2}] [expr {$x2 - 0.165}] [expr {$y2 - 0.2}]
}

# Generate the kit devices
proc fet {type w l nf} {
    magic::gencell_makecell sky130::$type w $w l $l nf $nf guard 0
}
set unit [fet sky130_fd_pr__pfet_01v8 10 5 4]
set quarter [fet sky130_fd_pr__pfet_01v8 10 5 1]
set cascode4 [fet sky130_fd_pr__pfet_01v8_lvt 10 0.5 4]
set cascode2 [fet sky130_fd_pr__pfet_01v8_lvt 10 0.5 2]
set switch2 [fet sky130_fd_pr__pfet_01v8_lvt 8 0.35 2]
set switch1 [fet sky130_fd_pr__pfet_01v8_lvt 8 0.35 1]
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l 25.16 guard 0]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 31.6 l 31.6]
load liltrim_core

# Source array placement, one row per line with its y: N is a unit of segment N, lJ of LSB cell J,
# m of the dummy cell, q its quarter unit and d a dummy unit. Every segment's units sum to zero in x and y.
set rows {
    55.0   {d 11 9 14 10 10 2 12 8 15 13 15 13 14 d 4 14 5 7 6 11 9 12 1 12 13 3 15 d}
    27.5   {d 7 3 9 6 1 4 8 8 2 11 3 7 2 1 2 5 6 4 3 4 8 5 10 6 5 7 1 d}
    0.0    {d m l0 l1 l2 l3 l4 l5 l5 l4 l3 l2 l1 l0 m q m l0 l1 l2 l3 l4 l5 l5 l4 l3 l2 l1 l0 m d}
    -27.5  {d d 6 14 5 2 3 8 10 11 13 12 15 13 9 1 9 7 12 10 9 14 11 10 11 15 4 d d}
    -55.0  {d 12 4 13 5 15 1 7 1 15 5 4 11 6 3 12 10 7 14 6 3 8 9 2 14 13 8 2 d}
}
set pitch 22.4
set edge 350.5

# Find the channel track of a current source net above its row
proc track {token y} {
    if {[string is integer $token]} {
        return [expr {$y + 7.0 + ($token - 1)}]
    }
    if {$token eq "m" || $token eq "q"} {
        return [expr {$y + 7.0}]
    }
    return [expr {$y + 8.0 + [string index $token 1]}]
}

# Draw the five rows of unit sources
puts "liltrim_core: drawing the source rows"
foreach {y row} $rows {
    set count [llength $row]
    set left [expr {-($count - 1) / 2.0 * $pitch}]
    set nets {}
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $row $i]
        set x [expr {$left + $i * $pitch}]
        if {$token eq "q"} {
            place $quarter $x $y
            set strips [list [expr {$x - 2.645}] [expr {$x + 2.645}]]
            set drains [list [lindex $strips 1]]
            rect metal1 [expr {$x - 2.48}] [expr {$y + 5.205}] [expr {$x + 2.48}] [expr {$y + 5.435}]
        } else {
            place $unit $x $y
            set strips {}
            foreach k {0 1 2 3 4} {lappend strips [expr {$x - 10.58 + 5.29 * $k}]}
            set drains [list [lindex $strips 1] [lindex $strips 3]]
            rect metal1 [expr {$x - 10.415}] [expr {$y + 5.205}] [expr {$x + 10.415}] [expr {$y + 5.435}]
        }
        via via2 $x [expr {$y - 2.6}] 0.3 3.4
        if {$token eq "d"} {
            # Tie every terminal of a dummy to vdd
            foreach s $strips {via via1 $s [expr {$y - 2.6}] 0.26 3.6}
            rect metal1 [expr {[lindex $strips 0] - 0.115}] [expr {$y + 4.8}] [expr {[lindex $strips 0] + 0.6}] [expr {$y + 5.435}]
            continue
        }
        # Wire sources to the vdd rail, drains up to the channel, gate to vb
        foreach s $strips {
            if {$s ni $drains} {via via1 $s [expr {$y - 2.6}] 0.26 3.6}
        }
        foreach s $drains {via via1 $s [expr {$y + 2.6}] 0.26 3.6}
        set ty [track $token $y]
        rect metal2 [expr {min($x, [lindex $drains 0]) - 0.25}] [expr {$y + 0.7}] [expr {max($x, [lindex $drains end]) + 0.25}] [expr {$y + 4.5}]
        rect metal2 [expr {$x - 0.25}] [expr {$y + 0.7}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
        via via2 $x $ty
        rect metal1 [expr {$x - 0.5}] [expr {$y + 5.3}] [expr {$x + 0.5}] [expr {$y + 6.0}]
        dict set nets $token 1
    }

    # Row rails: vdd in metal2 and metal3, vb in metal1, taps at both ends
    set right [expr {-$left}]
    rect metal2 [expr {-$edge + 1.0}] [expr {$y - 4.5}] [expr {$edge - 1.0}] [expr {$y - 0.7}]
    rect metal3 [expr {-$edge - 5.5}] [expr {$y - 4.5}] [expr {$edge + 5.5}] [expr {$y - 0.7}]
    rect metal1 [expr {-$edge - 10.5}] [expr {$y + 5.85}] [expr {$right + 11}] [expr {$y + 6.25}]
    via via1 [expr {-$edge - 10.0}] [expr {$y + 6.05}] 0.3 0.26
    foreach side {-1 1} {
        set tx [expr {$side * ($edge - 1.1)}]
        ntap [expr {$tx - 0.4}] [expr {$y - 4.5}] [expr {$tx + 0.4}] [expr {$y - 0.7}]
        via via1 $tx [expr {$y - 2.6}] 0.3 3.4
        via via3 [expr {$side * ($edge + 3.5)}] [expr {$y - 2.6}] 1.0 3.4
    }

    # Channel tap against latch-up, tied to vdd at the right end
    ntap [expr {-$edge + 0.7}] [expr {$y + 6.45}] [expr {$edge - 0.7}] [expr {$y + 7.05}]
    rect metal1 [expr {$edge - 1.4}] [expr {$y - 4.5}] [expr {$edge - 0.8}] [expr {$y + 7.05}]

    # Channel tracks, one per current source net present in the row
    foreach token [dict keys $nets] {
        set ty [track $token $y]
        rect metal3 [expr {$left - 11}] [expr {$ty - 0.25}] [expr {$right + 11}] [expr {$ty + 0.25}]
    }
}

# Array well, vdd and vb spines
rect nwell -$edge -60.6 $edge 62.6
rect metal4 [expr {-$edge - 5.5}] -60 [expr {-$edge - 1.5}] 60
rect metal4 [expr {$edge + 1.5}] -60 [expr {$edge + 5.5}] 60
rect metal2 [expr {-$edge - 10.5}] -49.5 [expr {-$edge - 9.5}] 61.5
pin vdd metal4 [expr {-$edge - 5.5}] -60 [expr {-$edge - 1.5}] 60
pin vb metal2 [expr {-$edge - 10.5}] -49.5 [expr {-$edge - 9.5}] 61.5

# Switch strip: cascode and switches of each segment, LSB cell and the dummy cell
puts "liltrim_core: drawing the switch strip"
set ymc -68.0
set ysw [expr {$ymc - 10.4}]
set yvout [expr {$ysw - 6.5}]
set ydump [expr {$ysw - 8.65}]
set ydrop [expr {$ysw - 11.0}]
set yr -113.0
set ytrack {me -97.0 mo -96.0 re -95.0 ro -94.0 gnd -92.0}

# Cell positions: segments at the sides, the LSB cells above their ladder nodes
set cells {}
for {set k 1} {$k <= 8} {incr k} {lappend cells $k [expr {-134.0 - 9 * ($k - 1)}]}
for {set k 9} {$k <= 15} {incr k} {lappend cells $k [expr {116.0 + 9 * ($k - 9)}]}
lappend cells m -122.0
for {set j 0} {$j <= 5} {incr j} {lappend cells l$j [expr {-105.0 + 42 * $j}]}

# Drop a switch output onto a bus
proc drop {x ybus} {
    rect metal2 [expr {$x - 0.2}] [expr {$::ysw - 2.3}] [expr {$x + 0.2}] [expr {$ybus - 0.3}]
    via via2 $x $ybus
}

# Route an output down to a ladder track: metal2 past the buses, then metal4 in a gap between resistors
proc ladder_drop {x gap track} {
    rect metal2 [expr {$x - 0.2}] [expr {$::ysw - 2.3}] [expr {$x + 0.2}] $::ydrop
    stack $x $::ydrop 2 4
    rect metal4 [expr {min($x, $gap) - 0.3}] [expr {$::ydrop - 0.3}] [expr {max($x, $gap) + 0.3}] [expr {$::ydrop + 0.3}]
    set ty [dict get $::ytrack $track]
    rect metal4 [expr {$gap - 0.3}] [expr {$ty - 0.3}] [expr {$gap + 0.3}] $::ydrop
    stack $gap $ty 2 4
}

# Bring the gate of a one-finger switch up to a metal3 line
proc gate_line {x yline} {
    rect metal1 [expr {$x - 0.155}] [expr {$::ysw + 4.205}] [expr {$x + 0.155}] [expr {$yline + 0.2}]
    stack $x $yline 1 3
}

foreach {name cx} $cells {
    set segment [string is integer $name]
    set mc $ymc
    set top [track $name [expr {$segment ? 55.0 : 0.0}]]

    # Cascode: sources on cs, drains on the switch node
    if {$segment} {
        place $cascode4 $cx $mc
        set sources [list [expr {$cx - 1.58}] $cx [expr {$cx + 1.58}]]
        set drains [list [expr {$cx - 0.79}] [expr {$cx + 0.79}]]
        set gx 1.415
    } else {
        place $cascode2 $cx $mc
        set sources [list [expr {$cx - 0.79}] [expr {$cx + 0.79}]]
        set drains [list $cx]
        set gx 0.625
    }
    foreach s $sources {via via1 $s [expr {$mc + 2.6}] 0.26 3.6}
    foreach s $drains {via via1 $s [expr {$mc - 2.6}] 0.26 3.6}
    rect metal2 [expr {[lindex $sources 0] - 0.17}] [expr {$mc + 0.7}] [expr {[lindex $sources end] + 0.17}] [expr {$mc + 4.5}]
    rect metal2 [expr {[lindex $drains 0] - 0.2}] [expr {$mc - 4.5}] [expr {[lindex $drains end] + 0.2}] [expr {$mc - 0.7}]
    rect metal2 [expr {$cx - 0.2}] [expr {$ysw + 1.0}] [expr {$cx + 0.2}] [expr {$mc - 0.7}]
    rect metal1 [expr {$cx - $gx}] [expr {$mc + 5.205}] [expr {$cx + $gx}] [expr {$mc + 5.435}]
    rect metal1 [expr {$cx - 0.3}] [expr {$mc + 5.3}] [expr {$cx + 0.3}] [expr {$mc + 6.0}]

    # Run the trunk from the cs stack up through the array channels
    stack $cx [expr {$mc + 2.6}] 2 4 0.34 0.34
    rect metal4 [expr {$cx - 0.3}] [expr {$mc + 2.3}] [expr {$cx + 0.3}] [expr {$top + 0.3}]
    foreach {y row} $rows {
        if {$name in $row} {via via3 $cx [track $name $y] 0.34 0.34}
    }

    # Switches, their wells on cs through a tap tied to the cascode source
    if {$segment} {
        foreach s {-2.0 2.0} {rect metal1 [expr {$cx + $s - 0.475}] [expr {$ysw - 4.435}] [expr {$cx + $s + 0.475}] [expr {$ysw - 4.205}]}
        place $switch2 [expr {$cx - 2.0}] $ysw
        place $switch2 [expr {$cx + 2.0}] $ysw
        foreach s {-2.64 -1.36 1.36 2.64} {via via1 [expr {$cx + $s}] [expr {$ysw + 2.3}] 0.26 2.4}
        rect metal2 [expr {$cx - 2.8}] [expr {$ysw + 1.0}] [expr {$cx + 2.8}] [expr {$ysw + 3.6}]
        foreach s {-2.0 2.0} {via via1 [expr {$cx + $s}] [expr {$ysw - 2.3}] 0.26 2.4}
        rect metal1 [expr {$cx - 2.475}] [expr {$ysw + 4.205}] [expr {$cx - 1.525}] [expr {$ysw + 4.435}]
        rect metal1 [expr {$cx + 1.525}] [expr {$ysw + 4.205}] [expr {$cx + 2.475}] [expr {$ysw + 4.435}]
        pin go$name metal1 [expr {$cx - 2.475}] [expr {$ysw + 4.205}] [expr {$cx - 1.525}] [expr {$ysw + 4.435}]
        pin gd$name metal1 [expr {$cx + 1.525}] [expr {$ysw + 4.205}] [expr {$cx + 2.475}] [expr {$ysw + 4.435}]
        drop [expr {$cx - 2.0}] $yvout
        drop [expr {$cx + 2.0}] $ydump
        set tapx [expr {$cx - 3.45}]
        rect nwell [expr {$cx - 3.9}] [expr {$ysw - 4.6}] [expr {$cx + 3.05}] [expr {$mc + 5.6}]
        pin cs$name metal4 [expr {$cx - 0.3}] [expr {$mc + 6.5}] [expr {$cx + 0.3}] [expr {$mc + 7.5}]
    } elseif {$name eq "m"} {
        place $switch1 [expr {$cx + 1.0}] $ysw
        place $switch1 [expr {$cx + 3.0}] $ysw
        foreach s {1.0 3.0} {rect metal1 [expr {$cx + $s - 0.155}] [expr {$ysw - 4.6}] [expr {$cx + $s + 0.155}] [expr {$ysw - 4.205}]}
        foreach s {0.68 2.68} {via via1 [expr {$cx + $s}] [expr {$ysw + 2.3}] 0.26 2.4}
        rect metal2 [expr {$cx - 0.2}] [expr {$ysw + 1.0}] [expr {$cx + 2.84}] [expr {$ysw + 3.6}]
        foreach s {1.32 3.32} {via via1 [expr {$cx + $s}] [expr {$ysw - 2.3}] 0.26 2.4}
        gate_line [expr {$cx + 1.0}] [expr {$ysw + 4.8}]
        gate_line [expr {$cx + 3.0}] [expr {$ysw + 5.6}]
        ladder_drop [expr {$cx + 1.32}] [expr {7 * ceil(($cx + 1.32) / 7)}] re
        drop [expr {$cx + 3.32}] $ydump
        set tapx [expr {$cx - 1.6}]
        rect nwell [expr {$cx - 2.05}] [expr {$ysw - 4.6}] [expr {$cx + 3.85}] [expr {$mc + 5.6}]
    } else {
        set j [string index $name 1]
        foreach s {-3 -1 1 3} {
            place $switch1 [expr {$cx + $s}] $ysw
            rect metal1 [expr {$cx + $s - 0.155}] [expr {$ysw - 4.6}] [expr {$cx + $s + 0.155}] [expr {$ysw - 4.205}]
        }
        foreach s {-3.32 -1.32} {via via1 [expr {$cx + $s}] [expr {$ysw + 2.3}] 0.26 2.4}
        rect metal2 [expr {$cx - 3.48}] [expr {$ysw + 1.0}] [expr {$cx + 0.2}] [expr {$ysw + 3.6}]
        foreach s {-2.68 -0.68 0.68 1.32 2.68 3.32} {via via1 [expr {$cx + $s}] [expr {$ysw - 2.3}] 0.26 2.4}
        foreach s {-0.68 0.68 2.68} {via via2 [expr {$cx + $s}] [expr {$ysw - 2.3}] 0.28 2.4}
        rect metal3 [expr {$cx - 0.9}] [expr {$ysw - 3.6}] [expr {$cx + 2.9}] [expr {$ysw - 1.0}]
        rect metal1 [expr {$cx - 3.155}] [expr {$ysw + 4.205}] [expr {$cx - 2.845}] [expr {$ysw + 4.6}]
        rect metal1 [expr {$cx - 1.155}] [expr {$ysw + 4.205}] [expr {$cx - 0.845}] [expr {$ysw + 4.6}]
        pin gm$j metal1 [expr {$cx - 3.155}] [expr {$ysw + 4.205}] [expr {$cx - 2.845}] [expr {$ysw + 4.6}]
        pin ga$j metal1 [expr {$cx - 1.155}] [expr {$ysw + 4.205}] [expr {$cx - 0.845}] [expr {$ysw + 4.6}]
        gate_line [expr {$cx + 1.0}] [expr {$ysw + 4.8}]
        gate_line [expr {$cx + 3.0}] [expr {$ysw + 5.6}]
        if {$j == 5} {
            drop [expr {$cx - 2.68}] $yvout
            ladder_drop [expr {$cx + 1.32}] [expr {7 * ceil(($cx + 1.32) / 7)}] ro
        } else {
            set parity [expr {$j % 2 ? "o" : "e"}]
            ladder_drop [expr {$cx - 2.68}] [expr {7 * floor(($cx - 2.68) / 7)}] m$parity
            ladder_drop [expr {$cx + 1.32}] [expr {7 * ceil(($cx + 1.32) / 7)}] r$parity
        }
        drop [expr {$cx + 3.32}] $ydump
        set tapx [expr {$cx - 4.1}]
        rect nwell [expr {$cx - 4.55}] [expr {$ysw - 4.6}] [expr {$cx + 3.85}] [expr {$mc + 5.6}]
    }
    ntap [expr {$tapx - 0.25}] [expr {$ysw - 4.0}] [expr {$tapx + 0.25}] [expr {$mc + 5.0}]
    rect metal1 [expr {$tapx - 0.15}] [expr {$mc - 0.2}] [expr {[lindex $sources 0] + 0.115}] [expr {$mc + 0.2}]
}

# Strip lines: vc, the trim route gates, vout and dump
rect metal1 -205 [expr {$ymc + 5.85}] 175 [expr {$ymc + 6.25}]
pin vc metal1 -205 [expr {$ymc + 5.85}] -203 [expr {$ymc + 6.25}]
rect metal3 -125 [expr {$ysw + 4.6}] 110 [expr {$ysw + 5.0}]
rect metal3 -125 [expr {$ysw + 5.4}] 110 [expr {$ysw + 5.8}]
pin rep_n metal3 -125 [expr {$ysw + 4.6}] -124 [expr {$ysw + 5.0}]
pin dump_n metal3 -125 [expr {$ysw + 5.4}] -124 [expr {$ysw + 5.8}]
rect metal3 -205 [expr {$yvout - 0.5}] 175 [expr {$yvout + 0.5}]
rect metal3 -205 [expr {$ydump - 0.75}] 206.5 [expr {$ydump + 0.75}]
pin vout metal3 -205 [expr {$yvout - 0.5}] -203 [expr {$yvout + 0.5}]

# Ladder row: main ladder in odd slots, replica in even slots, a dummy at each end.
# Each entry: top net, bottom net; a bottom net in capitals is strapped up to its track.
set ladder {
    gnd e0 n0 e0 n0 s0 gnd s0 n1 N0 n1 s1 gnd s1 n2 N1 n2 s2 gnd s2 n3 N2 n3 s3 gnd s3
    n4 N3 n4 s4 gnd s4 n5 N4 n5 s5 gnd s5 n5 e5 gnd e5
}
set rpitch 7.0
proc slot_x {s} {expr {($s - 21.5) * $::rpitch}}

# Track of a ladder net: even and odd nodes alternate between two tracks
proc node_track {ladder net} {
    if {$net eq "gnd"} {return gnd}
    set n [string index $net 1]
    return [expr {$ladder eq "main" ? "m" : "r"}][expr {$n % 2 ? "o" : "e"}]
}

puts "liltrim_core: drawing the ladder row"
set spans {}
for {set s 0} {$s < 44} {incr s} {
    set x [slot_x $s]
    place $resistor $x $yr
    if {$s == 0 || $s == 43} {
        set top gnd
        set bottom GND
        set ladder_name main
    } else {
        set i [expr {($s - 1) / 2}]
        set ladder_name [expr {$s % 2 ? "main" : "replica"}]
        set top [lindex $ladder [expr {2 * $i}]]
        set bottom [lindex $ladder [expr {2 * $i + 1}]]
    }

    # Join the top head to its track with a metal1 stub
    set ty [dict get $ytrack [node_track $ladder_name $top]]
    rect metal1 [expr {$x - 0.3}] [expr {$yr + 14.5}] [expr {$x + 0.3}] [expr {$ty + 0.25}]
    via via1 $x $ty
    dict lappend spans $ladder_name/$top $x

    # Strap the bottom head up in metal3, or join it to its local mid track
    if {[string is upper [string index $bottom 0]]} {
        set net [string tolower $bottom]
        set ty [dict get $ytrack [node_track $ladder_name $net]]
        stack $x [expr {$yr - 13.6}] 1 3 0.6 0.6
        rect metal3 [expr {$x - 0.5}] [expr {$yr - 14.1}] [expr {$x + 0.5}] [expr {$ty + 0.3}]
        via via2 $x $ty
        dict lappend spans $ladder_name/$net $x
    } else {
        set ty [expr {$ladder_name eq "main" ? $yr - 16.0 : $yr - 17.0}]
        rect metal1 [expr {$x - 0.3}] [expr {$ty - 0.25}] [expr {$x + 0.3}] [expr {$yr - 14.5}]
        via via1 $x $ty
        dict lappend spans $ladder_name/$bottom $x
    }
}

# Draw each net's track segment over the span of its heads and landings
dict lappend spans replica/n0 -119.0
dict lappend spans replica/n5 147.0
dict lappend spans main/n5 84.0
dict lappend spans main/gnd 206.0
foreach {key xs} $spans {
    lassign [split $key /] ladder_name net
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    switch -glob $net {
        gnd {rect metal2 $x1 [expr {$yr + 20.0}] $x2 [expr {$yr + 22.0}]}
        n* {
            set ty [dict get $ytrack [node_track $ladder_name $net]]
            rect metal2 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
        }
        default {
            set ty [expr {$ladder_name eq "main" ? $yr - 16.0 : $yr - 17.0}]
            rect metal2 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
        }
    }
}

# Join the vout bus to the main ladder's top node
via via3 84.0 $yvout 0.4 0.4
rect metal4 83.7 [expr {[dict get $ytrack mo] - 0.3}] 84.3 $yvout
stack 84.0 [dict get $ytrack mo] 2 4

# Join the replica's top node to the MIM capacitor's top plate
place $mim 178.0 -109.0
stack 147.0 [dict get $ytrack ro] 2 4
rect metal4 146.7 -94.3 165.0 -93.7
pin vref metal4 146.7 -94.3 148.0 -93.7

# Star point: the ladder returns, dump bus, MIM bottom plate and substrate tie meet here and nowhere else
set star {200.0 -93.0 206.0 -91.0}
rect metal2 {*}$star
via via2 203.0 -92.0 5.0 1.4
rect metal4 201.0 -93.0 205.0 [expr {$ydump + 0.75}]
via via3 203.0 -92.0 3.6 1.4
via via3 203.0 $ydump 3.6 1.2
rect metal3 194.0 -101.0 206.5 -91.0
rect psubdiff 201.0 -97.0 205.0 -95.5
rect locali 201.0 -97.0 205.0 -95.5
rect psubdiffcont 201.3 -96.8 204.7 -95.7
rect viali 201.3 -96.8 204.7 -95.7
rect metal1 201.0 -97.0 205.0 -91.0
via via1 203.0 -92.0 3.6 1.4
pin vss metal2 {*}$star

# Write the layout
select top cell
units microns
puts "liltrim_core: bounding box [box values] um"
gds write $out
puts "liltrim_core: wrote $out"
quit -noprompt
