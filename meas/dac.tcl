# DAC measurements

namespace eval dac {}

# Check one reading
proc dac::number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) == Inf} {
        error "$what is not a finite number: '$value'"
    }
    return $number
}

# LSB from the measured end points
proc dac::lsb {zero full {steps 1023}} {
    set zero [dac::number $zero "zero-scale output"]
    set full [dac::number $full "full-scale output"]
    if {$full <= $zero} {
        error "full scale $full is not above zero scale $zero"
    }
    return [expr {($full - $zero) / $steps}]
}

# DNL of one code step, in LSB
proc dac::step_dnl {below above lsb} {
    set below [dac::number $below "output below the step"]
    set above [dac::number $above "output above the step"]
    set lsb [dac::number $lsb "LSB"]
    if {$lsb <= 0} {
        error "LSB $lsb is not positive"
    }
    return [expr {($above - $below) / $lsb - 1.0}]
}

# DNL of a step read against the upper level on both sides of the lower one, so that a linear drift cancels
proc dac::carry_dnl {above_first below above_last lsb} {
    set above_first [dac::number $above_first "output above the step, first reading"]
    set above_last [dac::number $above_last "output above the step, last reading"]
    return [dac::step_dnl $below [expr {0.5 * ($above_first + $above_last)}] $lsb]
}

# Largest magnitude of a list, sign kept
proc dac::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set worst [dac::number [lindex $values 0] "value"]
    foreach value $values {
        set value [dac::number $value "value"]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Time from an edge until a waveform stays within a band of its final value
proc dac::settle_time {times values edge final band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform needs at least two samples of time and value"
    }
    set edge [dac::number $edge "edge time"]
    set final [dac::number $final "final value"]
    set band [dac::number $band "band"]
    if {$band <= 0} {
        error "band $band is not positive"
    }
    set last_outside ""
    set previous -inf
    set after_edge 0
    foreach t $times v $values {
        set t [dac::number $t "time"]
        set v [dac::number $v "value"]
        if {$t <= $previous} {
            error "time does not increase at $t"
        }
        set previous $t
        if {$t < $edge} {
            continue
        }
        incr after_edge
        if {abs($v - $final) > $band} {
            set last_outside $t
        }
    }
    if {$after_edge < 2} {
        error "waveform ends before the edge at $edge"
    }
    if {abs($v - $final) > $band} {
        error "waveform never settles within $band of $final"
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    return [expr {$last_outside - $edge}]
}

# Settled level of a held code: the later of two readings, once it has moved no more than a limit
proc dac::settled_level {earlier later limit} {
    set earlier [dac::number $earlier "earlier held level"]
    set later [dac::number $later "later held level"]
    set limit [dac::number $limit "drift limit"]
    if {$limit <= 0} {
        error "drift limit $limit is not positive"
    }
    set drift [expr {$later - $earlier}]
    if {abs($drift) > $limit} {
        error [format "held level still moves by %.4g between its readings, more than %.4g" $drift $limit]
    }
    return $later
}

# Samples of a waveform from one time up to, not including, another
proc dac::window {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    set from [dac::number $from "window start"]
    set to [dac::number $to "window end"]
    if {$to <= $from} {
        error "window end $to is not after its start $from"
    }
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        set t [dac::number $t "time"]
        if {$t >= $from && $t < $to} {
            lappend kept_times $t
            lappend kept_values [dac::number $v "value"]
        }
    }
    if {[llength $kept_times] < 2} {
        error "fewer than two samples between $from and $to"
    }
    return [list $kept_times $kept_values]
}

# Read a two-column wrdata file
proc dac::read_wave {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set times {}
    set values {}
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] < 2} {
            close $handle
            error "unreadable line in $path: '$line'"
        }
        lappend times [dac::number [lindex $line 0] "time in $path"]
        lappend values [dac::number [lindex $line 1] "value in $path"]
    }
    close $handle
    if {[llength $times] < 2} {
        error "waveform file $path holds fewer than two samples"
    }
    return [list $times $values]
}

# Read named readings, printed as "name = value", from a simulator log
proc dac::readings {path names} {
    if {![file readable $path]} {
        error "no log file $path"
    }
    set handle [open $path r]
    array set found {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $names} {
            set found($name) $value
        }
    }
    close $handle
    set result {}
    foreach name $names {
        if {![info exists found($name)]} {
            error "no reading of $name in $path"
        }
        lappend result $name [dac::number $found($name) "reading $name in $path"]
    }
    return $result
}
