# Datasheet curves from a sign-off run

# Usage: tclsh doc/plot_figures.tcl SPEC_DIR OUT_DIR "RUN NAME"
# SPEC_DIR is the spec folder of `signoff run signoff/liltrim.toml` (build/signoff/liltrim/spec).
if {[llength $argv] != 3} {
    puts stderr "plots: usage: tclsh doc/plot_figures.tcl SPEC_DIR OUT_DIR \"RUN NAME\""
    exit 1
}
lassign $argv spec out run
file mkdir [file join $out data]

# Fail with a message
proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Lines of a file
proc lines {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# Write a data file
proc write_data {name rows} {
    global out
    set path [file join $out data $name]
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle
    return $path
}

# Run gnuplot on a script
proc gnuplot {name script} {
    global out
    set path [file join $out data $name.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 720,420 font 'DejaVu Sans,10'"
    puts $handle "set output '[file join $out $name.png]'"
    puts $handle "set grid"
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot failed on $name: $message"
    }
    puts "plots: wrote [file join $out $name.png]"
}

# Carry DNL at each corner, first sample
set plots {}
foreach corner {tt slow fast} {
    set trimmed_rows [dict create]
    set untrimmed_rows [dict create]
    foreach line [lines [file join $spec linearity ${corner}_sample_1 command.log]] {
        if {[regexp {^linearity: carry +(\d+) code +\d+ +trimmed +(\S+) +model +(\S+) LSB} $line -> carry trimmed model]} {
            dict set trimmed_rows $carry [list $trimmed $model]
        } elseif {[regexp {^linearity: carry +(\d+) untrimmed +(\S+) +model +(\S+) LSB$} $line -> carry untrimmed]} {
            dict set untrimmed_rows $carry $untrimmed
        }
    }
    if {[dict size $trimmed_rows] != 15 || [dict size $untrimmed_rows] != 15} {
        fail "[dict size $trimmed_rows] trimmed and [dict size $untrimmed_rows] untrimmed carries of 15 in the\
            $corner linearity log"
    }
    set rows {}
    for {set carry 1} {$carry <= 15} {incr carry} {
        lassign [dict get $trimmed_rows $carry] trimmed model
        lappend rows "$carry $trimmed [dict get $untrimmed_rows $carry] $model"
    }
    set path [write_data carry_dnl_$corner.txt $rows]
    lappend plots "'$path' using 1:2 with linespoints title '$corner trimmed'" \
        "'$path' using 1:3 with points title '$corner untrimmed'"
}
gnuplot carry_dnl "set title 'Major-carry DNL, core extracted, model trim codes ($run, sample 1)'
set xlabel 'carry (segment k on)'
set ylabel 'DNL (LSB)'
set xrange \[0.5:15.5\]
set yrange \[-1:1\]
set key outside right
plot [join $plots {, }], 0.5 with lines dashtype 2 lc 'black' title 'limit', -0.5 with lines dashtype 2 lc 'black' notitle"

# Yield: worst trimmed carry DNL of every sample
set histogram {}
set counts {}
foreach temperature {-40 105} {
    set values {}
    foreach folder [glob -nocomplain -directory [file join $spec yield] slow_temp_${temperature}_sample_*] {
        foreach line [lines [file join $folder command.log]] {
            if {[regexp {^worst_carry_dnl_lsb = (\S+)$} $line -> value]} {
                lappend values $value
            }
        }
    }
    if {[llength $values] == 0} {
        fail "no yield samples at $temperature C"
    }
    lappend counts "[llength $values] at $temperature C"
    set bins [lrepeat 30 0]
    foreach value $values {
        set bin [expr {min(29, int($value / 0.02))}]
        lset bins $bin [expr {[lindex $bins $bin] + 1}]
    }
    set rows {}
    for {set bin 0} {$bin < 30} {incr bin} {
        lappend rows "[expr {($bin + 0.5) * 0.02}] [lindex $bins $bin]"
    }
    lappend histogram "'[write_data yield_$temperature.txt $rows]' using 1:2 with boxes title '$temperature C'"
}
gnuplot yield_histogram "set title 'Worst trimmed carry |DNL| of each model sample, slow, 1.62 V ($run)'
set xlabel 'worst |DNL| over the fifteen carries (LSB)'
set ylabel 'samples of [join $counts { and }]'
set style fill transparent solid 0.5
set boxwidth 0.018
set xrange \[0:0.6\]
set arrow from 0.5, graph 0 to 0.5, graph 1 nohead dashtype 2
plot [join $histogram {, }]"

# Comparator ramps at tt
# The records hold the input at each strobe in mV, taken at its settled value.
set ramps {}
set shift 0.0
foreach direction {up down} point {7 6} {
    set rows {}
    foreach line [lrange [lines [file join $spec comparator tt comparator_$direction.txt]] 1 end] {
        if {[llength $line] >= 2} {
            lappend rows "[expr {1e3 * [lindex $line 0]}] [expr {[lindex $line 1] + $shift}]"
        }
    }
    if {[llength $rows] < 10} {
        fail "comparator $direction ramp has [llength $rows] strobes"
    }
    lappend ramps "'[write_data comparator_$direction.txt $rows]' using 1:2 with points pt $point title 'ramp $direction'"
    set shift -0.05
}
gnuplot comparator_ramp "set title 'Comparator decisions on slow ramps at tt, no mismatch, schematic ($run)'
set xlabel 'input difference at the strobe (uV)'
set ylabel 'decision (ramp down drawn 0.05 lower)'
set yrange \[-0.2:1.2\]
set xrange \[-60:60\]
plot [join $ramps {, }]"

# Steps at each corner, from the clock edge
set carry_plots {}
set full_plots {}
foreach corner {tt slow fast} {
    unset -nocomplain zero full settled
    set edge ""
    set full_edge ""
    foreach line [lines [file join $spec step $corner run.log]] {
        regexp {^edge_time\s*=\s*(\S+)} $line -> edge
        regexp {^hold_edge\s*=\s*(\S+)} $line -> full_edge
        regexp {^vout_zero\s*=\s*(\S+)} $line -> zero
        regexp {^vout_full\s*=\s*(\S+)} $line -> full
        regexp {^vout_settled\s*=\s*(\S+)} $line -> settled
    }
    if {$edge eq "" || $full_edge eq "" || ![info exists zero] || ![info exists full] || ![info exists settled]} {
        fail "step levels or edges missing in the $corner step log"
    }
    set lsb [expr {($full - $zero) / 1023.0}]
    set carry_rows {}
    set final ""
    foreach line [lines [file join $spec step $corner step_vout.txt]] {
        if {[llength $line] != 2} continue
        lassign $line time value
        set since [expr {($time - $edge) * 1e9}]
        if {$since >= -5 && $since <= 40} {
            lappend carry_rows "$since [expr {($value - $zero) / $lsb}]"
        }
    }
    set full_rows {}
    foreach line [lines [file join $spec step $corner hold_vout.txt]] {
        if {[llength $line] != 2} continue
        lassign $line time value
        set since [expr {($time - $full_edge) * 1e9}]
        if {$since >= 0 && $since <= 80} {
            lappend full_rows "$since [expr {($value - $settled) / $lsb}]"
        }
    }
    if {[llength $carry_rows] < 10 || [llength $full_rows] < 10} {
        fail "too few points of the $corner steps"
    }
    lappend carry_plots "'[write_data step_carry_$corner.txt $carry_rows]' using 1:2 with lines title '$corner'"
    lappend full_plots "'[write_data step_full_$corner.txt $full_rows]' using 1:2 with lines title '$corner'"
}
gnuplot step_carry "set title '511 to 512 step into 2 pF, core extracted ($run)'
set xlabel 'time from the update clock edge (ns)'
set ylabel 'output (LSB of the corner)'
set yrange \[510:513\]
plot [join $carry_plots {, }]"
gnuplot step_full "set title '0 to 1023 step into 2 pF, core extracted, against the level after 8 us ($run)'
set xlabel 'time from the update clock edge (ns)'
set ylabel 'output - settled level (LSB of the corner)'
set yrange \[-4:2\]
set arrow from 40, graph 0 to 40, graph 1 nohead dashtype 2
plot [join $full_plots {, }], 0.5 with lines dashtype 3 lc 'black' title '0.5 LSB', -0.5 with lines dashtype 3 lc 'black' notitle"

# Spectrum of the trimmed model at tt
set rows {}
foreach line [lines [file join $spec linearity tt_sample_1 spectrum.txt]] {
    if {[llength $line] == 2 && [string is integer -strict [lindex $line 0]]} {
        lappend rows "[expr {[lindex $line 0] * 20.0 / 1024}] [lindex $line 1]"
    }
}
if {[llength $rows] != 512} {
    fail "spectrum has [llength $rows] bins of 512"
}
gnuplot spectrum "set title 'Trimmed model, static transfer, 605.5 kHz at 20 MS/s, tt sample 1 ($run)'
set xlabel 'frequency (MHz)'
set ylabel 'dBc'
set yrange \[-120:5\]
plot '[write_data spectrum.txt $rows]' using 1:(-120):(0):(\$2 + 120) with vectors nohead notitle"
