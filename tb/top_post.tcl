# Liltrim whole-circuit figures from the top bench's readings

source [file join [pwd] meas dac.tcl]

# Read the output levels and the end of the trim
if {[catch {dac::readings [file join $env(SIGNOFF_DIR) run.log] {vout_zero vout_full vout_above_first vout_below vout_above trim_end}} levels]} {
    puts stderr "top: $levels"
    exit 1
}
array set level $levels

# Check that the trim ended before code 0 was taken at 1950 ns
if {$level(trim_end) >= 1950e-9} {
    puts stderr [format "top: the trim ended at %.1f ns, after the conversion codes began" [expr {$level(trim_end) * 1e9}]]
    exit 1
}

# LSB from full scale; the 511 to 512 step holds segment 8 against the LSB section, read against the
# mean of the 512 levels on either side of 511
set lsb [dac::lsb $level(vout_zero) $level(vout_full)]
set dnl [dac::carry_dnl $level(vout_above_first) $level(vout_below) $level(vout_above) $lsb]
puts [format "lsb_mv = %.5f" [expr {$lsb * 1e3}]]
puts [format "trim_error_lsb = %.4f" [expr {abs($dnl)}]]
puts [format "carry_dnl_lsb = %.4f" [expr {abs($dnl)}]]
