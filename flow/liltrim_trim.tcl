# Liltrim trim logic flow

set root [pwd]
set flow_dir [file join $root flow]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file normalize [file join $root build flow]]
}
set design liltrim_trim
set threads 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run a command into a log, failing with its tail
proc run_logged {label log args} {
    puts "flow: $label"
    flush stdout
    if {[catch {exec {*}$args >& $log}]} {
        set lines [split [string trimright [read_text $log]] \n]
        puts stderr [join [lrange $lines end-25 end] \n]
        fail "$label failed, see $log"
    }
}

# Find a number printed as 'name = value' in a log
proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        fail "no number for $name in the analysis log"
    }
    if {abs($value) > 1e6} { fail "$name is $value: nothing was timed" }
    return $value
}

# Check the tools and kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} { fail "$name is not set to a folder" }
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
}
set typical_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file isfile $typical_lib]} { fail "missing $typical_lib" }

# Start from an empty work folder
# Stale results would let make skip steps whose settings changed.
file mkdir $work
foreach folder {logs objects reports results analysis} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work analysis]
cd $work

# Run the stock flow up to the final report
# make runs in the work folder, where the flow also drops a few files of its own.
# An enclosing make's flags would leak into the flow's own sub-makes.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work NUM_CORES=$threads]
foreach {label target} {
    synthesis synth
    floorplan floorplan
    placement place
    "clock tree" cts
    routing route
    "final report" finish
} {
    run_logged $label [file join $work make_$target.log] {*}$make $target
}

set logs [file join $work logs sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set results [file join $work results sky130hd $design base]
set odb [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach path [list $odb $spef [file join $results 6_final.gds]] {
    if {![file isfile $path] || [file size $path] == 0} { fail "the flow left no $path" }
}

# Take the corners' Liberty from the final stage's log
set corners {}
set found [regexp -all -inline -line {^read_liberty -corner (\S+) (\S+)$} [read_text [file join $logs 6_report.log]]]
foreach {line corner lib} $found {
    dict set corners $corner $lib
}
if {[lsort [dict keys $corners]] ne {fast slow}} { fail "the final stage did not load a slow and a fast corner" }

# Count detailed-route violations
# The router rewrites its report after each pass, antenna repair included, so the
# report and the stage's metric both hold what the last pass left.
set drc_listed [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} [read_text [file join $logs 5_2_route.json]] -> drc_metric]} {
    fail "no detailed-route violation count in the route metrics"
}
set drc_violations [expr {max($drc_listed, $drc_metric)}]

# Analysis sessions
# Parasitics are read before the SDC, whose port budgets measure the built clock tree.
set session_head {
    read_liberty $::env(TRIM_LIBERTY)
    read_db $::env(TRIM_ODB)
    read_spef $::env(TRIM_SPEF)
    set ::clock_tree_built 1
    read_sdc $::env(TRIM_SDC)
    set out $::env(TRIM_OUT)
}
set timing_body {
    write_sdc -no_timestamp -digits 4 $out.sdc
    check_setup -verbose
    report_checks -path_delay max -format full_clock_expanded -digits 4 > $out.setup.rpt
    report_checks -path_delay min -format full_clock_expanded -digits 4 > $out.hold.rpt
    puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
    puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
}
set power_body {
    set_power_activity -input -activity 0.1
    report_power -digits 6 > $out.power.rpt
    puts "power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"
    puts "antenna_nets = [check_antennas -report_file $out.antenna.rpt]"
}

proc run_session {label name liberty body} {
    global work odb spef flow_dir threads session_head
    set out [file join $work analysis $name]
    write_text $out.tcl "$session_head$body"
    set ::env(TRIM_LIBERTY) $liberty
    set ::env(TRIM_ODB) $odb
    set ::env(TRIM_SPEF) $spef
    set ::env(TRIM_SDC) [file join $flow_dir constraint.sdc]
    set ::env(TRIM_OUT) $out
    run_logged $label $out.log openroad -no_init -no_splash -exit -threads $threads $out.tcl
    return [read_text $out.log]
}

# Time each corner alone
# Slack is the worst over OpenSTA sessions that each load one corner's Liberty, on the
# final database with the flow's extracted SPEF, under the project's SDC and its derates.
set setup_slack {}
set hold_slack {}
set derate_pct {}
dict for {corner lib} $corners {
    set log [run_session "timing: $corner" timing_$corner $lib $timing_body]
    lappend setup_slack [figure $log setup_slack_ns]
    lappend hold_slack [figure $log hold_slack_ns]

    # Read back the derates that the timer holds
    # write_sdc drops the type flags when cell and net delays share a factor.
    set derates {}
    foreach line [split [read_text [file join $work analysis timing_$corner.sdc]] \n] {
        if {![regexp {^set_timing_derate\s+(.*\S)\s+(\S+)$} $line -> options factor]} continue
        if {"-cell_check" in $options} continue
        set kinds {}
        foreach kind {cell_delay net_delay} {
            if {"-$kind" in $options} { lappend kinds $kind }
        }
        if {![llength $kinds]} { set kinds {cell_delay net_delay} }
        foreach kind $kinds {
            foreach side {early late} {
                if {"-$side" in $options} { dict lappend derates $kind,$side $factor }
            }
        }
    }
    foreach kind {cell_delay net_delay} {
        foreach side {early late} {
            if {![dict exists $derates $kind,$side]} { fail "no $side $kind derate at $corner" }
            foreach factor [dict get $derates $kind,$side] {
                lappend derate_pct [expr {abs(1.0 - $factor) * 100.0}]
            }
        }
    }
}

# Logic power at typical
# Every input toggles 0.1 times per 50 ns cycle, and the timer carries that activity
# through the logic; the clock tree toggles twice per cycle.
set log [run_session "power: typical" power $typical_lib $power_body]
set power_mw [expr {[figure $log power_w] * 1e3}]
set antenna_nets [figure $log antenna_nets]

# Figures
puts "route_violations = [expr {$drc_violations + int($antenna_nets)}]"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slack]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_slack]]
puts [format "derate_pct = %.4g" [tcl::mathfunc::min {*}$derate_pct]]
puts [format "logic_power_mw = %.4f" $power_mw]
