# ==============================================================================
# flow.tcl : OpenROAD place and route of a lustick block
# ==============================================================================

set block        $env(BLOCK)
set block_dir    $env(BLOCK_DIR)
set platform_dir $env(PLATFORM_DIR)
set out_dir      $env(OUT_DIR)
set corner       $env(CORNER)

source $block_dir/config.tcl

set started [clock seconds]

proc stage {name} {
  puts "\n=== $name [clock format [clock seconds] -format %H:%M:%S] ==="
}

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------
stage read
read_lef $platform_dir/lef/sg13g2_tech.lef
read_lef $platform_dir/lef/lustick_site.lef
foreach lef [lsort [glob $platform_dir/lef/lustick_*.lef]] {
  if {[file tail $lef] ne "lustick_site.lef"} {
    read_lef $lef
  }
}
read_liberty $platform_dir/lib/lustick_$corner.lib
read_verilog $block_dir/$block.v
link_design $block
set clock_period 2.0
read_sdc $block_dir/$block.sdc

# ------------------------------------------------------------------------------
# floorplan, taps and power
# ------------------------------------------------------------------------------
stage floorplan
initialize_floorplan -site lustick_site -die_area $die_area -core_area $core_area
source $platform_dir/tracks.tcl
source $platform_dir/tapcell.tcl
source $platform_dir/pdn.tcl
pdngen

# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------
stage place
global_placement -density 0.60 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
detailed_placement

# A cell wider than 37 sites in the first or last row would reach past the
# 19 um between its taps; tapcell's 18 um pieces should keep it out.
set db_block [ord::get_db_block]
set row_ys {}
foreach row [$db_block getRows] {
  lappend row_ys [lindex [$row getOrigin] 1]
}
set outer [list [tcl::mathfunc::min {*}$row_ys] [tcl::mathfunc::max {*}$row_ys]]
set widest [expr {37 * [[[lindex [$db_block getRows] 0] getSite] getWidth]}]
foreach inst [$db_block getInsts] {
  set y [lindex [$inst getOrigin] 1]
  if {[[$inst getMaster] getWidth] > $widest && [lsearch $outer $y] >= 0} {
    puts "flow: [$inst getName] is wider than 37 sites and placed in an outer row"
    exit 1
  }
}
filler_placement -prefix fill_ {lustick_fill_4 lustick_fill_2 lustick_fill_1}
check_placement -verbose

# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
stage route
set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route -output_drc $out_dir/route_drc.rpt -verbose 0 -or_seed 1
if {![design_is_routed]} {
  puts "flow: the design has unrouted nets"
  exit 1
}
set report [open $out_dir/route_drc.rpt]
set violations [regexp -all -line {^\s*violation type} [read $report]]
close $report
if {$violations != 0} {
  puts "flow: detailed routing left $violations violations"
  exit 1
}

# ------------------------------------------------------------------------------
# parasitics and outputs
# ------------------------------------------------------------------------------
stage write
extract_parasitics -ext_model_file $platform_dir/rcx_patterns.rules
write_spef    $out_dir/$block.spef
write_def     $out_dir/$block.def
write_verilog $out_dir/$block.v
write_db      $out_dir/$block.odb
set elapsed [expr {[clock seconds] - $started}]
puts "flow: $block routed with no violations, [llength [$db_block getInsts]] instances, $elapsed s"
