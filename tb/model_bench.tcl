# Model parameters from transistor benches

namespace eval bench {}

set bench::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $bench::root meas dac.tcl]

# Simulator header of the decks: the run's own, or the trim's in a held-trim bench
set bench::header [expr {[info exists env(SIGNOFF_HEADER)] ? $env(SIGNOFF_HEADER) : ""}]

# Conditions of the production trim on the tester
set bench::trim_temp 27
set bench::trim_vdd 1.8

# Copy a run's header with the trim's temperature and supply, keeping its process, passives and seed
proc bench::trim_header {header path} {
    set handle [open $header r]
    set lines [split [read $handle] \n]
    close $handle
    set temps [lsearch -all -regexp $lines {^\.temp\s}]
    set supplies [lsearch -all -regexp $lines {^\.param vdd\s*=}]
    if {[llength $temps] != 1 || [llength $supplies] != 1} {
        error "trim header: $header has [llength $temps] .temp and [llength $supplies] vdd lines, not one each"
    }
    lset lines [lindex $temps 0] ".temp $bench::trim_temp"
    lset lines [lindex $supplies 0] ".param vdd=$bench::trim_vdd"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Mismatch seed of this run, 0 where the run has none
proc bench::seed {} {
    global env
    if {![info exists env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) eq ""} {
        return 0
    }
    if {![string is integer -strict $env(SIGNOFF_SEED)]} {
        error "SIGNOFF_SEED is not an integer: '$env(SIGNOFF_SEED)'"
    }
    return $env(SIGNOFF_SEED)
}

# Write a deck and its init file, run ngspice, return the log
proc bench::ngspice {dir name lines} {
    set deck [file join $dir $name.spice]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set log [file join $dir $name.log]
    set errors [file join $dir $name.err]
    puts "bench: running ngspice on $name"
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > $log 2> $errors}]
    cd $here
    if {$failed} {
        error "ngspice failed on $name, see $log and $errors"
    }
    foreach path [list $log $errors] {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error} $line] || [regexp {no such vector|Too many iterations} $line]} {
                error "ngspice: $line (in $path)"
            }
        }
    }
    return $log
}

# Readings printed as "reading TAG VALUE", into a dict
proc bench::readings {log} {
    set handle [open $log r]
    set result [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^reading (\S+) (\S+)$} $line -> tag value]} {
            dict set result $tag [dac::number $value "reading $tag"]
        }
    }
    close $handle
    return $result
}

# Control lines that print one reading of an expression
proc bench::reading {tag expression} {
    return [list "let r_$tag = $expression" "echo \"reading $tag \$&r_$tag\""]
}

# Comparator at this seed: bias copy, preamplifier and latch at the trim level
# The offset is the input difference at which the preamplifier's outputs balance, from
# two operating points; the latch's own offset, divided by the preamplifier gain, is
# left out. The noise is an estimate from .noise: the comparator with 1 kOhm kit
# resistors and the 2 pF MIM at its inputs, as the ladders present, integrated from 100 kHz up and
# referred to the input by the gain at 100 kHz. KLU breaks .noise, so a deck that
# holds the comparator keeps the sparse solver.
proc bench::comparator_circuit {level} {
    set lines {}
    for {set copy 1} {$copy <= 4} {incr copy} {
        lappend lines "xcmp_b$copy cmp_vb cmp_vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74"
    }
    lappend lines "icmp_bias cmp_vb 0 25u" "xcmp_cb cmp_vb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1" \
        "vcmp_p cmp_sp 0 $level ac 0.5" "vcmp_n cmp_sn 0 $level ac -0.5" \
        "xcmp_rp cmp_sp cmp_inp 0 sky130_fd_pr__res_high_po w=5.73 l=17" \
        "xcmp_rn cmp_sn cmp_inn 0 sky130_fd_pr__res_high_po w=5.73 l=17" \
        "xcmp_cp cmp_inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1" \
        "xcmp_cn cmp_inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1" \
        "xcmp_pre cmp_inp cmp_inn 0 vdd cmp_vb cmp_outp cmp_outn vdd 0 liltrim_preamp" \
        "xcmp_latch cmp_outp cmp_outn 0 vdd cmp_out vdd 0 liltrim_latch" \
        "xcmp_load cmp_out 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1"
    return $lines
}

proc bench::comparator_control {level} {
    set output "v(cmp_outp) - v(cmp_outn)"
    set input "v(cmp_inp) - v(cmp_inn)"
    return [list \
        "op" {*}[bench::reading output_zero $output] {*}[bench::reading input_zero $input] \
        "alter vcmp_p dc = [expr {$level + 0.0005}]" "alter vcmp_n dc = [expr {$level - 0.0005}]" \
        "op" {*}[bench::reading output_one $output] {*}[bench::reading input_one $input] \
        "alter vcmp_p dc = $level" "alter vcmp_n dc = $level" \
        "ac dec 50 100k 10g" "let response = abs(($output) / ($input))" \
        {*}[bench::reading comparator_gain "response\[0\]"] \
        "noise v(cmp_outp, cmp_outn) vcmp_p dec 50 100k 10g" \
        {*}[bench::reading output_noise onoise_total]]
}

# Schematic netlists that a configuration's own netlist lacks
set bench::includes {}

proc bench::comparator_lines {level} {
    global env
    return [list "* Liltrim comparator at one seed" \
        ".include $bench::header" ".include $env(SIGNOFF_NETLIST)" \
        {*}[lmap path $bench::includes {string cat ".include " $path}] \
        ".option num_threads=1 sparse" "vdd vdd 0 {vdd}" {*}[bench::comparator_circuit $level] \
        ".control" "set num_threads=1" {*}[bench::comparator_control $level] ".endc" ".end"]
}

# Offset and noise of the comparator at this seed
proc bench::comparator {dir level {name comparator}} {
    set log [bench::ngspice $dir $name [bench::comparator_lines $level]]
    return [bench::comparator_values [bench::readings $log] $log]
}

# Offset and noise from the comparator's readings
proc bench::comparator_values {values log} {
    foreach name {output_zero input_zero output_one input_one comparator_gain output_noise} {
        if {![dict exists $values $name]} {
            error "comparator: no $name in $log"
        }
    }
    set slope [expr {([dict get $values output_one] - [dict get $values output_zero])
        / ([dict get $values input_one] - [dict get $values input_zero])}]
    set gain [dict get $values comparator_gain]
    if {$slope < 2 || $gain < 2 || [dict get $values output_noise] <= 0} {
        error "comparator: gain $slope at DC and $gain at 100 kHz, or output noise\
            [dict get $values output_noise] is not plausible, see $log"
    }
    dict set values comparator_offset [expr {[dict get $values input_zero] - [dict get $values output_zero] / $slope}]
    dict set values comparator_noise [expr {[dict get $values output_noise] / $gain}]
    return $values
}

# Write the model's parameter file
proc bench::write_parameters {path parameters} {
    set handle [open $path w]
    puts $handle "# Liltrim model parameters, written by the bench from transistor readings"
    dict for {name value} $parameters {
        if {[llength $value] > 1} {
            foreach {index number} $value {
                puts $handle [format "%s %d %.9e" $name $index $number]
            }
        } else {
            puts $handle [format "%s %.9e" $name $value]
        }
    }
    close $handle
}

# Run the model: full trim, readout, write-back, untrimmed and trimmed transfers
# With held codes the model skips its trim and converts with those codes, as a part trimmed
# elsewhere does. The image is compiled once a run folder.
proc bench::model {dir parameters {held {}}} {
    set root $bench::root
    set image [file join $dir model.vvp]
    if {![file exists $image]} {
        puts "bench: compiling the model"
        if {[catch {exec iverilog -g2012 -o $image [file join $root rtl liltrim_trim.sv] \
                [file join $root model liltrim_model.sv] [file join $root tb model_run.sv] 2>@1} message]
                || ![file exists $image]} {
            file delete -force $image
            error "model: iverilog failed: $message"
        }
    }
    set arguments [list +liltrim_params=$parameters]
    if {[llength $held] > 0} {
        lappend arguments +liltrim_codes=[bench::code_word $held]
    }
    puts "bench: running the model"
    set log [file rootname $parameters].log
    if {[catch {exec vvp -n $image {*}$arguments > $log 2>@1}]} {
        error "model: simulation failed, see $log"
    }
    set codes [dict create]
    set transfer [dict create untrimmed {} trimmed {}]
    set handle [open $log r]
    set done 0
    while {[gets $handle line] >= 0} {
        if {[regexp {^code (\d+) (\d+)$} $line -> segment code]} {
            dict set codes $segment $code
        } elseif {[regexp {^(untrimmed|trimmed) (\d+) (\S+)$} $line -> state code value]} {
            dict lappend transfer $state [dac::number $value "model $state $code"]
        } elseif {$line eq "model: done"} {
            set done 1
        } elseif {[regexp -nocase {fatal|error} $line]} {
            error "model: $line"
        }
    }
    close $handle
    if {!$done || [dict size $codes] != 15} {
        error "model: run incomplete ([dict size $codes] codes), see $log"
    }
    foreach state {untrimmed trimmed} {
        if {[llength [dict get $transfer $state]] != 1024} {
            error "model: [llength [dict get $transfer $state]] $state levels of 1024, see $log"
        }
    }
    return [dict create codes $codes transfer $transfer]
}

# Trim codes of the fifteen segments as the hex word of trim_code, segment k at bits 6k-1 to 6k-6
proc bench::code_word {codes} {
    set word 0
    for {set k 1} {$k <= 15} {incr k} {
        if {![dict exists $codes $k]} {
            error "model: no held code for segment $k"
        }
        set code [dict get $codes $k]
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "model: held code '$code' of segment $k is not a 6-bit code"
        }
        set word [expr {$word | ($code << (6 * ($k - 1)))}]
    }
    return [format %023llx $word]
}

# Trim with the model from the array's parameters and the comparator at this seed, or convert
# with held codes
proc bench::trim {dir parameters comparator seed {name model} {held {}}} {
    dict set parameters comparator_offset [dict get $comparator comparator_offset]
    dict set parameters comparator_noise [dict get $comparator comparator_noise]
    dict set parameters noise_seed [expr {$seed + 1}]
    set path [file join $dir $name.params]
    bench::write_parameters $path $parameters
    return [bench::model $dir $path $held]
}

# DNL of the fifteen major carries from a list of levels by code
proc bench::carry_dnl {levels} {
    set lsb [dac::lsb [dict get $levels 0] [dict get $levels 1023]]
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend result [dac::step_dnl [dict get $levels [expr {64 * $k - 1}]] [dict get $levels [expr {64 * $k}]] $lsb]
    }
    return $result
}

# Levels by code from a full transfer
proc bench::levels {transfer} {
    set result [dict create]
    set code 0
    foreach value $transfer {
        dict set result $code $value
        incr code
    }
    return $result
}

# Codes of the carries and both ends
proc bench::carry_codes {} {
    set codes {0 1023}
    for {set k 1} {$k <= 15} {incr k} {
        lappend codes [expr {64 * $k - 1}] [expr {64 * $k}]
    }
    return $codes
}
