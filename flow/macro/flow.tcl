# OpenROAD run: the 16x16 tile as a macro beside sky130_fd_sc_hd flops, placed and routed
set platform $::env(FLOW_HOME)/platforms/sky130hd
set here [file dirname [file normalize [info script]]]
set out $::env(MACRO_FLOW_OUT)
set macro_inst sram
file mkdir $out
set summary [open $out/summary.txt w]
proc figure {key value} {
  puts $::summary "$key $value"
  flush $::summary
  puts "macro-flow: $key $value"
}

set_thread_count [expr {[info exists ::env(MACRO_FLOW_THREADS)] ? $::env(MACRO_FLOW_THREADS) : 2}]

# views
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lef $::env(MACRO_LEF) { read_lef $lef }
read_liberty $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty $::env(MACRO_LIB)
read_verilog $here/macro_demo.v
link_design macro_demo
read_sdc $here/macro_demo.sdc
source $platform/setRC.tcl
set_dont_use {sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_*}

# floorplan
initialize_floorplan -die_area {0 0 200 140} -core_area {5.52 5.44 194.58 134.64} -site unithd
source $platform/make_tracks.tcl

# The tile's pins are off the routing grid, so place_macro can snap only some of them to
# tracks and warns (MPL-0002); the tile is placed where it stands unless MACRO_FLOW_SNAP=1.
set block [ord::get_db_block]
set tile [$block findInst $macro_inst]
if {[info exists ::env(MACRO_FLOW_SNAP)] && $::env(MACRO_FLOW_SNAP)} {
  place_macro -macro_name $macro_inst -location {70.22 40.8} -orientation R0
  $tile setPlacementStatus FIRM
} else {
  place_inst -name $macro_inst -location {70.22 40.8} -orientation R0 -status FIRM
}

# rows cut 10 um around the tile, taps as the platform places them
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1 \
  -halo_width_x 10 -halo_width_y 10

# The tile's VDD and VSS go on nets of their own, which this run leaves unrouted: the
# tile runs at 3.3 V and must stay off the 1.8 V grid of the rows.
add_global_connection -net VDD_TILE -inst_pattern "^${macro_inst}\$" -pin_pattern {^VDD$} -power
add_global_connection -net VSS_TILE -inst_pattern "^${macro_inst}\$" -pin_pattern {^VSS$} -ground

# standard-cell power grid
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# placement; check_placement stops the run with an error on any violation
global_placement -skip_io -density 0.6
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
estimate_parasitics -placement
repair_design
detailed_placement
optimize_mirroring
check_placement -verbose
figure placement_check_placed 0

# global route, with the platform's layers
set ::env(MIN_ROUTING_LAYER) met1
set ::env(MIN_CLK_ROUTING_LAYER) met3
set ::env(MAX_ROUTING_LAYER) met5
source $platform/fastroute.tcl
pin_access
global_route -congestion_report_file $out/congestion.rpt -verbose
figure antenna_violations_global_route [check_antennas -report_file $out/antenna_grt.rpt]

# detailed route
detailed_route -output_drc $out/route_drc.rpt -verbose 1 -or_seed 1
figure drc_violations [detailed_route_num_drvs]
figure routed [design_is_routed]

# fill and the checks of the routed block
filler_placement {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8}
check_placement -verbose
figure placement_check_final 0
figure antenna_violations [check_antennas -report_file $out/antenna.rpt]
figure power_grid_VDD_open [catch {check_power_grid -net VDD -error_file $out/pdn_VDD.rpt}]
figure power_grid_VSS_open [catch {check_power_grid -net VSS -error_file $out/pdn_VSS.rpt}]
figure floating_nets [llength [rsz::find_floating_nets]]
figure floating_pins [llength [rsz::find_floating_pins]]

# the tile's supply pins on its own nets, none on the rows' grid
set supply_on_tile_nets 0
foreach {pin net_name} {VDD VDD_TILE VSS VSS_TILE} {
  set net [[$tile findITerm $pin] getNet]
  if {$net ne "NULL" && [$net getName] eq $net_name} { incr supply_on_tile_nets }
}
figure macro_supply_pins_on_tile_nets $supply_on_tile_nets

# pins of the tile on a routed net with another pin
set routed_pins 0
foreach term [$tile getITerms] {
  set net [$term getNet]
  if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] ne "NULL"} { incr routed_pins }
}
figure macro_pins_routed $routed_pins

# cells
set logic 0
set taps 0
set fillers 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {[$inst getName] eq $macro_inst} {
  } elseif {[string match sky130_fd_sc_hd__tapvpwrvgnd* $master]} {
    incr taps
  } elseif {[string match sky130_fd_sc_hd__fill_* $master]} {
    incr fillers
  } else {
    incr logic
  }
}
figure logic_cells $logic
figure tap_cells $taps
figure filler_cells $fillers
report_wire_length -net [get_nets *] -detailed_route -summary

# timing on extracted parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
figure timing_setup_problems [expr {![check_setup -verbose]}]
report_checks -path_delay max -through [get_pins $macro_inst/PRE_N] -fields {slew cap input} -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -violators
figure paths_through_precharge_arc [llength [find_timing_paths -through [get_pins $macro_inst/PRE_N] \
  -path_delay max -group_path_count 10 -endpoint_path_count 1]]
figure max_slew_violations [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]
figure setup_violations [sta::endpoint_violation_count max]
figure hold_violations [sta::endpoint_violation_count min]
figure worst_setup_slack_ns [format %.3f [sta::worst_slack -max]]
figure worst_hold_slack_ns [format %.3f [sta::worst_slack -min]]
report_design_area

write_db $out/macro_demo.odb
write_def $out/macro_demo.def
figure finished 1
close $summary
