# Trim logic bench around the model

set tag logic
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [work_folder logic]

# Find the tools and the sources
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
set rtl [file join $root rtl liltrim_trim.sv]
set model [file join $root model liltrim_model.sv]
set bench [file join $root tests logic liltrim_trim_tb.sv]
set misses_file [file join $root tests cases logic_misses.txt]
foreach path [list $rtl $model $bench $misses_file] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}

# Nominal readings
# One LSB is 0.78125 uA at the top node of the main ladder (1 kOhm to vout), and a
# correction step is a quarter of that. The dummy carries 1.0625 LSB cells into node 0,
# which puts the replica a quarter step above 64 LSB.
set unit 0.78125e-6
set nominal_units 56.0
set step_current [expr {$unit / 4.0}]
set lsb_cell 25e-6
set dummy 26.5625e-6

# Segment deviations from 56 LSB, in LSB
set scattered {-1.93 0.41 -0.62 1.17 -0.08 0.88 -1.36 0.23 1.71 -0.47 0.05 -1.12 0.64 1.49 -0.29}
set shuffled {0.57 -1.44 1.02 -0.21 -1.87 0.36 1.28 -0.73 0.19 1.93 -0.95 0.71 -0.12 -1.58 0.44}
set spread {7.31 -7.06 3.52 -2.18 5.67 0.93 -4.44 1.61 -0.37 6.12 -5.83 2.74 -1.29 4.08 -6.55}

# Put segments 3 and 6 on ties
# An offset of 2.3 steps against crossings at codes 33.1 and 30.8 makes the two
# searches differ by an odd number of codes.
set tie_offset [expr {2.3 * $step_current * 1000.0}]
set tied [lreplace [lreplace $scattered 2 2 -0.2125] 5 5 0.3625]

# Push segment 4 below and segment 11 above the correction range
set saturated [lreplace [lreplace $scattered 3 3 -12.0] 10 10 10.5]

# Parameter files: deviations, comparator offset (V), noise (V), seed
set files [dict create \
    plus      [list $scattered 0.5e-3 0.0 1] \
    zero      [list $scattered 0.0 0.0 1] \
    minus     [list $shuffled -0.9e-3 0.0 1] \
    wide      [list $scattered 2.4e-3 0.0 1] \
    tie_plus  [list $tied $tie_offset 0.0 1] \
    tie_minus [list $tied [expr {-$tie_offset}] 0.0 1] \
    saturate  [list $saturated 0.5e-3 0.0 1] \
    spread    [list $spread -0.3e-3 0.0 1] \
    noise     [list $scattered 0.5e-3 40e-6 5]]

proc write_params {path deviations offset noise seed} {
    global unit nominal_units step_current lsb_cell dummy
    set handle [open $path w]
    set k 0
    foreach deviation $deviations {
        incr k
        puts $handle [format "segment_current %d %.12e" $k [expr {($nominal_units + $deviation) * $unit}]]
        puts $handle "segment_level $k 0.045"
        puts $handle "segment_slope $k -1e-9"
        puts $handle "correction_transfer $k 1000.0"
        puts $handle "segment_cross $k 0.0"
        for {set b 0} {$b < 6} {incr b} {
            set index [expr {6 * ($k - 1) + $b}]
            puts $handle [format "correction_bit %d %.12e" $index [expr {$step_current * (1 << $b)}]]
        }
    }
    for {set j 0} {$j < 6} {incr j} {
        puts $handle "lsb_current $j $lsb_cell"
        puts $handle [format "main_transfer %d %.6f" $j [expr {1000.0 / (1 << (5 - $j))}]]
        puts $handle [format "replica_transfer %d %.6f" $j [expr {1000.0 / (1 << (5 - $j))}]]
    }
    puts $handle "lsb_level 0.049"
    puts $handle "lsb_slope -1e-4"
    puts $handle "dummy_current $dummy"
    puts $handle "replica_cross 0.0"
    puts $handle [format "comparator_offset %.12e" $offset]
    puts $handle "comparator_noise $noise"
    puts $handle "noise_seed $seed"
    close $handle
}

# Write the parameter files
set params [file join $work params]
file mkdir $params
dict for {name values} $files {
    lassign $values deviations offset noise seed
    write_params [file join $params $name.params] $deviations $offset $noise $seed
}
puts "logic: [dict size $files] parameter files in $params"

# Build the bench with the model and the logic
set vvp_file [file join $work liltrim_trim_tb.vvp]
set build_log [file join $work iverilog.log]
set sim_log [file join $work model_bench.log]
file delete -force $vvp_file $build_log $sim_log
puts "logic: building the Icarus bench"
if {[catch {exec iverilog -g2012 -s liltrim_trim_tb -o $vvp_file $rtl $model $bench >& $build_log}]} {
    puts [tail $build_log 20]
    fail "iverilog failed, see $build_log"
}

# Simulate and keep the log
puts "logic: simulation"
set start [clock milliseconds]
set passed ""
set failed ""
set failing {}
set case_count 0
set unparsed 0
set log [open $sim_log w]
set pipe [open "|vvp -n $vvp_file +liltrim_params=[file join $params plus.params] +logic_params=$params 2>@1" r]
while {[gets $pipe line] >= 0} {
    puts $log $line
    puts $line
    if {[regexp {^case } $line]} {
        if {[regexp {^case ([A-Za-z0-9_]+): (pass|FAIL)( |$)} $line -> name verdict]} {
            incr case_count
            if {$verdict eq "FAIL"} {
                lappend failing $name
            }
        } else {
            incr unparsed
        }
    }
    regexp {^logic: ([0-9]+) passed, ([0-9]+) failed$} $line -> passed failed
}
close $log
if {[catch {close $pipe}]} {
    fail "vvp failed, see $sim_log"
}
puts "logic: simulation took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

# Judge the log
if {$passed eq ""} {
    fail "no summary line in $sim_log"
}
if {$unparsed > 0} {
    fail "$unparsed case lines not understood in $sim_log"
}
if {$case_count != $passed + $failed || [llength $failing] != $failed} {
    fail "summary of $passed passed and $failed failed does not match $case_count case lines"
}

# Read the listed misses
set handle [open $misses_file r]
set misses {}
foreach entry [split [read $handle] \n] {
    set entry [string trim $entry]
    if {$entry ne "" && ![string match "#*" $entry]} {
        lappend misses $entry
    }
}
close $handle

# Count every failure, listed or not
foreach name $misses {
    if {[lsearch -exact $failing $name] >= 0} {
        puts "listed miss $name: fails"
    } else {
        puts "listed miss $name: passes"
    }
}
foreach name $failing {
    if {[lsearch -exact $misses $name] < 0} {
        puts "unlisted failure $name"
    }
}
puts "failures = $failed"
