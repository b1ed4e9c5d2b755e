# The block with every lane wired as lane 0, read back for the database, the netlist and the
# wires' parasitics. make block runs it after python -m dovetail.block.lanes step.

set out build/block
source flow/libraries.tcl
read_def $out/dovetail_block.def

write_db $out/dovetail_block.odb
write_verilog $out/dovetail_block.v

# the kit's OpenRCX rules, for the lane's wires in the skew bench
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
write_spef $out/dovetail_block.spef
