# Tests of the spectrum measurements

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas spectrum.tcl]

# Record of a tone in bin 31 and one spur
proc record {count spur_bin spur_amplitude {spur_sign 1}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {sin(2 * $pi * 31 * $n / $count)
            + $spur_sign * $spur_amplitude * cos(2 * $pi * $spur_bin * $n / $count) + 0.25}]
    }
    return $samples
}

# Known spur
test sfdr-known {a spur 60 dB below the tone in bin 93} -body {
    lassign [spectrum::sfdr [record 1024 93 1e-3] 31] value bin
    format "%.2f %d" $value $bin
} -result {60.00 93}
test sfdr-double {a spur twice as large reads 6.02 dB less} -body {
    lassign [spectrum::sfdr [record 1024 93 2e-3] 31] value bin
    format "%.2f %d" $value $bin
} -result {53.98 93}
test sfdr-sign {a spur of the other sign has the same size} -body {
    lassign [spectrum::sfdr [record 1024 62 1e-3 -1] 31] value bin
    format "%.2f %d" $value $bin
} -result {60.00 62}
test sfdr-dc {the offset in bin 0 is not a spur} -body {
    lassign [spectrum::sfdr [record 1024 200 1e-4] 31] value bin
    format "%.2f %d" $value $bin
} -result {80.00 200}
test sfdr-wrong-bin {a tone looked for in the wrong bin reads below zero} -body {
    lassign [spectrum::sfdr [record 1024 93 1e-3] 93] value bin
    format "%.2f %d" $value $bin
} -result {-60.00 31}
test sfdr-garbled {a garbled sample fails} -body {
    spectrum::sfdr [lreplace [record 64 9 1e-3] 5 5 abc] 3
} -returnCodes error -match glob -result {sample 5 is not a finite number*}
test sfdr-empty {an empty record fails} -body {
    spectrum::sfdr {} 31
} -returnCodes error -match glob -result {*too short*}
test sfdr-outside {a tone bin beyond half the record fails} -body {
    spectrum::sfdr [record 64 9 1e-3] 40
} -returnCodes error -match glob -result {*outside the record*}

# Sine codes
test sine-codes {a full-scale 10-bit sine spans 0 to 1023 and starts at mid-scale} -body {
    set codes [spectrum::sine_codes 1024 31 10]
    list [lindex $codes 0] [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes] [llength $codes]
} -result {512 0 1023 1024}

cleanupTests
