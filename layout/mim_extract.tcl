# Extracts lone.gds flat as signoff does (capacitance only, every coupling kept), for make
# mim_overlap; the tech file is the magicrc's.
drc off
gds read lone.gds
load lone
flatten flat
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt
