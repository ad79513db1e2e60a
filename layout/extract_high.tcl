# Liltrim core resistive extraction, high-resistance style

# The sign-off extracts with the kit's default style at every corner; this script takes the
# style with high wire and via resistance (ngspice(hrhc)) for the slow corner's record.
set gds build/layout/liltrim_core.gds
set out build/rc_high
file mkdir $out
crashbackups stop
drc off
gds read $gds
load liltrim_core
select top cell
expand

# Flatten, so that every wire is one piece for the resistance extraction
flatten liltrim_core_flat
load liltrim_core_flat
cellname delete liltrim_core
cellname rename liltrim_core_flat liltrim_core
load liltrim_core
select top cell
cd $out

# Extract wires as resistor networks, as the sign-off does, in the high style
extract style ngspice(hrhc)
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o liltrim_core_raw.spice
cd ../..

# Read a netlist's lines and the ports of its liltrim_core header, continuation lines included
proc ports {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -glob $lines ".subckt liltrim_core *"]
    if {$first < 0} {
        error "no liltrim_core subcircuit in $path"
    }
    set names [lrange [lindex $lines $first] 2 end]
    set last $first
    while {[string match "+*" [lindex $lines $last+1]]} {
        incr last
        lappend names {*}[string range [lindex $lines $last] 1 end]
    }
    return [list $names $lines $first $last]
}

# Give the netlist the schematic's port order
lassign [ports spice/liltrim_core.spice] order
lassign [ports $out/liltrim_core_raw.spice] found lines first last
if {[lsort $order] ne [lsort $found]} {
    puts "extract_high: ports differ from the schematic: $found"
    quit -noprompt
}
set handle [open $out/liltrim_core.spice w]
puts $handle [join [concat [lrange $lines 0 $first-1] [list ".subckt liltrim_core $order"] [lrange $lines $last+1 end]] \n]
close $handle
puts "extract_high: wrote $out/liltrim_core.spice"
quit -noprompt
