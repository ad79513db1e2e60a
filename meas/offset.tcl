# Comparator offset and memory from ramp records

# Read ramp (mV), decision (0 or 1), delay (ns) and kind records
proc read_ramp_record {path} {
    if {![file exists $path]} {
        error "offset: no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set records {}
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        # skip the one header line that wrdata writes
        if {$lineNumber == 1 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 2 && [llength $fields] != 4} {
            error "offset: $path line $lineNumber: expected two or four columns, got \"$line\""
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "offset: $path line $lineNumber: not a number in \"$line\""
            }
        }
        lassign $fields ramp decision delay kind
        if {$decision != 0 && $decision != 1} {
            error "offset: $path line $lineNumber: decision must be 0 or 1, got $decision"
        }
        if {$delay eq ""} {
            set delay 0
            set kind 0
        }
        if {$kind != 0 && $kind != 1 && $kind != 2} {
            error "offset: $path line $lineNumber: kind must be 0, 1 or 2, got $kind"
        }
        lappend records [list [expr {double($ramp)}] [expr {int($decision)}] \
            [expr {double($delay)}] [expr {int($kind)}]]
    }
    if {[llength $records] == 0} {
        error "offset: $path holds no records"
    }
    return $records
}

# Find the input at which the decision turns from 0 to 1
proc crossing_mv {records label {settle 3} {maxChanges 5}} {
    set records [lsort -real -index 0 $records]
    set count [llength $records]
    if {$count < 2 * $settle} {
        error "offset: $label has $count records, at least [expr {2 * $settle}] are needed"
    }

    # check that both ends have settled
    set changes 0
    set zeros 0
    set previous [lindex $records 0 1]
    foreach record $records {
        set decision [lindex $record 1]
        if {$decision != $previous} {
            incr changes
        }
        if {$decision == 0} {
            incr zeros
        }
        set previous $decision
    }
    if {$changes == 0} {
        error "offset: $label: the decision never changes"
    }
    foreach record [lrange $records 0 [expr {$settle - 1}]] {
        if {[lindex $record 1] != 0} {
            error "offset: $label: the decision is not 0 at the low end of the ramp"
        }
    }
    foreach record [lrange $records end-[expr {$settle - 1}] end] {
        if {[lindex $record 1] != 1} {
            error "offset: $label: the decision is not 1 at the high end of the ramp"
        }
    }
    if {$changes > $maxChanges} {
        error "offset: $label: the decision changes $changes times and does not settle"
    }

    # Place the change after as many strobes as there are zeros. For a clean record this is the midpoint
    # of the two strobes around the change, and it stays unbiased when noise makes the decision chatter.
    set below [lindex $records [expr {$zeros - 1}] 0]
    set above [lindex $records $zeros 0]
    return [expr {($below + $above) / 2.0}]
}

# Crossing of one whole record file
proc offset_mv {path} {
    return [crossing_mv [read_ramp_record $path] $path]
}

# Keep the records of one kind
proc records_of_kind {records kind} {
    set kept {}
    foreach record $records {
        if {[lindex $record 3] == $kind} {
            lappend kept $record
        }
    }
    return $kept
}

# Small inputs that follow a large one, after checking that every large one was read right
proc after_large {path expected} {
    set records [read_ramp_record $path]
    set large [records_of_kind $records 1]
    set small [records_of_kind $records 2]
    if {[llength $large] == 0 || [llength $small] == 0} {
        error "offset: $path holds no large inputs or no small inputs after them"
    }
    foreach record $large {
        if {[lindex $record 1] != $expected} {
            error "offset: $path: a large input at [lindex $record 0] mV was read as [lindex $record 1]"
        }
    }
    return $small
}

# Half the width of the band in which decisions of a ramp are mixed. A comparator whose last
# decision pushes the next one the other way makes a ramp alternate there.
proc band_mv {records} {
    set highestZero ""
    set lowestOne ""
    foreach record $records {
        lassign $record ramp decision
        if {$decision == 0 && ($highestZero eq "" || $ramp > $highestZero)} {
            set highestZero $ramp
        }
        if {$decision == 1 && ($lowestOne eq "" || $ramp < $lowestOne)} {
            set lowestOne $ramp
        }
    }
    if {$highestZero eq "" || $lowestOne eq "" || $highestZero < $lowestOne} {
        return 0.0
    }
    return [expr {($highestZero - $lowestOne) / 2.0}]
}

# Memory after large inputs that were read as old, as the distance of the crossing from the
# offset. Where every small input keeps the old decision, the farthest one is a lower bound.
proc memory_after_large {path old offset} {
    set small [after_large $path $old]
    set direction [expr {$old == 0 ? 1.0 : -1.0}]
    set kept 1
    set farthest 0.0
    foreach record $small {
        if {[lindex $record 1] != $old} {
            set kept 0
        }
        set farthest [expr {max($farthest, $direction * ([lindex $record 0] - $offset))}]
    }
    if {$kept} {
        puts stderr "offset: $path: every small input kept the old decision; memory is at least $farthest mV"
        return $farthest
    }
    set memory [expr {$direction * ([crossing_mv $small $path 3 $::fineChanges] - $offset)}]
    return [expr {abs($memory) > [band_mv $small] ? $memory : [band_mv $small]}]
}

# Decision changes allowed on a fine ramp, where alternation is measured rather than refused
set fineChanges 15

# Offset, memory and decision time from the four fine ramps
proc comparator_figures {prefix {decisionFloor 0.1} {coarseTolerance 0.3}} {
    set up [read_ramp_record ${prefix}_up.txt]
    set down [read_ramp_record ${prefix}_down.txt]
    foreach {name records} [list up $up down $down] {
        if {[llength [records_of_kind $records 0]] != [llength $records]} {
            error "offset: ${prefix}_$name.txt holds large inputs"
        }
    }

    # offset as the mean of the two plain crossings
    set upAt [crossing_mv $up ${prefix}_up.txt 3 $::fineChanges]
    set downAt [crossing_mv $down ${prefix}_down.txt 3 $::fineChanges]
    set offset [expr {($upAt + $downAt) / 2.0}]
    set hysteresis [expr {($upAt - $downAt) / 2.0}]
    set band [expr {max([band_mv $up], [band_mv $down])}]

    # a small input after a large one of the other sign
    set afterLow [memory_after_large ${prefix}_up_after_low.txt 0 $offset]
    set afterHigh [memory_after_large ${prefix}_down_after_high.txt 1 $offset]

    set memory [expr {max(abs($hysteresis), $band, abs($afterLow), abs($afterHigh))}]

    # the fine ramps must sit on the coarse crossing
    set coarseAt [offset_mv ${prefix}_coarse.txt]
    if {abs($coarseAt - $offset) > $coarseTolerance} {
        error "offset: the coarse crossing $coarseAt mV lies more than $coarseTolerance mV from the offset $offset mV"
    }

    # slowest decision at least decisionFloor away from the offset
    set decision -1
    foreach record [concat $up $down] {
        if {abs([lindex $record 0] - $offset) >= $decisionFloor} {
            set decision [expr {max($decision, [lindex $record 2])}]
        }
    }
    if {$decision < 0} {
        error "offset: no strobe lies $decisionFloor mV or more from the offset"
    }

    return [dict create offset_mv $offset memory_mv $memory decision_ns $decision \
        hysteresis_mv $hysteresis band_mv $band memory_after_low_mv $afterLow memory_after_high_mv $afterHigh]
}

# Command-line entry point
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh offset.tcl FILE | PREFIX (reads PREFIX_up.txt, PREFIX_down.txt and the two after-large records)"
        exit 2
    }
    set argument [lindex $argv 0]
    if {[file isfile $argument]} {
        if {[catch {offset_mv $argument} result]} {
            puts stderr $result
            exit 1
        }
        puts "offset_mv = [format %.4f $result]"
        exit 0
    }
    if {[catch {comparator_figures $argument} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.4f $value]"
    }
}
