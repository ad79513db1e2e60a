# Spectrum measurements

namespace eval spectrum {}

# Magnitude of every bin from 0 to N/2 of a real record
# A plain DFT is enough for 1024 points; the twiddle table keeps it to one sine a point.
proc spectrum::magnitudes {samples} {
    set count [llength $samples]
    if {$count < 8} {
        error "record of $count samples is too short"
    }
    set index 0
    foreach value $samples {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "sample $index is not a finite number: '$value'"
        }
        incr index
    }
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos(2 * $pi * $n / $count)}]
        lappend sines [expr {sin(2 * $pi * $n / $count)}]
    }
    set result {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach value $samples {
            set real [expr {$real + $value * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) % $count}]
        }
        lappend result [expr {hypot($real, $imaginary)}]
    }
    return $result
}

# SFDR in dB of a coherent record with the tone in bin cycles
# DC is left out; every other bin up to N/2 counts as a spur.
proc spectrum::sfdr {samples cycles} {
    set bins [spectrum::magnitudes $samples]
    if {$cycles < 1 || $cycles >= [llength $bins] - 1} {
        error "tone bin $cycles lies outside the record"
    }
    set tone [lindex $bins $cycles]
    set spur 0.0
    set spur_bin 0
    for {set bin 1} {$bin < [llength $bins]} {incr bin} {
        if {$bin == $cycles} continue
        if {[lindex $bins $bin] > $spur} {
            set spur [lindex $bins $bin]
            set spur_bin $bin
        }
    }
    if {$tone <= 0.0} {
        error "no tone in bin $cycles"
    }
    if {$spur <= 0.0} {
        error "no spur found: the record holds a pure tone only"
    }
    return [list [expr {20 * log10($tone / $spur)}] $spur_bin]
}

# Codes of a full-scale sine, cycles periods in count samples
proc spectrum::sine_codes {count cycles bits} {
    set pi [expr {acos(-1)}]
    set middle [expr {((1 << $bits) - 1) / 2.0}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        lappend codes [expr {int(round($middle + $middle * sin(2 * $pi * $cycles * $n / $count)))}]
    }
    return $codes
}
