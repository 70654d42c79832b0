# ----------------------------------------------------------------------
# extract.tcl  C-only extraction of one kit cell with Magic
# ----------------------------------------------------------------------
# The kit's magicrc leaves ext2spice cthresh at 2 fF, which drops every
# wiring capacitor of a small cell, so both thresholds are set here, after
# "ext2spice lvs", which would otherwise raise them again.
drc off
load @LAYOUT@
select top cell

# capacitance only
extract path @FOLDER@
extract no resistance
extract all

# subcircuit with every capacitor kept
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -p @FOLDER@ -o @OUTPUT@

puts stdout "iffy-extract done"
quit -noprompt
