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

# Compare the stored code of segment 8 with the model's on the same circuit
# The model reads its parameters from operating points of this run's netlist and corner. A run
# with mismatch is left out, because the operating-point deck would draw its mismatch in another order.
set run_deck [file join $env(SIGNOFF_DIR) run.sp]
set handle [open $run_deck r]
set deck [split [read $handle] \n]
close $handle
if {[lsearch -exact $deck ".param MC_MM_SWITCH=0"] < 0} {
    puts "top: mismatch run, model codes not compared"
    exit 0
}
set cut [lsearch -exact $deck ".include cells.spice"]
if {$cut < 0} {
    puts stderr "top: no cell include in $run_deck"
    exit 1
}
if {[catch {dac::readings [file join $env(SIGNOFF_DIR) run.log] {segment8_code}} stored]} {
    puts stderr "top: $stored"
    exit 1
}
set work [file join $env(SIGNOFF_DIR) model_codes]
file mkdir $work
set header [file join $work header.spice]
set handle [open $header w]
puts $handle [join [lrange $deck 0 $cut-1] \n]
close $handle
set env(SIGNOFF_HEADER) $header
set env(SIGNOFF_NETLIST) [file join $env(SIGNOFF_DIR) cells.spice]
set env(SIGNOFF_DIR) $work
puts "top: model trim on this circuit in $work"
if {[catch {exec tclsh [file join [pwd] tb linearity.tcl] codes 2>@1} output]} {
    puts stderr "top: model trim failed: $output"
    exit 1
}
if {![regexp -line {^model_code_8 = (\d+)$} $output -> model_code]} {
    puts stderr "top: no model code in: $output"
    exit 1
}
regexp -line {^linearity: segment 8 balances at code .*$} $output balance
if {[info exists balance]} {
    puts "top: model: [string range $balance 11 end]"
}
set transistor_code [dict get $stored segment8_code]
puts [format "top: segment 8 stored %d by the logic, %d by the model" [expr {int($transistor_code)}] $model_code]
puts [format "model_code_difference = %d" [expr {abs($model_code - int($transistor_code))}]]
