# Place and route of dovetail_block: four pad lanes at the pad pitch and an observation lane.
# make block runs it from the project's root, after writing build/block/lane.tcl.

set out build/block
file mkdir $out
source flow/libraries.tcl
read_verilog flow/dovetail_block.v
link_design dovetail_block

# the pad's width from the kit's I/O LEF, the row height from the slice
source $out/lane.tcl

# one row between two routing margins of one row height each
set lanes 4
set observe_width 40.0
set block_width [expr {$lanes * $lane_width + $observe_width}]
set row_y $row_height

initialize_floorplan -site dovetail_site \
    -die_area [list 0 0 $block_width [expr {3 * $row_height}]] \
    -core_area [list 0 $row_y $block_width [expr {2 * $row_height}]]

make_tracks Metal1 -x_offset 0.25 -x_pitch 0.50 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.25 -x_pitch 0.50 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.25 -x_pitch 0.50 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.25 -x_pitch 0.50 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.25 -x_pitch 0.50 -y_offset 0.21 -y_pitch 0.42

# Fixed sites, the same in every lane. The matching delay's output and the 1.2 V taper's input
# face each other across the abutment, and both outputs fall inside the pad's c2p span.
set lane_cells {
    tap_left     0.0 R0
    levelup      2.0 MY
    tap_middle  14.0 R0
    delay       16.0 R0
    taper_lv    37.5 R0
    taper_hv    41.5 MY
    tap_right   53.0 R0
}
set observe_cells {
    tap_left    10.0 R0
    inv_lv      12.0 R0
    levelup     14.0 R0
    inv_hv      26.0 R0
    tap_right   28.0 R0
}

proc place_group {prefix cells x0 y0} {
    foreach {name x orientation} $cells {
        place_inst -name $prefix/$name -location [list [expr {$x0 + $x}] $y0] \
            -orientation $orientation -status FIRM
    }
}

for {set lane 0} {$lane < $lanes} {incr lane} {
    place_group lane$lane $lane_cells [expr {$lane * $lane_width}] $row_y
}
place_group observe $observe_cells [expr {$lanes * $lane_width}] $row_y

# every gap is a whole number of fill cells, so the bands and rails run unbroken
filler_placement dovetail_fill
check_placement -verbose

# pins: D on the core side, PU and PD on the pad side, above c2p
proc edge_pin {name x y} {
    place_pin -pin_name $name -layer Metal2 -location [list $x $y] -pin_size {0.20 0.60} \
        -force_to_die_boundary -placed_status
}

set top [expr {3 * $row_height}]
for {set lane 0} {$lane < $lanes} {incr lane} {
    set x0 [expr {$lane * $lane_width}]
    edge_pin "D\[$lane\]" [expr {$x0 + 13.75}] $top
    edge_pin "PD\[$lane\]" [expr {$x0 + 40.25}] 0
    edge_pin "PU\[$lane\]" [expr {$x0 + 40.75}] 0
}
set x0 [expr {$lanes * $lane_width}]
edge_pin OBSERVE_IN [expr {$x0 + 12.25}] $top
edge_pin OBSERVE_OUT [expr {$x0 + 27.75}] 0

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDIO -pin_pattern {^VDDIO$} -power
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDIO
define_pdn_grid -name grid -voltage_domains CORE -pins Metal5

add_pdn_stripe -grid grid -layer Metal1 -width 0.60 -followpins -nets {VDD VSS}
add_pdn_stripe -grid grid -layer Metal3 -width 1.00 -pitch $row_height -offset [expr {$row_height / 2}] \
    -nets VDDIO

# Metal4 straps only over the fill at 60 to 70 um of each lane, because pdngen drops its via
# stacks on the rails without looking at the cells' own Metal2 and Metal3
add_pdn_stripe -grid grid -layer Metal4 -width 2.0 -pitch $lane_width -offset 61.0 -nets VDD
add_pdn_stripe -grid grid -layer Metal4 -width 2.0 -pitch $lane_width -offset 65.0 -nets VSS
add_pdn_stripe -grid grid -layer Metal4 -width 2.0 -pitch $lane_width -offset 69.0 -nets VDDIO

add_pdn_stripe -grid grid -layer Metal5 -width 2.0 -pitch $row_height -offset 3.0 -nets VSS -extend_to_boundary
add_pdn_stripe -grid grid -layer Metal5 -width 2.0 -pitch $row_height -offset 7.56 -nets VDDIO -extend_to_boundary
add_pdn_stripe -grid grid -layer Metal5 -width 2.0 -pitch $row_height -offset 12.12 -nets VDD -extend_to_boundary

add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen

# routing
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -or_seed 7 -droute_end_iter 64

# The router takes each lane its own way, so make block copies lane 0's wires into the
# others (python -m dovetail.block.lanes step) and flow/stepped.tcl reads the result back.
write_def $out/routed.def
