# Liltrim linearity on transistor operating points
#
# Trim codes come from a binary search on operating points with an ideal
# comparison (vout against vref), because the real-number model that will
# supply them does not exist yet. One search stands for the mean of the two
# swapped searches, which are equal without comparator offset.

set root [pwd]
source [file join $root meas dac.tcl]
set dir $env(SIGNOFF_DIR)

# Alter lines for a conversion code
proc code_lines {code} {
    set lines {}
    set segments [expr {$code >> 6}]
    for {set k 1} {$k <= 15} {incr k} {
        set on [expr {$k <= $segments}]
        lappend lines "alter vgo$k dc = [expr {$on ? 0 : {$vv}}]" "alter vgd$k dc = [expr {$on ? {$vv} : 0}]"
    }
    for {set j 0} {$j < 6} {incr j} {
        set on [expr {($code >> $j) & 1}]
        lappend lines "alter vgm$j dc = [expr {$on ? 0 : {$vv}}]" "alter vga$j dc = [expr {$on ? {$vv} : 0}]"
    }
    lappend lines "alter vrep_n dc = \$vv" "alter vdump_n dc = 0"
    return $lines
}

# Alter lines for trim of one segment, LSB cells onto the replica
proc trim_lines {segment} {
    set lines {}
    for {set k 1} {$k <= 15} {incr k} {
        set on [expr {$k == $segment}]
        lappend lines "alter vgo$k dc = [expr {$on ? 0 : {$vv}}]" "alter vgd$k dc = [expr {$on ? {$vv} : 0}]"
    }
    for {set j 0} {$j < 6} {incr j} {
        lappend lines "alter vgm$j dc = \$vv" "alter vga$j dc = 0"
    }
    lappend lines "alter vrep_n dc = 0" "alter vdump_n dc = \$vv"
    return $lines
}

# Alter lines for one segment's correction code
proc corr_lines {segment code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set index [expr {6 * ($segment - 1) + $bit}]
        lappend lines "alter vk$index dc = [expr {($code >> $bit) & 1 ? {$vv} : 0}]"
    }
    return $lines
}

# Operating point and one printed reading
proc reading {tag} {
    return [list "op" "let tmp = v(vout)" "echo \"reading $tag \$&tmp\""]
}

set carries {}
for {set k 1} {$k <= 15} {incr k} {
    lappend carries [expr {64 * $k - 1}] [expr {64 * $k}]
}

# Write the deck
set lines [list "* Liltrim linearity on transistor operating points" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root tb array_fixture.spice]" "vsupply vdd 0 {vdd}" \
    "xcore vout vref go1 gd1 go2 gd2 go3 gd3 go4 gd4 go5 gd5 go6 gd6 go7 gd7 go8 gd8 go9 gd9 go10 gd10 go11 gd11 go12 gd12 go13 gd13 go14 gd14 go15 gd15" \
    "+ gm0 ga0 gm1 ga1 gm2 ga2 gm3 ga3 gm4 ga4 gm5 ga5" \
    "+ rep_n dump_n cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vb vc vdd 0 liltrim_core" ".control" \
    "set num_threads=1" "save vout vref vdd" "op" "let tmp = v(vdd)" "set vv = \$&tmp"]

# binary search of each segment, preset to 32
for {set k 1} {$k <= 15} {incr k} {
    lappend lines "* segment $k" {*}[trim_lines $k] {*}[corr_lines $k 32]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set index [expr {6 * ($k - 1) + $bit}]
        lappend lines "alter vk$index dc = \$vv" "op" "set b$index = 1" \
            "let above = v(vout) - v(vref)" "if above > 0" "alter vk$index dc = 0" "set b$index = 0" "end"
    }
    set bits {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend bits "\$b[expr {6 * ($k - 1) + $bit}]"
    }
    lappend lines "echo \"code $k [join $bits { }]\""
}

# carries with trimmed and with mid-scale codes
foreach state {trimmed untrimmed} {
    if {$state eq "untrimmed"} {
        for {set k 1} {$k <= 15} {incr k} {
            lappend lines {*}[corr_lines $k 32]
        }
    }
    foreach code [list 0 1023 {*}$carries] {
        lappend lines {*}[code_lines $code] {*}[reading "$state $code"]
    }
}

# correction step at the 31 to 32 carry, segment 8 alone
lappend lines {*}[trim_lines 8]
foreach code {31 32} {
    lappend lines {*}[corr_lines 8 $code] {*}[reading "step $code"]
}
lappend lines ".endc" ".options klu" ".end"

set deck [file join $dir linearity.spice]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $handle

# Run
puts "linearity: running ngspice in $dir"
cd $dir
if {[catch {exec ngspice -b $deck >& ngspice.log}]} {
    puts stderr "linearity: ngspice failed, see [file join $dir ngspice.log]"
    exit 1
}

# Read results
set handle [open ngspice.log r]
array set reading {}
array set codes {}
while {[gets $handle line] >= 0} {
    if {[regexp {^reading (\S+) (\d+) (\S+)$} $line -> state code value]} {
        set reading($state,$code) [dac::number $value "reading $state $code"]
    } elseif {[regexp {^code (\d+) ([01]) ([01]) ([01]) ([01]) ([01]) ([01])$} $line -> k b5 b4 b3 b2 b1 b0]} {
        set codes($k) [expr {32 * $b5 + 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0}]
    } elseif {[regexp -nocase {^error} $line]} {
        puts stderr "linearity: ngspice: $line"
        exit 1
    }
}
close $handle
if {[array size codes] != 15} {
    puts stderr "linearity: [array size codes] of 15 trim codes found"
    exit 1
}
foreach state {trimmed untrimmed} {
    foreach code [list 0 1023 {*}$carries] {
        if {![info exists reading($state,$code)]} {
            puts stderr "linearity: no reading of $state code $code"
            exit 1
        }
    }
}
foreach code {31 32} {
    if {![info exists reading(step,$code)]} {
        puts stderr "linearity: no reading of the correction step at $code"
        exit 1
    }
}

# Figures
foreach state {trimmed untrimmed} {
    set lsb($state) [dac::lsb $reading($state,0) $reading($state,1023)]
    set dnl($state) {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend dnl($state) [dac::step_dnl $reading($state,[expr {64 * $k - 1}]) $reading($state,[expr {64 * $k}]) $lsb($state)]
    }
}
set step [expr {($reading(step,32) - $reading(step,31)) / ($lsb(untrimmed) / 4.0)}]

for {set k 1} {$k <= 15} {incr k} {
    puts [format "trim_code_%d = %d" $k $codes($k)]
}
puts [format "linearity: trimmed carry DNL %s" [join [lmap value $dnl(trimmed) {format %.3f $value}] " "]]
puts [format "full_scale_v = %.5f" [expr {$reading(trimmed,1023) - $reading(trimmed,0)}]]
puts [format "corr_step32_steps = %.4f" $step]
puts [format "dnl_untrimmed_lsb = %.4f" [expr {abs([dac::worst $dnl(untrimmed)])}]]
puts [format "dnl_trimmed_lsb = %.4f" [expr {abs([dac::worst $dnl(trimmed)])}]]
