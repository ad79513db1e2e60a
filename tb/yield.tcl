# Liltrim trim yield: one model sample from leaf-cell readings

set root [pwd]
source [file join $root tb model_bench.tcl]
set dir $env(SIGNOFF_DIR)
set seed [bench::seed]
set start [clock milliseconds]
set test_current 50e-6
set unit 25e-6
set resistance 1500.0

# Node voltages of a nominal ladder for currents into its six nodes
# Both ends carry 2R to ground beside every node's 2R shunt, so node 0 and node 5
# see R to ground.
proc ladder_nodes {currents} {
    global resistance
    set series [expr {1.0 / $resistance}]
    set shunt [expr {0.5 / $resistance}]
    set diagonal {}
    for {set j 0} {$j < 6} {incr j} {
        set ends [expr {($j == 0 || $j == 5) ? 2 * $shunt : $shunt}]
        set links [expr {($j == 0 || $j == 5) ? $series : 2 * $series}]
        lappend diagonal [expr {$ends + $links}]
    }
    # solve the tridiagonal system by elimination
    set d $diagonal
    set b $currents
    for {set j 1} {$j < 6} {incr j} {
        set factor [expr {-$series / [lindex $d $j-1]}]
        lset d $j [expr {[lindex $d $j] + $factor * $series}]
        lset b $j [expr {[lindex $b $j] - $factor * [lindex $b $j-1]}]
    }
    set v [lrepeat 6 0.0]
    lset v 5 [expr {[lindex $b 5] / [lindex $d 5]}]
    for {set j 4} {$j >= 0} {incr j -1} {
        lset v $j [expr {([lindex $b $j] + $series * [lindex $v $j+1]) / [lindex $d $j]}]
    }
    return $v
}

# Bench levels: the replica in trim, the main ladder at the top carry
set replica_levels [ladder_nodes [list [expr {2.0625 * $unit}] $unit $unit $unit $unit $unit]]
set main_levels [ladder_nodes [list $unit $unit $unit $unit $unit [expr {$unit + 30 * $unit}]]]
set trim_level [lindex $replica_levels 5]

# Deck: leaf cells, each into its own bench source, ladders, comparator
# Each correction source drives its own bench source, which copies the potential of its
# segment's cs node. Joined to the segments, the correction sources need gmin stepping at
# slow and cold in every state. The states of the sample are steps of one DC sweep of
# vstate, each starting from the one before, and the bench sources follow vstate through
# B sources:
#
# | state   | what is read                                                        |
# |---------|---------------------------------------------------------------------|
# | 0       | segments at the trim level, correction at code 0, LSB cells and dummy on the replica |
# | 1 to 6  | correction bit state - 1 of every segment alone                     |
# | 7       | segments at their carry levels, LSB cells on the main ladder        |
# | 8 to 13 | test current into node state - 8 of both ladders                    |
# Segment k's level for its slope: its carry, but never below segment 4's, because segment 1's
# carry lies at the trim level and would read no slope
proc carry_level {k} {
    global unit
    return [expr {max($k, 4) * 64 * $unit / 32 * 1000.0}]
}

proc window {state} {
    return "u(v(state) - [expr {$state - 0.5}]) * u([expr {$state + 0.5}] - v(state))"
}
set lines [list "* Liltrim yield sample" ".include HEADER" ".include $env(SIGNOFF_NETLIST)" \
    ".option num_threads=1 klu" "vsupply vdd 0 {vdd}" "vstate state 0 0" \
    "iibias ibias 0 25u" "ribias ibias 0 10meg" "xbias ibias vb vc vbc vdd 0 liltrim_bias" \
    "bgm gm 0 v = {vdd} * (1 - [window 7])" "bga ga 0 v = {vdd} * [window 7]" \
    "brep_n rep_n 0 v = {vdd} * [window 7]" "bdump_n dump_n 0 v = {vdd} * (1 - [window 7])"]
for {set k 1} {$k <= 15} {incr k} {
    set level [carry_level $k]
    lappend lines "xseg$k seg$k 0 0 vdd cs$k vb vc vdd liltrim_segment" "vseg$k seg$k level$k 0" \
        "blevel$k level$k 0 v = $trim_level + [expr {$level - $trim_level}] * [window 7]" \
        "xcorr$k corr$k 0 k${k}_0 k${k}_1 k${k}_2 k${k}_3 k${k}_4 k${k}_5 vbc vdd 0 liltrim_corr" \
        "vcorr$k corr$k copy$k 0" "ecopy$k copy$k 0 cs$k 0 1"
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "bk${k}_$bit k${k}_$bit 0 v = {vdd} * [window [expr {$bit + 1}]]"
    }
}
for {set j 0} {$j < 6} {incr j} {
    lappend lines "xlsb$j main$j rep$j 0 gm ga rep_n dump_n vb vc vdd liltrim_lsb" \
        "vmain$j main$j 0 [lindex $main_levels $j]" "vrep$j rep$j 0 [lindex $replica_levels $j]" \
        "binj_main$j 0 m$j i = $test_current * [window [expr {$j + 8}]]" \
        "binj_replica$j 0 r$j i = $test_current * [window [expr {$j + 8}]]"
}
lappend lines "xdummy repd 0 rep_n dump_n vb vc vdd liltrim_dummy" "vrepd repd 0 [lindex $replica_levels 0]" \
    "xmain m0 m1 m2 m3 m4 m5 0 liltrim_ladder" "xreplica r0 r1 r2 r3 r4 r5 0 liltrim_ladder"

# Control: one sweep of the states
proc at {expression state} {
    return "${expression}\[$state\]"
}
lappend lines ".control" "set num_threads=1" "dc vstate 0 13 1"
for {set k 1} {$k <= 15} {incr k} {
    lappend lines {*}[bench::reading segment_$k [at i(vseg$k) 0]] \
        {*}[bench::reading segment_carry_$k [at i(vseg$k) 7]] {*}[bench::reading corr0_$k [at i(vcorr$k) 0]]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines {*}[bench::reading bit_${k}_$bit [at i(vcorr$k) [expr {$bit + 1}]]]
    }
}
for {set j 0} {$j < 6} {incr j} {
    lappend lines {*}[bench::reading lsb_$j [at i(vrep$j) 0]] {*}[bench::reading lsb_carry_$j [at i(vmain$j) 7]] \
        {*}[bench::reading main_$j [at v(m5) [expr {$j + 8}]]] {*}[bench::reading replica_$j [at v(r5) [expr {$j + 8}]]]
}
lappend lines {*}[bench::reading dummy [at i(vrepd) 0]]
lappend lines ".endc" ".end"

# Readings and comparator of this sample under one header
# The deck is the same at both conditions, so the sample's mismatch is drawn alike.
proc sample {header name} {
    global dir lines trim_level
    set bench::header $header
    set values [bench::readings [bench::ngspice $dir $name [lreplace $lines 1 1 ".include $header"]]]
    return [list $values [bench::comparator $dir $trim_level ${name}_comparator]]
}
puts "yield: sample $seed at $env(SIGNOFF_TEMP) C, and at the trim's $bench::trim_temp C and $bench::trim_vdd V, in $dir"
if {[catch {
    lassign [sample $env(SIGNOFF_HEADER) sample] values comparator
    lassign [sample [bench::trim_header $env(SIGNOFF_HEADER) [file join $dir trim_header.spice]] sample_trim] \
        trim_values trim_comparator
} message]} {
    puts stderr "yield: $message"
    exit 1
}
set spice_ms [expr {[clock milliseconds] - $start}]

# One reading of a condition's sweep
proc reading {values name} {
    if {![dict exists $values $name]} {
        error "no reading $name"
    }
    return [dict get $values $name]
}

# Model parameters from one condition's readings
# The leaf cells drive separate bench ladders, which share no wiring, so a segment's
# correction reaches vout through the top node's transfer and neither ladder lifts the other
proc parameters {values} {
    global test_current trim_level main_levels
    set parameters [dict create]
    foreach name {segment_current segment_level segment_slope correction_bit correction_transfer segment_cross
            lsb_current main_transfer replica_transfer} {
        dict set parameters $name {}
    }
    set top_transfer [expr {[reading $values main_5] / $test_current}]
    for {set k 1} {$k <= 15} {incr k} {
        set level [carry_level $k]
        set current [reading $values segment_$k]
        dict lappend parameters correction_transfer $k $top_transfer
        dict lappend parameters segment_cross $k 0.0
        dict lappend parameters segment_current $k $current
        dict lappend parameters segment_level $k $trim_level
        dict lappend parameters segment_slope $k [expr {([reading $values segment_carry_$k] - $current) / ($level - $trim_level)}]
        for {set bit 0} {$bit < 6} {incr bit} {
            dict lappend parameters correction_bit [expr {6 * ($k - 1) + $bit}] \
                [expr {[reading $values bit_${k}_$bit] - [reading $values corr0_$k]}]
        }
    }
    set section 0.0
    set section_carry 0.0
    for {set j 0} {$j < 6} {incr j} {
        dict lappend parameters lsb_current $j [reading $values lsb_$j]
        dict lappend parameters main_transfer $j [expr {[reading $values main_$j] / $test_current}]
        dict lappend parameters replica_transfer $j [expr {[reading $values replica_$j] / $test_current}]
        set weight [expr {pow(2, $j)}]
        set section [expr {$section + $weight * [reading $values lsb_$j]}]
        set section_carry [expr {$section_carry + $weight * [reading $values lsb_carry_$j]}]
    }
    set top_carry [lindex $main_levels 5]
    dict set parameters lsb_level $trim_level
    dict set parameters lsb_slope [expr {($section_carry / $section - 1) / ($top_carry - $trim_level)}]
    dict set parameters dummy_current [reading $values dummy]
    dict set parameters replica_cross 0.0
    return $parameters
}

# Model trim at this condition, and the part trimmed at the tester's conditions converting here
if {[catch {
    set parameters [parameters $values]
    set model [bench::trim $dir $parameters $comparator $seed]
    set trim_model [bench::trim $dir [parameters $trim_values] $trim_comparator $seed model_trim]
    set held [bench::trim $dir $parameters $comparator $seed model_held [dict get $trim_model codes]]
} message]} {
    puts stderr "yield: $message"
    exit 1
}
set dnl [bench::carry_dnl [bench::levels [dict get $model transfer trimmed]]]
set worst [expr {abs([dac::worst $dnl])}]
set held_dnl [bench::carry_dnl [bench::levels [dict get $held transfer trimmed]]]
set held_worst [expr {abs([dac::worst $held_dnl])}]

puts [format "yield: trimmed carry DNL %s" [join [lmap value $dnl {format %.3f $value}] " "]]
puts [format "yield: codes %s" [join [dict values [dict get $model codes]] " "]]
puts [format "yield: held carry DNL %s" [join [lmap value $held_dnl {format %.3f $value}] " "]]
puts [format "yield: codes trimmed at %s C %s" $bench::trim_temp [join [dict values [dict get $trim_model codes]] " "]]
puts [format "yield: ngspice %.1f s, whole sample %.1f s" [expr {$spice_ms / 1000.0}] \
    [expr {([clock milliseconds] - $start) / 1000.0}]]
puts [format "comparator_offset_mv = %.4f" [expr {1e3 * [dict get $comparator comparator_offset]}]]
puts [format "comparator_noise_uv = %.2f" [expr {1e6 * [dict get $comparator comparator_noise]}]]
puts [format "worst_carry_dnl_lsb = %.4f" $worst]
puts [format "carry_pass = %d" [expr {$worst <= 0.5}]]
puts [format "worst_held_carry_dnl_lsb = %.4f" $held_worst]
puts [format "carry_pass_held = %d" [expr {$held_worst <= 0.5}]]
