# Tests of the real-number model's parameter file and trim levels

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tb model_bench.tcl]
set work [file join [file dirname [file normalize [info script]]] .. build model_tests]
file delete -force $work
file mkdir $work

# Nominal parameters: segments 56 LSB on a 1 kOhm top node, 0.25 LSB steps, the reference at
# 64.0625 LSB, a quiet comparator
set unit 0.78125e-6
proc nominal {} {
    global unit
    set parameters [dict create]
    foreach name {segment_current segment_level segment_slope correction_bit correction_transfer segment_cross
            lsb_current main_transfer replica_transfer} {
        dict set parameters $name {}
    }
    for {set k 1} {$k <= 15} {incr k} {
        dict lappend parameters segment_current $k [expr {56 * $unit}]
        dict lappend parameters segment_level $k 0.045
        dict lappend parameters segment_slope $k 0.0
        dict lappend parameters correction_transfer $k 1000.0
        dict lappend parameters segment_cross $k 0.0
        for {set bit 0} {$bit < 6} {incr bit} {
            dict lappend parameters correction_bit [expr {6 * ($k - 1) + $bit}] [expr {$unit / 4 * (1 << $bit)}]
        }
    }
    for {set j 0} {$j < 6} {incr j} {
        dict lappend parameters lsb_current $j 25e-6
        dict lappend parameters main_transfer $j [expr {1000.0 / (1 << (5 - $j))}]
        dict lappend parameters replica_transfer $j [expr {1000.0 / (1 << (5 - $j))}]
    }
    dict set parameters lsb_level 0.049
    dict set parameters lsb_slope 0.0
    dict set parameters dummy_current 26.5625e-6
    dict set parameters replica_cross 0.0
    dict set parameters comparator_offset 0.0
    dict set parameters comparator_noise 0.0
    dict set parameters noise_seed 1
    return $parameters
}

# Code of segment 8 after the model's trim
proc trimmed {parameters} {
    set dir [file join $::work model_[incr ::run]]
    file mkdir $dir
    set path [file join $dir model.params]
    bench::write_parameters $path $parameters
    return [dict get [bench::model $dir $path] codes 8]
}
set run 0
set base [trimmed [nominal]]

test model-nominal {a nominal segment lands a quarter step under code 32.25} -body {
    set base
} -result 32

test model-replica-lift {a loaded replica that lifts vout by 1 LSB lowers the code by 4} -body {
    # 176.5625 uA of replica current through 4.425 Ohm
    expr {[trimmed [dict replace [nominal] replica_cross [expr {0.78125e-3 / 176.5625e-6}]]] - $base}
} -result -4

test model-segment-lift {a segment that lifts vref by 1 LSB raises the code by 4} -body {
    # 64 LSB of segment current at the landing code through 15.625 Ohm
    set parameters [nominal]
    dict set parameters segment_cross [lreplace [dict get $parameters segment_cross] 15 15 15.625]
    expr {[trimmed $parameters] - $base}
} -result 4

test model-correction-transfer {a correction transfer of 2 kOhm doubles every step, so the segment lands at half the code} -body {
    set parameters [nominal]
    dict set parameters correction_transfer [lreplace [dict get $parameters correction_transfer] 15 15 2000.0]
    trimmed $parameters
} -result 16

# Run the model on a parameter file and return what its log says when it fails
proc refused {parameters {extra ""}} {
    set dir [file join $::work model_[incr ::run]]
    file mkdir $dir
    set path [file join $dir model.params]
    bench::write_parameters $path $parameters
    set handle [open $path a]
    puts -nonewline $handle $extra
    close $handle
    if {![catch {bench::model $dir $path}]} {
        return "accepted"
    }
    set handle [open [file join $dir model.log] r]
    set text [read $handle]
    close $handle
    return $text
}

test model-missing-scalar {a file without comparator_noise fails} -body {
    refused [dict remove [nominal] comparator_noise]
} -match glob -result {*scalar parameters missing*}

test model-garbled {a line whose value is not a number fails} -body {
    refused [nominal] "lsb_level low\n"
} -match glob -result {*unreadable line*}

# Transfer of the model with held codes
proc held {parameters codes} {
    set dir [file join $::work model_[incr ::run]]
    file mkdir $dir
    set path [file join $dir model.params]
    bench::write_parameters $path $parameters
    return [bench::model $dir $path $codes]
}
proc held_codes {args} {
    set result [dict create]
    for {set k 1} {$k <= 15} {incr k} {
        dict set result $k 32
    }
    foreach {k code} $args {
        dict set result $k $code
    }
    return $result
}

test model-held-known {segment 1 held at 36 gives 56 + 9 LSB at code 64, segment 2 at 28 adds 56 + 7} -body {
    set model [held [nominal] [held_codes 1 36 2 28]]
    set levels [dict get $model transfer trimmed]
    list [dict get $model codes 1] [dict get $model codes 2] [format %.8f [lindex $levels 64]] \
        [format %.8f [expr {[lindex $levels 128] - [lindex $levels 64]}]]
} -result {36 28 0.05078125 0.04921875}

test model-held-garbled {a held code outside 0 to 63 fails before the model runs} -body {
    held [nominal] [held_codes 4 70]
} -returnCodes error -match glob -result {*segment 4 is not a 6-bit code*}

cleanupTests
