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
# unit count for mismatch is its vm, not m, so a second file writes each
# varactor with vm = count, in which the 140 units spread their mismatch as
# the schematic's VM does; the macro's benches simulate that file, against
# the LVS netlist written the same way (mk/layout.mk). The kit's model
# scales its charge and gate resistance by vm but not its two 0.15 fF
# terminal capacitors to the substrate (c3 and c4 of
# sky130_fd_pr__cap_var_lvt), which 140 units carry 140 times, so that file
# adds the other count - 1 of each as a capacitor.
set unit_cap 0.15e-15
set file [open qvco_core.ext.spice]
set lines [split [read $file] "\n"]
close $file
set groups [dict create]
set kept {}
set units {}
foreach line $lines {
    if {[regexp {^X\S+ (.* sky130_fd_pr__(cap_var_lvt|[np]fet_01v8) .*)$} $line -> device]} {
        dict incr groups $device
    } elseif {[string match ".ends*" $line]} {
        set n 0
        dict for {device count} $groups {
            if {[string match "*fet_01v8*" $device]} {
                lappend kept "XM[incr n] $device mult=$count m=$count"
                lappend units "XM$n $device mult=$count m=$count"
            } else {
                lappend kept "XM[incr n] $device m=$count"
                lappend units "XM$n $device vm=$count"
                lassign $device gate well substrate
                set extra [format %.6g [expr {($count - 1) * $unit_cap}]]
                lappend units "CU${n}g $gate $substrate $extra" "CU${n}w $well $substrate $extra"
            }
        }
        lappend kept $line
        lappend units $line
    } else {
        lappend kept $line
        lappend units $line
    }
}
set file [open qvco_core.pex.spice w]
puts $file [join $kept "\n"]
close $file
set file [open qvco_core.units.pex.spice w]
puts $file [join $units "\n"]
close $file
puts "extract: [tcl::mathop::+ {*}[dict values $groups]] devices as [dict size $groups] instances"
quit -noprompt
