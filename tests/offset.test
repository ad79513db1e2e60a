# Offset measurement tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] meas offset.tcl]
set cases [file join $here cases]
source $script

proc case {name} {
    return [file join $::cases offset_$name.txt]
}

# Check a result to 1 uV
proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-3}]
}

# Known crossings
puts "offset: known crossings"
test known-crossing {midpoint of the two strobes around the change} -body {
    near [offset_mv [case known]] 0.75
} -result 1

test negative-offset {crossing below zero} -body {
    near [offset_mv [case negative]] -2.2
} -result 1

test positive-offset {crossing above zero, record in falling ramp order} -body {
    near [offset_mv [case positive]] 1.95
} -result 1

test chatter-settles {decision chatters near the crossing but settles} -body {
    near [offset_mv [case chatter]] -0.1
} -result 1

# Bad records
puts "offset: bad records"
test missing-file {a missing file fails} -body {
    offset_mv [case does_not_exist]
} -returnCodes error -match glob -result "*no such file*"

test empty-file {an empty file fails} -body {
    offset_mv [case empty]
} -returnCodes error -match glob -result "*no records*"

test garbled-file {a garbled file fails} -body {
    offset_mv [case garbled]
} -returnCodes error -match glob -result "*expected two or four columns*"

test voltage-not-decision {output voltages in place of decisions fail} -body {
    offset_mv [case level]
} -returnCodes error -match glob -result "*decision must be 0 or 1*"

test no-change {a record with no change fails} -body {
    offset_mv [case nochange]
} -returnCodes error -match glob -result "*never changes*"

test falling-decision {a decision that falls as the input rises fails} -body {
    offset_mv [case falling]
} -returnCodes error -match glob -result "*not 0 at the low end*"

test unsettled {a decision that keeps changing fails} -body {
    offset_mv [case unsettled]
} -returnCodes error -match glob -result "*does not settle*"

# Offset, memory and decision time from a set of ramps
puts "offset: memory from fine ramps"
# Copy one set of records into a scratch folder under the names that the bench writes
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] offset_test_[pid]]
proc memory_set {up down afterLow afterHigh {coarse known}} {
    set folder $::scratch
    file delete -force $folder
    file mkdir $folder
    foreach {part name} [list coarse $coarse up $up down $down up_after_low $afterLow down_after_high $afterHigh] {
        set source [file join $::cases memory_${name}_$part.txt]
        if {[file exists $source]} {
            file copy $source [file join $folder comparator_$part.txt]
        }
    }
    return [file join $folder comparator]
}

test memory-known {offset, hysteresis and the larger after-large memory} -body {
    set figures [comparator_figures [memory_set known known known known]]
    list [near [dict get $figures offset_mv] 0.5] [near [dict get $figures hysteresis_mv] 0.025] \
        [near [dict get $figures memory_after_low_mv] 0.065] [near [dict get $figures memory_after_high_mv] 0.035] \
        [near [dict get $figures memory_mv] 0.065]
} -result {1 1 1 1 1}

test memory-swapped {the worst memory is found in either order} -body {
    set figures [comparator_figures [memory_set known known swapped swapped]]
    list [near [dict get $figures memory_after_low_mv] 0.045] [near [dict get $figures memory_after_high_mv] 0.075] \
        [near [dict get $figures memory_mv] 0.075]
} -result {1 1 1}

test decision-time {slowest decision 0.1 mV or more from the offset} -body {
    near [dict get [comparator_figures [memory_set known known known known]] decision_ns] 3.0
} -result 1

test memory-band {decisions that alternate near the crossing count as memory} -body {
    set figures [comparator_figures [memory_set chatter known swapped swapped]]
    list [near [dict get $figures band_mv] 0.075] [near [dict get $figures offset_mv] 0.49] \
        [near [dict get $figures memory_mv] 0.075]
} -result {1 1 1}

test memory-stuck {small inputs that all keep the old decision give a lower bound} -body {
    near [dict get [comparator_figures [memory_set known known stuck known]] memory_mv] 0.2
} -result 1

test memory-misread {a large input read wrongly fails} -body {
    comparator_figures [memory_set known known misread known]
} -returnCodes error -match glob -result "*a large input*"

test memory-missing {a missing after-large record fails} -body {
    comparator_figures [memory_set known known known absent]
} -returnCodes error -match glob -result "*no such file*"

test memory-bad-kind {a kind outside 0, 1 and 2 fails} -body {
    comparator_figures [memory_set badkind known known known]
} -returnCodes error -match glob -result "*kind must be*"

test memory-far-coarse {fine ramps off the coarse crossing fail} -body {
    comparator_figures [memory_set known known known known far]
} -returnCodes error -match glob -result "*coarse crossing*"

# Command line
puts "offset: command line"
test command-line-value {prints the figure} -body {
    exec [info nameofexecutable] $script [case known]
} -result "offset_mv = 0.7500"

test command-line-set {prints every figure of a set} -body {
    set output [exec [info nameofexecutable] $script [memory_set known known known known]]
    list [string match "*offset_mv = 0.5000*" $output] [string match "*memory_mv = 0.0650*" $output]
} -result {1 1}

test command-line-error {exits non-zero on a missing file} -body {
    catch {exec [info nameofexecutable] $script [case does_not_exist]}
} -result 1

file delete -force $scratch
cleanupTests
