# Liltrim linearity: model trim codes on the extracted core

set root [pwd]
source [file join $root tb model_bench.tcl]
source [file join $root meas spectrum.tcl]
set dir $env(SIGNOFF_DIR)
set seed [bench::seed]
set test_current 50e-6

# Modes: none for the macro's rows; carry for a configuration that lists only the core, whose
# decks include the other blocks' schematics and read only what the trimmed carries need;
# codes for the top bench, which compares the model's code of segment 8 with the one that
# the logic stored on the same circuit, deliberate offset included; hold for a part trimmed
# at the tester's 27 C and 1.8 V and converting at the run's temperature and supply.
set mode [lindex $argv 0]
if {$mode ni {"" carry codes hold}} {
    puts stderr "linearity: unknown mode '$mode'"
    exit 1
}
set sweep [expr {[lindex $argv 1] eq "sweep"}]
if {[llength $argv] > 2 || ([llength $argv] == 2 && !$sweep)} {
    puts stderr "linearity: unknown options '[lrange $argv 1 end]'"
    exit 1
}
set lean [expr {$mode ne ""}]
set schematics {}
if {$mode eq "carry"} {
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    lappend schematics $cells
    lappend bench::includes $cells
    foreach cell {liltrim_bias liltrim_corr} {
        lappend schematics [file join $root build xschem $cell.spice]
    }
    foreach cell {liltrim_preamp liltrim_latch} {
        lappend bench::includes [file join $root build xschem $cell.spice]
    }
    foreach path [concat $schematics $bench::includes] {
        if {![file exists $path]} {
            puts stderr "linearity: no schematic netlist $path"
            exit 1
        }
    }
}

# Gate lines: every segment and LSB cell in dump, replica off
proc dump_lines {} {
    set lines {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines "alter vgo$k dc = \$vv" "alter vgd$k dc = 0"
    }
    for {set j 0} {$j < 6} {incr j} {
        lappend lines "alter vgm$j dc = \$vv" "alter vga$j dc = 0"
    }
    lappend lines "alter vrep_n dc = \$vv" "alter vdump_n dc = 0"
    return $lines
}

# Gate lines for a conversion code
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

# Correction lines for one segment's code
proc corr_lines {segment code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set index [expr {6 * ($segment - 1) + $bit}]
        lappend lines "alter vk$index dc = [expr {($code >> $bit) & 1 ? {$vv} : 0}]"
    }
    return $lines
}

# Deck head: extracted core, fixture, correction currents through 0 V sources
proc deck_head {title} {
    global env root schematics
    set core "xcore vout vref"
    for {set k 1} {$k <= 15} {incr k} {
        append core " go$k gd$k"
    }
    for {set j 0} {$j < 6} {incr j} {
        append core " gm$j ga$j"
    }
    append core " rep_n dump_n"
    for {set k 1} {$k <= 15} {incr k} {
        append core " core_cs$k"
    }
    append core " vb vc vdd 0 liltrim_core"
    set lines [list "* $title" ".include $bench::header" ".include $env(SIGNOFF_NETLIST)"]
    foreach path $schematics {
        lappend lines ".include $path"
    }
    lappend lines ".include [file join $root tb array_fixture.spice]" "vsupply vdd 0 {vdd}" $core \
        "iinj_main 0 vout 0" "iinj_ref 0 vref 0"
    set saves "save vout vref vdd"
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines "vcs$k cs$k core_cs$k 0"
        append saves " vcs$k#branch"
    }
    lappend lines ".control" "set num_threads=1" $saves
    if {$::mode eq "codes"} {
        # the top bench's offset: bit 5 of segment 8's correction source at 0.605 of its mobility
        foreach device {xmb5a xmb5b xmb5c xmb5d} {
            lappend lines "alter m.xcorr8.$device.msky130_fd_pr__pfet_01v8 mulu0 = 0.605"
        }
    }
    lappend lines "op" "let tmp = v(vdd)" "set vv = \$&tmp"
    return $lines
}

# Turn a deck of alter and op steps into one DC sweep of a state source
# Every op restarts ngspice's circuit, which costs time in proportion to the extracted core's nodes:
# about 2 minutes an op on the high-resistance extraction's 117,000 nodes, a second or two on the
# default one's 10,000. The points of one sweep share a single set-up and each starts from the one
# before, but a large step between states can need gmin stepping, which at slow and cold on some
# drawings costs more than the restarts. The sweep is therefore taken only where asked for, and the
# carries are then read in rising order of code, so each state differs from the last by one carry. The
# altered sources become B sources that follow the state through a table; each reading is taken at
# the state of the op it followed.
proc sweep_deck {lines} {
    global root
    set start [lsearch -exact $lines ".control"]
    set netlist [lrange $lines 0 $start-1]
    set control [lrange $lines $start+1 end]

    # read the fixture's sources and their values
    set fixture [file join $root tb array_fixture.spice]
    set handle [open $fixture r]
    set fixture_lines [split [read $handle] \n]
    close $handle
    set values [dict create]
    set nodes [dict create]
    foreach line [concat $fixture_lines $netlist] {
        if {[regexp {^([vi]\S+) (\S+) (\S+) (\S+)$} $line -> name plus minus value]} {
            dict set values $name $value
            dict set nodes $name [list $plus $minus]
        }
    }

    # record a state at every op and where each reading falls
    set preamble {}
    set states {}
    set readings {}
    foreach line $control {
        if {$line eq "op"} {
            lappend states $values
        } elseif {[regexp {^alter ([vi]\S+) dc = (.*)$} $line -> name value]} {
            if {![dict exists $values $name]} {
                error "sweep: no source $name in the fixture"
            }
            dict set values $name [string map {$vv {vdd}} $value]
        } elseif {[regexp {^let (r_\S+) = (.*)$} $line -> vector expression]} {
            if {[llength $states] == 0} {
                error "sweep: reading $vector before any op"
            }
            lappend readings "let $vector = $expression\[[expr {[llength $states] - 1}]\]"
        } elseif {[string match "echo *" $line]} {
            lappend readings $line
        } elseif {[string match "let tmp*" $line] || [string match "set vv*" $line]} {
            continue
        } elseif {$line in {.endc .end} || [string match ".options*" $line]} {
            continue
        } else {
            lappend preamble $line
        }
    }

    # sources that change become tables of the state
    set changing [dict create]
    dict for {name value} $values {
        set column [lmap state $states {dict get $state $name}]
        if {[llength [lsort -unique $column]] > 1} {
            set table {}
            set index 0
            foreach entry $column {
                lappend table $index $entry
                incr index
            }
            lassign [dict get $nodes $name] plus minus
            set kind [expr {[string index $name 0] eq "i" ? "i" : "v"}]
            dict set changing $name "b$name $plus $minus $kind = pwl(v(state), [join $table {, }])"
        }
    }
    set deck {}
    foreach line $netlist {
        if {[string match ".include*array_fixture.spice" $line]} {
            foreach fixture_line $fixture_lines {
                if {[regexp {^([vi]\S+) } $fixture_line -> name] && [dict exists $changing $name]} {
                    lappend deck [dict get $changing $name]
                } else {
                    lappend deck $fixture_line
                }
            }
        } elseif {[regexp {^([vi]\S+) } $line -> name] && [dict exists $changing $name]} {
            lappend deck [dict get $changing $name]
        } else {
            lappend deck $line
        }
    }
    lappend deck "vstate state 0 0" ".options klu" ".control" {*}$preamble \
        "dc vstate 0 [expr {[llength $states] - 1}] 1" {*}$readings ".endc" ".end"
    return $deck
}

# Array readings: ladders, segments, correction bits, LSB cells, dummy, untrimmed carries
if {$mode eq "hold"} {
    if {[catch {set bench::header [bench::trim_header $env(SIGNOFF_HEADER) [file join $dir trim_header.spice]]} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
    puts "linearity: trim at $bench::trim_temp C and $bench::trim_vdd V"
}
set lines [deck_head "Liltrim array readings"]
lappend lines {*}[dump_lines]
for {set k 1} {$k <= 15} {incr k} {
    lappend lines {*}[corr_lines $k 0]
}
lappend lines "op" {*}[bench::reading base_main v(vout)] {*}[bench::reading base_ref v(vref)]
for {set k 1} {$k <= 15} {incr k} {
    lappend lines {*}[bench::reading corr0_$k i(vcs$k)]
}

# ladder outputs by a test current
lappend lines "alter iinj_main dc = $test_current" "alter iinj_ref dc = $test_current" "op" \
    {*}[bench::reading inject_main v(vout)] {*}[bench::reading inject_ref v(vref)] \
    "alter iinj_main dc = 0" "alter iinj_ref dc = 0"

# correction bits, every segment at once
for {set bit 0} {$bit < 6} {incr bit} {
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines {*}[corr_lines $k [expr {1 << $bit}]]
    }
    lappend lines "op"
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines {*}[bench::reading bit_${k}_$bit i(vcs$k)]
    }
}
for {set k 1} {$k <= 15} {incr k} {
    lappend lines {*}[corr_lines $k 0]
}

# each segment alone at the trim level with its correction at 0 and 63, then lifted to its carry
# by a test current; vref shows what the segment's current puts under the replica
for {set k 1} {$k <= 15} {incr k} {
    set lift [expr {max($k - 1, 0.5) * $test_current}]
    lappend lines "alter vgo$k dc = 0" "alter vgd$k dc = \$vv" "op" {*}[bench::reading segment_$k v(vout)] \
        {*}[bench::reading segment_ref_$k v(vref)] {*}[corr_lines $k 63] "op" \
        {*}[bench::reading segment_full_$k v(vout)] {*}[bench::reading segment_full_cs_$k i(vcs$k)] \
        {*}[corr_lines $k 0]
    if {!$lean} {
        lappend lines "alter iinj_main dc = $lift" "op" {*}[bench::reading segment_carry_$k v(vout)] \
            "alter vgo$k dc = \$vv" "alter vgd$k dc = 0" "op" {*}[bench::reading lift_$k v(vout)] \
            "alter iinj_main dc = 0"
    } else {
        lappend lines "alter vgo$k dc = \$vv" "alter vgd$k dc = 0"
    }
}

# LSB cells on the main ladder, alone and as a section, low and lifted
for {set j 0} {$j < 6} {incr j} {
    lappend lines "alter vgm$j dc = 0" "alter vga$j dc = \$vv" "op" {*}[bench::reading lsb_main_$j v(vout)] \
        "alter vgm$j dc = \$vv" "alter vga$j dc = 0"
}
lappend lines {*}[code_lines 63] "op" {*}[bench::reading lsb_section v(vout)]
if {!$lean} {
    lappend lines "alter iinj_main dc = [expr {14 * $test_current}]" "op" \
        {*}[bench::reading lsb_section_carry v(vout)] "alter iinj_main dc = 0"
}

# replica: dummy alone, each LSB cell with the dummy, then the whole reference
lappend lines "alter vrep_n dc = 0" "alter vdump_n dc = \$vv"
for {set j 0} {$j < 6} {incr j} {
    lappend lines "alter vgm$j dc = 0" "alter vga$j dc = \$vv"
}
lappend lines "op" {*}[bench::reading dummy v(vref)]
for {set j 0} {$j < 6} {incr j} {
    lappend lines "alter vgm$j dc = \$vv" "alter vga$j dc = 0" "op" {*}[bench::reading lsb_replica_$j v(vref)] \
        "alter vgm$j dc = 0" "alter vga$j dc = \$vv"
}
for {set j 0} {$j < 6} {incr j} {
    lappend lines "alter vgm$j dc = \$vv" "alter vga$j dc = 0"
}
lappend lines "op" {*}[bench::reading reference v(vref)] {*}[bench::reading reference_main v(vout)]

# carries with every correction code at mid-scale
if {!$lean} {
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines {*}[corr_lines $k 32]
    }
    foreach code [bench::carry_codes] {
        lappend lines {*}[code_lines $code] "op" {*}[bench::reading untrimmed_$code v(vout)]
    }
}
lappend lines ".endc" ".options klu" ".end"

puts "linearity: array readings in $dir"
if {[catch {
    if {$sweep} {
        set lines [sweep_deck $lines]
    }
    set array [bench::readings [bench::ngspice $dir array $lines]]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

# Check that every reading is there
set expected {base_main base_ref inject_main inject_ref lsb_section dummy reference reference_main}
for {set k 1} {$k <= 15} {incr k} {
    lappend expected corr0_$k segment_$k segment_ref_$k segment_full_$k segment_full_cs_$k
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend expected bit_${k}_$bit
    }
}
for {set j 0} {$j < 6} {incr j} {
    lappend expected lsb_main_$j lsb_replica_$j
}
if {!$lean} {
    lappend expected lsb_section_carry
    for {set k 1} {$k <= 15} {incr k} {
        lappend expected segment_carry_$k lift_$k
    }
    foreach code [bench::carry_codes] {
        lappend expected untrimmed_$code
    }
}
foreach name $expected {
    if {![dict exists $array $name]} {
        puts stderr "linearity: no reading $name"
        exit 1
    }
}
proc get {name} {
    global array
    return [dict get $array $name]
}

# Model parameters from the readings
# Only products of a current and a ladder transfer reach the ports of the extracted
# core, so the main ladder's inner transfers are taken at their design ratio to its
# measured output resistance; an inner resistor error then shows in the LSB current,
# and the replica's transfers follow from the same cells' readings on it. The test
# current enters at the vout port, so that resistance includes the port's tap, which
# carries no current in use: each segment's correction transfer is therefore taken from
# its own readings at codes 0 and 63.
set output_resistance [expr {([get inject_main] - [get base_main]) / $test_current}]
set parameters [dict create]
set currents {}
set levels {}
set slopes {}
set bits {}
set transfers {}
set crosses {}
for {set k 1} {$k <= 15} {incr k} {
    set current [expr {([get segment_$k] - [get base_main]) / $output_resistance}]
    lappend currents $k $current
    lappend levels $k [get segment_$k]
    # The lean modes read no slopes: a trim sits at the level where the currents were read,
    # where a slope moves the model's output by microvolts, and they take no model transfer
    if {$lean} {
        lappend slopes $k 0.0
    } else {
        set carry [expr {([get segment_carry_$k] - [get lift_$k]) / $output_resistance}]
        lappend slopes $k [expr {($carry - $current) / ([get segment_carry_$k] - [get segment_$k])}]
    }
    set correction 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        set bit_current [expr {[get bit_${k}_$bit] - [get corr0_$k]}]
        lappend bits [expr {6 * ($k - 1) + $bit}] $bit_current
        set correction [expr {$correction + $bit_current}]
    }
    lappend transfers $k [expr {([get segment_full_$k] - [get segment_$k]) / $correction}]
    lappend crosses $k [expr {([get segment_ref_$k] - [get base_ref]) / $current}]
}
set main {}
set replica {}
set lsb {}
set replica_current 0.0
for {set j 0} {$j < 6} {incr j} {
    set transfer [expr {$output_resistance * pow(2, $j - 5)}]
    set current [expr {([get lsb_main_$j] - [get base_main]) / $transfer}]
    lappend main $j $transfer
    lappend lsb $j $current
    lappend replica $j [expr {([get lsb_replica_$j] - [get dummy]) / $current}]
    set replica_current [expr {$replica_current + $current}]
}

# The dummy's current closes the replica on its own reading of the whole reference, so
# the model's reference equals the transistors' whatever the cells' readings share
set reference [expr {[get reference] - [get base_ref]}]
set cells 0.0
foreach {j transfer} $replica {j current} $lsb {
    set cells [expr {$cells + $transfer * $current}]
}
set dummy_current [expr {($reference - $cells) / [lindex $replica 1]}]
set replica_current [expr {$replica_current + $dummy_current}]

dict set parameters segment_current $currents
dict set parameters segment_level $levels
dict set parameters segment_slope $slopes
dict set parameters correction_bit $bits
dict set parameters correction_transfer $transfers
dict set parameters segment_cross $crosses
dict set parameters lsb_current $lsb
dict set parameters lsb_level [get lsb_section]
if {$lean} {
    dict set parameters lsb_slope 0.0
} else {
    set section [expr {[get lsb_section] - [get base_main]}]
    set section_carry [expr {[get lsb_section_carry] - [get lift_15]}]
    dict set parameters lsb_slope [expr {($section_carry / $section - 1) / ([get lsb_section_carry] - [get lsb_section])}]
}
dict set parameters dummy_current $dummy_current
dict set parameters main_transfer $main
dict set parameters replica_transfer $replica
dict set parameters replica_cross [expr {([get reference_main] - [get base_main]) / $replica_current}]

# Comparator at this seed and trim level
puts "linearity: comparator at the trim level [format %.4f [get reference]] V"
if {[catch {set comparator [bench::comparator $dir [get reference]]} message]} {
    puts stderr "linearity: $message"
    exit 1
}

# Model trim
# The transient benches' devices are silent, so the comparison with them takes no noise
if {$mode eq "codes"} {
    dict set comparator comparator_noise 0.0
}
if {[catch {set model [bench::trim $dir $parameters $comparator $seed]} message]} {
    puts stderr "linearity: $message"
    exit 1
}
set codes [dict get $model codes]
if {$mode eq "codes"} {
    # find where segment 8 meets the reference between two codes, the point that both searches seek;
    # the offset on bit 5 makes code 32 lower than code 31, so the searches, which start at 32, find
    # the last crossing
    set bits8 [lrange [dict get $parameters correction_bit] 84 95]
    set main_top [lindex [dict get $parameters main_transfer] end]
    set previous ""
    for {set code 0} {$code < 64} {incr code} {
        set correction 0.0
        foreach {index current} $bits8 {
            if {($code >> ($index - 42)) & 1} {
                set correction [expr {$correction + $current}]
            }
        }
        set segment [dict get $parameters segment_current 8]
        set difference [expr {$main_top * $segment + [dict get $parameters correction_transfer 8] * $correction
            + [dict get $parameters replica_cross] * $replica_current
            - $reference - [dict get $parameters segment_cross 8] * ($segment + $correction)}]
        if {$previous ne "" && $previous < 0 && $difference >= 0} {
            set balance [expr {$code - $difference / ($difference - $previous)}]
        }
        set previous $difference
    }
    if {[info exists balance]} {
        puts [format "linearity: segment 8 balances at code %.2f" $balance]
    }
    puts [format "model_code_8 = %d" [dict get $codes 8]]
    exit 0
}

# Carries on transistors with the model's codes, at the run's own conditions
set bench::header $env(SIGNOFF_HEADER)
if {$mode eq "hold"} {
    puts "linearity: carries held at $env(SIGNOFF_TEMP) C and $env(SIGNOFF_VDD) V"
}
set lines [deck_head "Liltrim carries with the model's trim codes"]
dict for {segment code} $codes {
    lappend lines {*}[corr_lines $segment $code]
}
set carry_codes [bench::carry_codes]
if {$sweep} {
    set carry_codes [lsort -integer $carry_codes]
}
foreach code $carry_codes {
    lappend lines {*}[code_lines $code] "op" {*}[bench::reading trimmed_$code v(vout)]
}
lappend lines ".endc" ".options klu" ".end"
puts "linearity: carries with the model's codes"
if {[catch {
    if {$sweep} {
        set lines [sweep_deck $lines]
    }
    set trimmed [bench::readings [bench::ngspice $dir trimmed $lines]]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}
set transistor_levels(trimmed) [dict create]
foreach code [bench::carry_codes] {
    if {![dict exists $trimmed trimmed_$code]} {
        puts stderr "linearity: no trimmed reading at code $code"
        exit 1
    }
    dict set transistor_levels(trimmed) $code [dict get $trimmed trimmed_$code]
}
set dnl(trimmed) [bench::carry_dnl $transistor_levels(trimmed)]
set model_dnl(trimmed) [bench::carry_dnl [bench::levels [dict get $model transfer trimmed]]]

# Report the held part's carries against the model's at the trim
set lsb [dac::lsb [dict get $transistor_levels(trimmed) 0] [dict get $transistor_levels(trimmed) 1023]]
if {$mode eq "hold"} {
    for {set k 1} {$k <= 15} {incr k} {
        puts [format "linearity: carry %2d code %2d  held %7.3f  model at the trim %7.3f LSB" \
            $k [dict get $codes $k] [lindex $dnl(trimmed) $k-1] [lindex $model_dnl(trimmed) $k-1]]
    }
    for {set k 1} {$k <= 15} {incr k} {
        puts [format "trim_code_%d = %d" $k [dict get $codes $k]]
    }
    puts [format "full_scale_v = %.5f" [expr {[dict get $transistor_levels(trimmed) 1023] - [dict get $transistor_levels(trimmed) 0]}]]
    puts [format "dnl_held_lsb = %.4f" [expr {abs([dac::worst $dnl(trimmed)])}]]
    exit 0
}

# Report what the ladders share in trim
puts [format "linearity: replica lifts vout by %.4f mV, segment 8 lifts vref by %.4f mV" \
    [expr {1e3 * ([get reference_main] - [get base_main])}] [expr {1e3 * ([get segment_ref_8] - [get base_ref])}]]
for {set k 1} {$k <= 15} {incr k} {
    puts [format "linearity: carry %2d code %2d  trimmed %7.3f  model %7.3f LSB  correction transfer %.2f ohm" \
        $k [dict get $codes $k] [lindex $dnl(trimmed) $k-1] [lindex $model_dnl(trimmed) $k-1] \
        [dict get $parameters correction_transfer $k]]
}
for {set k 1} {$k <= 15} {incr k} {
    puts [format "trim_code_%d = %d" $k [dict get $codes $k]]
}
puts [format "output_resistance_ohm = %.2f" $output_resistance]
puts [format "full_scale_v = %.5f" [expr {[dict get $transistor_levels(trimmed) 1023] - [dict get $transistor_levels(trimmed) 0]}]]
puts [format "replica_lift_lsb = %.4f" [expr {([get reference_main] - [get base_main]) / $lsb}]]
puts [format "comparator_offset_mv = %.4f" [expr {1e3 * [dict get $comparator comparator_offset]}]]
puts [format "comparator_noise_uv = %.2f" [expr {1e6 * [dict get $comparator comparator_noise]}]]
puts [format "dnl_trimmed_lsb = %.4f" [expr {abs([dac::worst $dnl(trimmed)])}]]
if {$lean} {
    exit 0
}

# Untrimmed carries and the model against the transistors
foreach code [bench::carry_codes] {
    dict set transistor_levels(untrimmed) $code [get untrimmed_$code]
}
set dnl(untrimmed) [bench::carry_dnl $transistor_levels(untrimmed)]
set model_dnl(untrimmed) [bench::carry_dnl [bench::levels [dict get $model transfer untrimmed]]]
set errors {}
foreach transistor $dnl(trimmed) modelled $model_dnl(trimmed) {
    lappend errors [expr {$modelled - $transistor}]
}
set untrimmed_errors {}
foreach transistor $dnl(untrimmed) modelled $model_dnl(untrimmed) {
    lappend untrimmed_errors [expr {$modelled - $transistor}]
}

# SFDR of the trimmed model's static transfer
puts "linearity: SFDR of the trimmed model"
set transfer [dict get $model transfer trimmed]
set samples [lmap code [spectrum::sine_codes 1024 31 10] {lindex $transfer $code}]
lassign [spectrum::sfdr $samples 31] sfdr spur_bin
set bins [spectrum::magnitudes $samples]
set handle [open [file join $dir spectrum.txt] w]
puts $handle "# bin dBc, trimmed model, static transfer, 31 cycles in 1024 samples"
set tone [lindex $bins 31]
for {set bin 1} {$bin < [llength $bins]} {incr bin} {
    puts $handle [format "%d %.3f" $bin [expr {20 * log10(max([lindex $bins $bin], 1e-30) / $tone)}]]
}
close $handle

# Correction step at 31 to 32 of segment 8, in mean steps
set step_bits [lrange [dict get $parameters correction_bit] 84 95]
set mean_step [expr {0}]
foreach {index current} $step_bits {
    set mean_step [expr {$mean_step + $current}]
}
set mean_step [expr {$mean_step / 63.0}]
set step32 [expr {[lindex $step_bits 11]}]
foreach {index current} [lrange $step_bits 0 9] {
    set step32 [expr {$step32 - $current}]
}

# Report
for {set k 1} {$k <= 15} {incr k} {
    puts [format "linearity: carry %2d untrimmed %7.3f  model %7.3f LSB" \
        $k [lindex $dnl(untrimmed) $k-1] [lindex $model_dnl(untrimmed) $k-1]]
}
puts [format "linearity: SFDR spur in bin %d" $spur_bin]
puts [format "corr_step32_steps = %.4f" [expr {$step32 / $mean_step}]]
puts [format "model_error_untrimmed_lsb = %.4f" [expr {abs([dac::worst $untrimmed_errors])}]]
puts [format "dnl_untrimmed_lsb = %.4f" [expr {abs([dac::worst $dnl(untrimmed)])}]]
puts [format "model_error_lsb = %.4f" [expr {abs([dac::worst $errors])}]]
puts [format "sfdr_db = %.2f" $sfdr]
