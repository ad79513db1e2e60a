# Tests of the model bench's measurements

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tb model_bench.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Ideal transfer of 1 mV a code, with one carry changed by a given step
proc transfer {carry step} {
    set levels {}
    set offset 0.0
    for {set code 0} {$code < 1024} {incr code} {
        if {$code == 64 * $carry} {
            set offset [expr {$offset + $step * 1e-3}]
        }
        lappend levels [expr {$code * 1e-3 + $offset}]
    }
    return $levels
}

# Carry DNL from a transfer
test carry-ideal {an ideal transfer has no carry error} -body {
    format %.6f [expr {abs([dac::worst [bench::carry_dnl [bench::levels [transfer 8 0.0]]]])}]
} -result 0.000000
test carry-known {carry 8 a quarter LSB short reads -0.25 there and nowhere else} -body {
    set dnl [bench::carry_dnl [bench::levels [transfer 8 -0.25]]]
    list [format %.3f [lindex $dnl 7]] [format %.3f [lindex $dnl 6]] [format %.3f [lindex $dnl 8]]
} -result {-0.250 0.000 0.000}
test carry-double {a step twice as long reads twice the error} -body {
    format %.3f [lindex [bench::carry_dnl [bench::levels [transfer 3 -0.5]]] 2]
} -result -0.500
test carry-sign {a carry a quarter LSB long reads +0.25, at carry 15} -body {
    format %.3f [lindex [bench::carry_dnl [bench::levels [transfer 15 0.25]]] 14]
} -result 0.250
test carry-missing {a transfer without code 1023 fails} -body {
    bench::carry_dnl [bench::levels [lrange [transfer 8 0.0] 0 1000]]
} -returnCodes error -match glob -result {*}
test carry-garbled {a garbled level fails} -body {
    bench::carry_dnl [bench::levels [lreplace [transfer 8 0.0] 511 511 abc]]
} -returnCodes error -match glob -result {*not a finite number*}

# Comparator offset and noise from its readings
proc comparator {zero one gain noise} {
    return [dict create output_zero $zero input_zero 0.0 output_one $one input_one 0.001 \
        comparator_gain $gain output_noise $noise]
}
test offset-known {outputs 8.5 mV apart at zero input with a gain of 17 balance at -0.5 mV} -body {
    set values [bench::comparator_values [comparator 0.0085 0.0255 17.0 850e-6] log]
    list [format %.4f [expr {1e3 * [dict get $values comparator_offset]}]] \
        [format %.1f [expr {1e6 * [dict get $values comparator_noise]}]]
} -result {-0.5000 50.0}
test offset-sign {outputs of the other sign balance at +0.5 mV} -body {
    format %.4f [expr {1e3 * [dict get [bench::comparator_values [comparator -0.0085 0.0085 17.0 850e-6] log] comparator_offset]}]
} -result 0.5000
test offset-double {half the gain reads twice the offset and the noise} -body {
    set values [bench::comparator_values [comparator 0.0085 0.0170 8.5 850e-6] log]
    list [format %.4f [expr {1e3 * [dict get $values comparator_offset]}]] \
        [format %.1f [expr {1e6 * [dict get $values comparator_noise]}]]
} -result {-1.0000 100.0}
test offset-missing {a missing reading fails} -body {
    bench::comparator_values [dict remove [comparator 0.0085 0.0255 17.0 850e-6] output_one] log
} -returnCodes error -match glob -result {comparator: no output_one*}
test offset-dead {a comparator with no gain fails} -body {
    bench::comparator_values [comparator 0.0085 0.0085 17.0 850e-6] log
} -returnCodes error -match glob -result {*not plausible*}

# Readings from a log
test readings-known {readings come back by tag} -body {
    set path [makeFile "reading segment_1 4.5E-05\nother line\nreading dummy 2.6e-05\n" readings_known.log]
    set values [bench::readings $path]
    list [format %.2e [dict get $values segment_1]] [format %.2e [dict get $values dummy]]
} -result {4.50e-05 2.60e-05}
test readings-garbled {a reading that is not a number fails} -body {
    bench::readings [makeFile "reading segment_1 nan\n" readings_garbled.log]
} -returnCodes error -match glob -result {*not a finite number*}
test readings-no-file {a missing log fails} -body {
    bench::readings [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {*}

# Seed of the run
test seed-set {a run with mismatch gives its seed} -body {
    set ::env(SIGNOFF_SEED) 17
    bench::seed
} -result 17
test seed-empty {a run without mismatch has seed 0} -body {
    set ::env(SIGNOFF_SEED) ""
    bench::seed
} -result 0
test seed-garbled {a seed that is not an integer fails} -body {
    set ::env(SIGNOFF_SEED) 1x
    bench::seed
} -returnCodes error -match glob -result {*not an integer*}

# Header of the trim's conditions
set run_header "* ss\n.include models.spice\n.option seed=3\n.temp -40\n.param vdd=1.62\n"
test trim-header-known {the trim header takes 27 C and 1.8 V and keeps the rest} -body {
    set path [bench::trim_header [makeFile $run_header run_header.spice] [file join [temporaryDirectory] trim_known.spice]]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    file delete $path
    string trim $text
} -result "* ss\n.include models.spice\n.option seed=3\n.temp 27\n.param vdd=1.8"
test trim-header-no-supply {a header without a vdd line fails} -body {
    bench::trim_header [makeFile "* ss\n.temp -40\n" run_no_supply.spice] [file join [temporaryDirectory] trim_no_supply.spice]
} -returnCodes error -match glob -result {*1 .temp and 0 vdd lines*}
test trim-header-two-temps {a header with two .temp lines fails} -body {
    bench::trim_header [makeFile "$run_header.temp 105\n" run_two_temps.spice] [file join [temporaryDirectory] trim_two.spice]
} -returnCodes error -match glob -result {*2 .temp and 1 vdd lines*}

# Held codes as the trim_code word
proc codes {args} {
    set result [dict create]
    for {set k 1} {$k <= 15} {incr k} {
        dict set result $k 0
    }
    foreach {k code} $args {
        dict set result $k $code
    }
    return $result
}
test code-word-first {segment 1 at code 1 sets bit 0} -body {
    bench::code_word [codes 1 1]
} -result 00000000000000000000001
test code-word-last {segment 15 at code 63 sets bits 84 to 89, segment 2 at code 32 bit 11} -body {
    bench::code_word [codes 15 63 2 32]
} -result 3f000000000000000000800
test code-word-range {a code of 64 fails} -body {
    bench::code_word [codes 8 64]
} -returnCodes error -match glob -result {*segment 8 is not a 6-bit code*}
test code-word-missing {a missing segment fails} -body {
    bench::code_word [dict remove [codes] 9]
} -returnCodes error -match glob -result {*no held code for segment 9*}

cleanupTests
