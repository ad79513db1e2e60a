# Tests of the DAC measurements

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas dac.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# LSB from full scale
test lsb-known {0.8 V over 1023 steps} -body {
    format %.6e [dac::lsb 0.0 0.8]
} -result 7.820137e-04
test lsb-offset {zero scale is subtracted, not added} -body {
    format %.6e [dac::lsb 0.1 0.9]
} -result 7.820137e-04
test lsb-reversed {full scale below zero scale fails} -body {
    dac::lsb 0.8 0.0
} -returnCodes error -match glob -result {full scale * is not above zero scale*}
test lsb-garbled {a word in place of a reading fails} -body {
    dac::lsb 0.0 nan
} -returnCodes error -match glob -result {*not a finite number*}
test lsb-missing {an empty reading fails} -body {
    dac::lsb {} 0.8
} -returnCodes error -match glob -result {*not a finite number*}

# DNL of one step
test dnl-ideal {a step of exactly one LSB is zero DNL} -body {
    format %.6f [dac::step_dnl 0.5 0.501 0.001]
} -result 0.000000
test dnl-double {a step of two LSB is +1, which catches a factor of 2} -body {
    format %.6f [dac::step_dnl 0.5 0.502 0.001]
} -result 1.000000
test dnl-low {a step of 0.7 LSB is -0.3} -body {
    format %.6f [dac::step_dnl 0.5 0.5007 0.001]
} -result -0.300000
test dnl-swapped {levels given in the wrong order give a large negative DNL} -body {
    format %.6f [dac::step_dnl 0.501 0.5 0.001]
} -result -2.000000
test dnl-zero-lsb {a zero LSB fails} -body {
    dac::step_dnl 0.5 0.501 0
} -returnCodes error -match glob -result {LSB * is not positive}

# DNL of a step read on both sides
test carry-known {a 0.8 LSB step between two equal upper levels is -0.2} -body {
    format %.6f [dac::carry_dnl 0.5008 0.5 0.5008 0.001]
} -result -0.200000
test carry-drift {a linear drift of 0.2 LSB a reading cancels} -body {
    format %.6f [dac::carry_dnl 0.5008 0.5002 0.5012 0.001]
} -result -0.200000
test carry-drift-reversed {a drift the other way cancels too} -body {
    format %.6f [dac::carry_dnl 0.5012 0.5002 0.5008 0.001]
} -result -0.200000
test carry-double {a step of two LSB is +1, which catches a factor of 2} -body {
    format %.6f [dac::carry_dnl 0.502 0.5 0.502 0.001]
} -result 1.000000
test carry-swapped {the lower level in place of an upper one gives a large negative DNL} -body {
    format %.6f [dac::carry_dnl 0.5 0.501 0.501 0.001]
} -result -1.500000
test carry-garbled {a garbled first reading fails} -body {
    dac::carry_dnl abc 0.5 0.501 0.001
} -returnCodes error -match glob -result {*first reading*not a finite number*}
test carry-missing {a missing last reading fails} -body {
    dac::carry_dnl 0.501 0.5 {} 0.001
} -returnCodes error -match glob -result {*last reading*not a finite number*}

# Worst of a list, both orders
test worst-negative-last {the largest magnitude is negative and last} -body {
    dac::worst {0.1 0.2 -0.3}
} -result -0.3
test worst-negative-first {the same values in the other order} -body {
    dac::worst {-0.3 0.2 0.1}
} -result -0.3
test worst-positive {a positive worst keeps its sign} -body {
    dac::worst {-0.1 0.45 0.2}
} -result 0.45
test worst-empty {an empty list fails} -body {
    dac::worst {}
} -returnCodes error -result {no values to take the worst of}
test worst-garbled {a garbled value fails} -body {
    dac::worst {0.1 x 0.2}
} -returnCodes error -match glob -result {*not a finite number*}

# Settling time
proc exponential {tau final} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.1}]
        lappend times $t
        lappend values [expr {$t < 5 ? 0.0 : $final * (1 - exp(-($t - 5) / $tau))}]
    }
    return [list $times $values]
}
test settle-known {one time constant of 2 ns to 1% takes ln(100) x 2 ns} -body {
    lassign [exponential 2.0 1.0] times values
    set settle [dac::settle_time $times $values 5.0 1.0 0.01]
    expr {abs($settle - 2.0 * log(100)) < 0.11}
} -result 1
test settle-double {a time constant twice as long settles twice as late} -body {
    lassign [exponential 4.0 1.0] times values
    set settle [dac::settle_time $times $values 5.0 1.0 0.01]
    expr {abs($settle - 4.0 * log(100)) < 0.11}
} -result 1
test settle-edge {the time counts from the edge given, not from zero} -body {
    lassign [exponential 2.0 1.0] times values
    set late [dac::settle_time $times $values 6.0 1.0 0.01]
    set early [dac::settle_time $times $values 5.0 1.0 0.01]
    format %.1f [expr {$early - $late}]
} -result 1.0
test settle-falling {a falling step settles like a rising one} -body {
    lassign [exponential 2.0 -1.0] times values
    set settle [dac::settle_time $times $values 5.0 -1.0 0.01]
    expr {abs($settle - 2.0 * log(100)) < 0.11}
} -result 1
test settle-never {a waveform that ends outside the band fails} -body {
    lassign [exponential 20.0 1.0] times values
    dac::settle_time $times $values 5.0 1.0 0.01
} -returnCodes error -match glob -result {waveform never settles*}
test settle-backwards {time that does not increase fails} -body {
    dac::settle_time {0 1 1 2} {0 1 1 1} 0.5 1.0 0.1
} -returnCodes error -match glob -result {time does not increase*}

# Waveform files
test wave-read {a two-column file reads back} -body {
    lassign [dac::read_wave [file join $cases wave_known.txt]] times values
    list [llength $times] [lindex $values end]
} -result {4 1.0}
test wave-missing {a missing file fails} -body {
    dac::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {no waveform file*}
test wave-garbled {a garbled line fails} -body {
    dac::read_wave [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*not a finite number*}
test wave-empty {an empty file fails} -body {
    dac::read_wave [file join $cases wave_empty.txt]
} -returnCodes error -match glob -result {*fewer than two samples}

# Named readings from a log
test readings-known {readings come back by name, in the order asked} -body {
    dac::readings [file join $cases log_known.txt] {vout_full vout_zero}
} -result {vout_full 0.7874 vout_zero 2.4e-8}
test readings-missing {a name that the log lacks fails} -body {
    dac::readings [file join $cases log_known.txt] {vout_zero vout_middle}
} -returnCodes error -match glob -result {no reading of vout_middle*}
test readings-garbled {a reading that is not a number fails} -body {
    dac::readings [file join $cases log_garbled.txt] {vout_zero}
} -returnCodes error -match glob -result {*not a finite number*}
test readings-no-file {a missing log fails} -body {
    dac::readings [file join $cases no_such_log.txt] {vout_zero}
} -returnCodes error -match glob -result {no log file*}

# Window of a waveform
test window-known {samples from the start up to, not including, the end} -body {
    dac::window {0 1 2 3 4 5} {10 11 12 13 14 15} 2 5
} -result {{2.0 3.0 4.0} {12.0 13.0 14.0}}
test window-reversed {an end before the start fails} -body {
    dac::window {0 1 2 3 4 5} {10 11 12 13 14 15} 5 2
} -returnCodes error -match glob -result {window end * is not after its start*}
test window-short {a window with one sample fails} -body {
    dac::window {0 1 2 3 4 5} {10 11 12 13 14 15} 2 3
} -returnCodes error -match glob -result {fewer than two samples*}
test window-garbled {a garbled value inside the window fails} -body {
    dac::window {0 1 2 3} {10 x 12 13} 0 3
} -returnCodes error -match glob -result {*not a finite number*}
test window-unequal {times and values of unequal length fail} -body {
    dac::window {0 1 2 3} {10 11 12} 0 3
} -returnCodes error -match glob -result {waveform has 4 times and 3 values}

# Settled level of a held code
test settled-known {a level that has stopped moving is the later reading} -body {
    dac::settled_level 0.80001 0.80002 0.0001
} -result 0.80002
test settled-rising {a level still rising by more than the limit fails} -body {
    dac::settled_level 0.8000 0.8003 0.0001
} -returnCodes error -match glob -result {held level still moves by 0.0003 *}
test settled-falling {a level still falling by more than the limit fails} -body {
    dac::settled_level 0.8003 0.8000 0.0001
} -returnCodes error -match glob -result {held level still moves by -0.0003 *}
test settled-limit {a drift limit that is not positive fails} -body {
    dac::settled_level 0.8 0.8 0
} -returnCodes error -match glob -result {drift limit * is not positive}
test settled-garbled {a garbled reading fails} -body {
    dac::settled_level 0.8 x 0.0001
} -returnCodes error -match glob -result {*not a finite number*}

# Step bench figures from a known record: full-scale rise with 4 ns, fall with 2 ns, carry with 3 ns; the rise
# is read from its own long hold
set root [file dirname [file dirname [file normalize [info script]]]]
proc step_post {case args} {
    global root cases
    set env_saved [array get ::env]
    set ::env(SIGNOFF_DIR) [file join $cases $case]
    set code [catch {exec tclsh [file join $root tb step_post.tcl] {*}$args 2>@1} output]
    array set ::env $env_saved
    return [list $code $output]
}
test step-carry {carry alone prints the carry figures only} -body {
    cd $root
    step_post step_known carry
} -result {0 {step_dnl_lsb = -0.0000
settle_ns = 2.000}}
test step-full {the full-scale rise and fall settle in 4 ln 2046 and 2 ln 2046 ns, to the sample below} -body {
    cd $root
    lindex [step_post step_known carry full] 1
} -result {step_dnl_lsb = -0.0000
settle_ns = 2.000
full_hold_error_lsb = 0.0000
full_rise_settle_ns = 30.000
full_fall_settle_ns = 15.000}
test step-tail {a fall that keeps a tail of 1.1 LSB past its hold fails, and the other figures still print} -body {
    cd $root
    lassign [step_post step_tail carry full] code output
    list $code [regexp {full_rise_settle_ns = 30.000} $output] [regexp {full_fall_settle_ns} $output] \
        [regexp {full-scale fall: waveform never settles} $output]
} -result {1 1 0 1}
test step-slow-tail {a rise with a 2 LSB tail of 1 us settles in 1 us ln 4, to the sample below, against its settled level} -body {
    cd $root
    lindex [step_post step_slow_tail carry full] 1
} -result {step_dnl_lsb = 0.0018
settle_ns = 2.000
full_hold_error_lsb = -1.8220
full_rise_settle_ns = 1386.000
full_fall_settle_ns = 15.000}
test step-drifting {a full-scale level that still moves by 0.05 LSB fails, and the fall still prints} -body {
    cd $root
    lassign [step_post step_drifting carry full] code output
    list $code [regexp {full_rise_settle_ns} $output] [regexp {full_fall_settle_ns = 15.000} $output] \
        [regexp {full-scale level: held level still moves} $output]
} -result {1 0 1 1}
test step-carry-ignores-hold {carry alone reads no long hold, as the core bench prints none} -body {
    cd $root
    step_post step_carry_only carry
} -result {0 {step_dnl_lsb = -0.0000
settle_ns = 2.000}}
test step-no-hold {a run that wrote no record of the long hold fails} -body {
    cd $root
    lassign [step_post step_no_hold carry full] code output
    list $code [regexp {no waveform file .*hold_vout.txt} $output]
} -result {1 1}
test step-no-edges {a record without the full-scale edges fails when they are asked for} -body {
    cd $root
    lindex [step_post step_carry_only carry full] 0
} -result 1
test step-no-argument {a run that names no steps fails} -body {
    cd $root
    lindex [step_post step_known] 0
} -result 1
test step-unknown-argument {a misspelt step fails} -body {
    cd $root
    lindex [step_post step_known carry ful] 0
} -result 1

cleanupTests
