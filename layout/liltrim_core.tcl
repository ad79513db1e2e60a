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

# Paint a substrate tap with its contacts up to metal1
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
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

# Cell positions in the switch strip: segments at the sides, the LSB cells above their ladder nodes
set cells {}
for {set k 1} {$k <= 8} {incr k} {lappend cells $k [expr {-134.0 - 9 * ($k - 1)}]}
for {set k 9} {$k <= 15} {incr k} {lappend cells $k [expr {116.0 + 9 * ($k - 9)}]}
lappend cells m -122.0
for {set j 0} {$j <= 5} {incr j} {lappend cells l$j [expr {-105.0 + 42 * $j}]}

# Check every cell's unit centroid before drawing
puts "liltrim_core: unit centroids (x, y) and rms distance in um"
set moments {}
foreach {y row} $rows {
    set count [llength $row]
    for {set i 0} {$i < $count} {incr i} {
        set token [lindex $row $i]
        if {$token eq "d"} continue
        set x [expr {(-($count - 1) / 2.0 + $i) * $pitch}]
        set weight [expr {$token eq "q" ? 0.25 : 1.0}]
        set name [expr {$token eq "q" ? "m" : $token}]
        if {![dict exists $moments $name]} {dict set moments $name {0 0 0 0}}
        lassign [dict get $moments $name] w sx sy sr
        dict set moments $name [list [expr {$w + $weight}] [expr {$sx + $weight * $x}] [expr {$sy + $weight * $y}] \
            [expr {$sr + $weight * ($x * $x + $y * $y)}]]
    }
}
set off {}
foreach name [lsort -dictionary [dict keys $moments]] {
    lassign [dict get $moments $name] w sx sy sr
    set cx [expr {abs($sx) < 1e-6 ? 0.0 : $sx / $w}]
    set cy [expr {abs($sy) < 1e-6 ? 0.0 : $sy / $w}]
    puts [format "liltrim_core:   %-5s %7.3f %7.3f %5.0f" $name $cx $cy [expr {sqrt($sr / $w)}]]
    if {abs($cx) > 0.001 || abs($cy) > 0.001} {lappend off $name}
}
if {[llength $off]} {
    puts "liltrim_core: centroid off zero for $off, nothing written"
    error "centroid check failed"
}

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
        dict lappend nets [expr {$token eq "q" ? "m" : $token}] $x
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

    # Channel tracks, each from its net's outermost unit to its trunk
    foreach {token xs} $nets {
        set ty [track $token $y]
        lappend xs [dict get $cells $token]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$ty - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$ty + 0.25}]
    }
}

# Array well, vdd and vb spines
rect nwell -$edge -64.0 $edge 64.0
rect metal4 [expr {-$edge - 5.5}] -60 [expr {-$edge - 1.5}] 60
rect metal4 [expr {$edge + 1.5}] -60 [expr {$edge + 5.5}] 60
rect metal2 [expr {-$edge - 10.5}] -49.5 [expr {-$edge - 9.5}] 61.5
pin vdd metal4 [expr {-$edge - 5.5}] -60 [expr {-$edge - 1.5}] 60
pin vdd metal4 [expr {$edge + 1.5}] -60 [expr {$edge + 5.5}] 60
pin vb metal2 [expr {-$edge - 10.5}] -49.5 [expr {-$edge - 9.5}] 61.5

# Switch strip: cascode and switches of each segment, LSB cell and the dummy cell
puts "liltrim_core: drawing the switch strip"
set ymc -71.0
set ysw [expr {$ymc - 10.4}]
set yvout [expr {$ysw - 6.5}]
set ydump [expr {$ysw - 8.65}]
set ydrop [expr {$ysw - 11.0}]
set outputs {}

# Drop a switch output onto a bus
proc drop {x ybus} {
    rect metal2 [expr {$x - 0.2}] [expr {$::ysw - 2.3}] [expr {$x + 0.2}] [expr {$ybus - 0.3}]
    via via2 $x $ybus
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
        lappend outputs m [expr {$cx + 1.32}] r0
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
            lappend outputs l$j [expr {$cx + 1.32}] r$j
        } else {
            lappend outputs l$j [expr {$cx - 2.68}] m$j l$j [expr {$cx + 1.32}] r$j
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

# Ladder row: main and replica resistors in ABBA order with a dummy at each end. Each ladder entry is
# a resistor's top net and bottom net; a bottom net in capitals is strapped up to its node track, and
# the other bottom nets join their pair below the row.
puts "liltrim_core: drawing the ladder row"
set ladder {
    gnd e0 n0 e0 n0 s0 gnd s0 n1 N0 n1 s1 gnd s1 n2 N1 n2 s2 gnd s2 n3 N2 n3 s3 gnd s3
    n4 N3 n4 s4 gnd s4 n5 N4 n5 s5 gnd s5 n5 e5 gnd e5
}
set yr [expr {$ydrop - 23.6}]
set yhead [expr {$yr + 13.58}]
set ynode [dict create main [expr {$yr + 17.8}] replica [expr {$yr + 20.3}]]
set ymid {adjacent -15.9 straddling -17.7}
set bus [list -157.5 [expr {$yr - 14.5}] 157.5 [expr {$yr + 15.0}]]
set rpitch 7.0

# Order the slots. Twenty-one resistors a ladder at one pitch cannot share a centroid, so a dummy
# splits the pair at position 9 (S2B), which brings both centroids together.
set slots d
for {set i 0} {$i < 21} {incr i} {
    set pair [expr {$i % 2 ? {replica main} : {main replica}}]
    lappend slots "[lindex $pair 0] $i"
    if {$i == 9} {lappend slots d}
    lappend slots "[lindex $pair 1] $i"
}
lappend slots d
set centre [expr {([llength $slots] - 1) / 2.0}]

# Check the ladder centroids
set sums {main 0.0 replica 0.0}
for {set k 0} {$k < [llength $slots]} {incr k} {
    set name [lindex $slots $k 0]
    if {$name ne "d"} {dict set sums $name [expr {[dict get $sums $name] + ($k - $centre) * $rpitch}]}
}
puts [format "liltrim_core: ladder centroids main %.3f um, replica %.3f um" \
    [expr {[dict get $sums main] / 21}] [expr {[dict get $sums replica] / 21}]]
if {abs([dict get $sums main] - [dict get $sums replica]) > 0.001} {
    error "liltrim_core: ladder centroids differ"
}

# Take a head down to the return bus through via arrays
proc return_stack {x} {
    foreach type {via1 via2 via3} {via $type $x $::yhead 5.2 1.5}
}

# Run a metal2 stub from a head to its node track
proc node_stub {x yhead ty} {
    via via1 $x $yhead 2.0 1.5
    rect metal2 [expr {$x - 1.0}] $yhead [expr {$x + 1.0}] [expr {$ty + 1.0}]
    via via2 $x $ty 1.6 1.6
}

# Place the resistors and wire their heads
set spans {}
set landings {}
for {set k 0} {$k < [llength $slots]} {incr k} {
    set x [expr {($k - $centre) * $rpitch}]
    lassign [lindex $slots $k] name i
    place $resistor $x $yr
    if {$name eq "d"} {
        return_stack $x
        via via1 [expr {$x - 1.6}] [expr {$yr - 13.58}] 2.0 1.5
        rect metal2 [expr {$x - 2.6}] [expr {$yr - 13.58}] [expr {$x - 0.6}] $yhead
        continue
    }
    set top [lindex $ladder [expr {2 * $i}]]
    set bottom [lindex $ladder [expr {2 * $i + 1}]]
    set ty [dict get $ynode $name]
    if {$top eq "gnd"} {
        return_stack $x
    } else {
        node_stub [expr {$x + 1.6}] $yhead $ty
        dict lappend spans $name/$top [expr {$x + 1.6}]
        if {$i % 3 == 2 && $i < 20} {dict set landings $name/$top [expr {$x + 1.6}]}
    }
    if {[string is upper [string index $bottom 0]]} {
        node_stub [expr {$x - 1.6}] [expr {$yr - 13.58}] $ty
        dict lappend spans $name/[string tolower $bottom] [expr {$x - 1.6}]
    } else {
        dict lappend spans $name/$bottom $x
    }
}

# Join the shunts' lower heads, pairs that straddle on the lower bar
foreach {key xs} $spans {
    if {![string match {*/[es]*} $key]} continue
    lassign [lsort -real $xs] x1 x2
    set level [expr {$yr + [dict get $ymid [expr {$x2 - $x1 < 1.5 * $rpitch ? "adjacent" : "straddling"}]]}]
    foreach x $xs {rect metal1 [expr {$x - 1.0}] [expr {$level - 0.5}] [expr {$x + 1.0}] [expr {$yr - 13.0}]}
    rect metal1 [expr {$x1 - 1.0}] [expr {$level - 0.5}] [expr {$x2 + 1.0}] [expr {$level + 0.5}]
}

# Land each source on its node track at the shunt head. An LSB cell's two outputs can land in the
# opposite order to their switches, so their jogs take two levels and the upper one must clear the other.
set upper $ydrop
set lower [expr {$ydrop - 1.0}]
proc clear {x a b} {expr {$x < min($a, $b) - 0.9 || $x > max($a, $b) + 0.9}}
proc land {x level target ty metal2} {
    if {$metal2} {
        rect metal2 [expr {$x - 0.2}] [expr {$::ysw - 2.3}] [expr {$x + 0.2}] $level
        stack $x $level 2 4
    }
    rect metal4 [expr {min($x, $target) - 0.3}] [expr {$level - 0.3}] [expr {max($x, $target) + 0.3}] [expr {$level + 0.3}]
    rect metal4 [expr {$target - 0.5}] $ty [expr {$target + 0.5}] [expr {$level + 0.3}]
    via via3 $target $ty 1.6 1.6
}
set vlink 110.0
set groups {}
foreach {cell x net} $outputs {dict lappend groups $cell [list $x $net 1]}
dict lappend groups l5 [list $vlink m5 0]
dict for {cell drops} $groups {
    set plan {}
    foreach drop $drops {
        lassign $drop x net metal2
        set name [expr {[string index $net 0] eq "m" ? "main" : "replica"}]
        set key $name/n[string index $net 1]
        set target [expr {$cell eq "m" ? $x : [dict get $landings $key]}]
        dict lappend spans $key $target
        lappend plan [list $x $target [dict get $ynode $name] $metal2]
    }
    set levels $upper
    if {[llength $plan] == 2} {
        lassign $plan a b
        if {[clear [lindex $a 1] [lindex $b 0] [lindex $b 1]]} {
            set levels [list $upper $lower]
        } elseif {[clear [lindex $b 1] [lindex $a 0] [lindex $a 1]]} {
            set levels [list $lower $upper]
        } else {
            error "liltrim_core: the landings of $cell cross"
        }
    }
    foreach drop $plan level $levels {
        lassign $drop x target ty metal2
        land $x $level $target $ty $metal2
    }
}

# Node tracks over their heads and landings
foreach {key xs} $spans {
    lassign [split $key /] name net
    if {![string match n* $net]} continue
    set ty [dict get $ynode $name]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {$ty - 1.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [expr {$ty + 1.0}]
}

# Bring the vout bus down to the main top node
via via3 $vlink $yvout 0.8 0.34
rect metal4 [expr {$vlink - 0.5}] [expr {$lower - 0.3}] [expr {$vlink + 0.5}] [expr {$yvout + 0.3}]

# Output taps at the top nodes' landings, vref on to the MIM
set xout [dict get $landings main/n5]
set xref [dict get $landings replica/n5]
set ymain [dict get $ynode main]
set yrep [dict get $ynode replica]
rect metal3 [expr {$xout - 0.8}] [expr {$ymain - 1.9}] [expr {$xout + 0.8}] [expr {$ymain - 1.0}]
pin vout metal3 [expr {$xout - 0.8}] [expr {$ymain - 1.9}] [expr {$xout + 0.8}] [expr {$ymain - 1.0}]
rect metal3 [expr {$xref - 0.8}] [expr {$yrep + 1.0}] [expr {$xref + 0.8}] [expr {$yrep + 1.9}]
pin vref metal3 [expr {$xref - 0.8}] [expr {$yrep + 1.0}] [expr {$xref + 0.8}] [expr {$yrep + 1.4}]
place $mim 180.0 $yr
rect metal3 [expr {$xref - 0.8}] [expr {$yrep + 1.4}] 171.0 [expr {$yrep + 1.9}]
via via3 170.5 [expr {$yrep + 1.65}] 0.6 0.34
rect metal4 170.0 [expr {$yr + 15.0}] 171.0 [expr {$yrep + 1.9}]

# Return bus over the whole row
rect metal3 {*}$bus
rect metal4 {*}$bus

# Substrate ring, with the MIM's bottom plate
set ring [list -158.4 [expr {$yr - 19.6}] 158.4 [expr {$yr + 16.1}]]
lassign $ring x1 y1 x2 y2
ptap $x1 $y1 $x2 [expr {$y1 + 0.8}]
ptap $x1 [expr {$y2 - 0.8}] $x2 $y2
ptap $x1 $y1 [expr {$x1 + 0.8}] $y2
ptap [expr {$x2 - 0.8}] $y1 $x2 $y2
rect metal1 $x2 [expr {$yr - 0.5}] 161.2 [expr {$yr + 0.5}]
stack 160.8 $yr 1 3 0.6 0.6
rect metal3 160.4 [expr {$yr - 0.5}] 163.6 [expr {$yr + 0.5}]

# Star point: the ladder return, the dump bus, the substrate ring and through it the MIM's bottom plate
# meet at the middle of the row and nowhere else
set ystar [expr {[lindex $bus 3] + 1.4}]
rect metal3 -2.0 [lindex $bus 3] 2.0 $ystar
rect metal4 -2.0 [lindex $bus 3] 2.0 [expr {$ydump + 0.7}]
via via3 0.0 $ydump 3.6 1.2
via via3 0.0 [expr {([lindex $bus 1] + [lindex $bus 3]) / 2}] 3.6 [expr {[lindex $bus 3] - [lindex $bus 1] - 1.0}]
stack 0.0 [expr {$y2 - 0.4}] 1 3
pin vss metal4 -2.0 [lindex $bus 3] 2.0 $ystar
puts [format "liltrim_core: return bus %.1f by %.1f um, star at x 0" \
    [expr {[lindex $bus 2] - [lindex $bus 0]}] [expr {[lindex $bus 3] - [lindex $bus 1]}]]

# Write the layout
select top cell
units microns
puts "liltrim_core: bounding box [box values] um"
gds write $out
puts "liltrim_core: wrote $out"
quit -noprompt
