# Korvane trim logic: the stock flow's SYNTH_CANONICALIZE_TCL (flow/config.mk), run in yosys
# after elaboration. OpenROAD's Verilog reader stops at 'input signed [15:0] sample;' (STA-0171),
# which yosys writes for the RTL's signed port. Every operator already carries its own
# signedness as a cell parameter once elaborated, so the wires' 'signed' flag is dropped: the
# design is written as RTLIL, the flag struck from its wire lines, and the design read back.
set rtlil $::env(OBJECTS_DIR)/korvane_elaborated.rtlil
write_rtlil $rtlil
set fh [open $rtlil r]
set text [read $fh]
close $fh
set count [regsub -all -line {^(\s*wire\M.*?) signed\M} $text {\1} text]
set fh [open $rtlil w]
puts -nonewline $fh $text
close $fh
puts "unsigned_ports.tcl: 'signed' dropped from $count wires"
design -reset
read_rtlil $rtlil
