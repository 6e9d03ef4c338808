# One Cf unit of the TIA's array alone (the kit's cap_mim_m3_1 generator at the schematic's side),
# for make mim_overlap: what Magic's extraction adds beside a lone MIM device.
source [file join [file dirname [info script]] paint.tcl]
gen unit sky130_fd_pr__cap_mim_m3_1 [list w $::env(CU) l $::env(CU)]
load lone
box values 0 0 0 0
getcell unit child 0 0
save lone
writeall force
select top cell
gds write lone.gds
quit -noprompt
