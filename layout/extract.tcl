# QVCO core extraction

# Extract the flat core with wiring capacitance only
gds read qvco_core.gds
load qvco_core
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o qvco_core.ext.spice

# Write identical parallel devices as one instance with m = count. The
# kit's models give exactly the same currents and admittances for m = 140 as
# for 140 instances, and ngspice spends minutes a nanosecond on the 560
# varactor units one by one. Magic's own merge sums junction areas across
# fingers of either orientation, and changed the oscillation, so it is not used.
# MOS fingers also get mult = count, which the kit's models take as the unit
# count of their mismatch, as the schematic symbols write it. The varactor's
# unit count for mismatch is its vm, which the sign-off match of an
# extraction does not accept, so its 140 units share one mismatch draw here.
set file [open qvco_core.ext.spice]
set lines [split [read $file] "\n"]
close $file
set groups [dict create]
set kept {}
foreach line $lines {
    if {[regexp {^X\S+ (.* sky130_fd_pr__(cap_var_lvt|[np]fet_01v8) .*)$} $line -> device]} {
        dict incr groups $device
    } elseif {[string match ".ends*" $line]} {
        set n 0
        dict for {device count} $groups {
            if {[string match "*fet_01v8*" $device]} {
                lappend kept "XM[incr n] $device mult=$count m=$count"
            } else {
                lappend kept "XM[incr n] $device m=$count"
            }
        }
        lappend kept $line
    } else {
        lappend kept $line
    }
}
set file [open qvco_core.pex.spice w]
puts $file [join $kept "\n"]
close $file
puts "extract: [tcl::mathop::+ {*}[dict values $groups]] devices as [dict size $groups] instances"
quit -noprompt
