# Settling of the step bench

source [file join [pwd] meas dac.tcl]
set dir $env(SIGNOFF_DIR)

# Take the steps to judge from the arguments
if {$argv ni {carry {carry full}}} {
    puts stderr "step: usage: tclsh tb/step_post.tcl carry ?full?"
    exit 1
}
set names {vout_zero vout_full vout_below vout_final edge_time}
if {"full" in $argv} {
    lappend names edge_fall edge_half hold_edge vout_held vout_settled
}

# Read the levels, the clock edges and the waveform
if {[catch {dac::readings [file join $dir run.log] $names} readings]
        || [catch {dac::read_wave [file join $dir step_vout.txt]} wave]} {
    puts stderr "step: [expr {[info exists wave] ? $wave : $readings}]"
    exit 1
}
array set reading $readings
lassign $wave times values

# Settle within half an LSB of the final level, from the clock edge that takes 512
set lsb [dac::lsb $reading(vout_zero) $reading(vout_full)]
set band [expr {0.5 * $lsb}]
set settle [dac::settle_time $times $values $reading(edge_time) $reading(vout_final) $band]
puts [format "step_dnl_lsb = %.4f" [dac::step_dnl $reading(vout_below) $reading(vout_final) $lsb]]
puts [format "settle_ns = %.3f" [expr {$settle * 1e9}]]
if {"full" ni $argv} {
    exit 0
}

# Read the rise that is held for 8 us
if {[catch {dac::read_wave [file join $dir hold_vout.txt]} hold_wave]} {
    puts stderr "step: $hold_wave"
    exit 1
}
lassign $hold_wave hold_times hold_values

# Take the full-scale level at the end of that hold, once it moves by less than 0.02 LSB in its last 2 us
set failed 0
set steps {}
if {[catch {dac::settled_level $reading(vout_held) $reading(vout_settled) [expr {0.02 * $lsb}]} settled]} {
    puts stderr "step: full-scale level: $settled"
    set failed 1
    set settled $reading(vout_full)
} else {
    puts [format "full_hold_error_lsb = %.4f" [expr {($reading(vout_full) - $settled) / $lsb}]]
    lappend steps rise $hold_times $hold_values $reading(hold_edge) [lindex $hold_times end] $settled
}

# Judge the rise against the settled full-scale level, and the fall against the zero level of the start,
# which the operating point set
set band [expr {0.5 * [dac::lsb $reading(vout_zero) $settled]}]
lappend steps fall $times $values $reading(edge_fall) $reading(edge_half) $reading(vout_zero)
foreach {name step_times step_values edge end final} $steps {
    if {[catch {
        lassign [dac::window $step_times $step_values $edge $end] window_times window_values
        dac::settle_time $window_times $window_values $edge $final $band
    } settle]} {
        puts stderr "step: full-scale $name: $settle"
        set failed 1
        continue
    }
    puts [format "full_%s_settle_ns = %.3f" $name [expr {$settle * 1e9}]]
}
exit $failed
