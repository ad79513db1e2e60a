# Reset test of the synthesised trim logic

set tag reset
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [work_folder reset]

# Find the tools and the kit's cell views
foreach tool {yosys iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $cells lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set primitives [file join $cells verilog primitives.v]
set models [file join $cells verilog sky130_fd_sc_hd.v]
set rtl [file join $root rtl liltrim_trim.sv]
set bench [file join $root tests logic liltrim_reset_tb.sv]
foreach path [list $liberty $primitives $models $rtl $bench] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
set netlist [file join $work liltrim_trim_netlist.v]
set yosys_log [file join $work yosys.log]
set build_log [file join $work iverilog.log]
set sim_log [file join $work reset.log]
file delete -force $netlist $yosys_log $build_log $sim_log

# Synthesise to the kit's cells
# The lpflow cells are isolation and keeper cells for switched power domains, which
# the logic does not have, so abc is kept off them.
puts "reset: synthesis of [file tail $rtl] to sky130_fd_sc_hd (tt, 25 C, 1.80 V)"
set script [file join $work synth.ys]
set handle [open $script w]
puts $handle "read_slang $rtl"
puts $handle "synth -top liltrim_trim"
puts $handle "dfflibmap -liberty $liberty"
puts $handle "abc -liberty $liberty -dont_use *lpflow*"
puts $handle "opt_clean"
puts $handle "stat -liberty $liberty"
puts $handle "write_verilog -noattr $netlist"
close $handle
if {[catch {exec yosys -s $script >& $yosys_log}]} {
    puts [tail $yosys_log 20]
    fail "synthesis failed, see $yosys_log"
}
if {![file exists $netlist]} {
    fail "synthesis wrote no netlist, see $yosys_log"
}

# Check the netlist: kit cells only, nothing initialised
set handle [open $netlist r]
set text [read $handle]
close $handle
set flops [regexp -all {sky130_fd_sc_hd__(df|sdf|edf)[a-z]*_[0-9]+ } $text]
if {[regexp {\$_[A-Z]|\$dff|\$adff|\$dlatch} $text]} {
    fail "generic cells left in the netlist, see $netlist"
}
if {[regexp {\minitial\M} $text]} {
    fail "the netlist initialises registers, see $netlist"
}
if {$flops == 0} {
    fail "no flip-flops in the netlist, see $netlist"
}
puts "reset: netlist has $flops kit flip-flops, none initialised"

# Build the netlist with the kit's functional cell models
puts "reset: building the Icarus simulation"
set vvp_file [file join $work liltrim_reset_tb.vvp]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s liltrim_reset_tb -o $vvp_file \
                 $bench $netlist $primitives $models >& $build_log}]} {
    puts [tail $build_log 20]
    fail "iverilog failed, see $build_log"
}

# Simulate and keep the log
puts "reset: simulation"
set unknown ""
set before ""
set log [open $sim_log w]
set pipe [open "|vvp -n $vvp_file 2>@1" r]
while {[gets $pipe line] >= 0} {
    puts $log $line
    puts $line
    regexp {^reset_unknown_outputs = ([0-9]+)$} $line -> unknown
    regexp {^reset: ([0-9]+) of [0-9]+ output bits unknown before reset} $line -> before
    regexp {^reset: segment [0-9]+ trimmed in [0-9]+ cycles to code ([0-9]+), expected ([0-9]+)} $line -> code expected
}
close $log
if {[catch {close $pipe}]} {
    fail "vvp failed, see $sim_log"
}

# Judge the log
if {$before eq ""} {
    fail "no count of unknown outputs before reset in $sim_log"
}
if {$before == 0} {
    fail "no output unknown before reset, so the power-up state was not unknown"
}
if {![info exists code]} {
    fail "no trimmed code in $sim_log"
}
if {$code != $expected} {
    fail "the netlist trimmed code $code instead of $expected"
}
if {$unknown eq ""} {
    fail "no reset_unknown_outputs line in $sim_log"
}
puts "reset: $before unknown output bits before reset, $unknown after"
