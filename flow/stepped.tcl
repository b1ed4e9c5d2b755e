# The block with every lane wired as lane 0, read back for the antenna check, the database, the
# netlist and the wires' parasitics. make block runs it after python -m dovetail.block.lanes step.

set out build/block
source flow/libraries.tcl
read_def $out/dovetail_block.def

# antennas on the final wires, from the tech LEF's OXIDE1 ratios and the cells' antenna figures
set antenna_report $out/antenna.rpt
file delete -force $antenna_report
set violations [check_antennas -verbose -report_file $antenna_report]
if {![file exists $antenna_report]} {
    error "check_antennas wrote no report at $antenna_report"
}
if {$violations != 0} {
    error "check_antennas found $violations violating nets, see $antenna_report"
}

write_db $out/dovetail_block.odb
write_verilog $out/dovetail_block.v

# the kit's OpenRCX rules, for the lane's wires in the skew bench
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
write_spef $out/dovetail_block.spef
