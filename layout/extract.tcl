crashbackups stop
drc off
gds read ring_vco.gds
load ring_vco
flatten flat
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# parallel units of equal size and nets become one device with m set, which simulates as drawn in
# about half the time of Magic's unmerged netlist (ring_alone at tt, 16 s against 30 s)
ext2spice merge conservative
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice

# a flattened cell has no ports, so the schematic's order is written in
set stream [open flat.spice]
set text [read $stream]
close $stream
if {![regsub -line {^\.subckt flat$} $text {.subckt ring_vco vdd vss vtune band0 band1 band2 band3 ibias en hold osc} text]} {
    error "flat.spice has no .subckt flat"
}
set stream [open ring_vco.spice w]
puts -nonewline $stream $text
close $stream
quit -noprompt
