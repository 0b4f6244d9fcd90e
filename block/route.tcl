# usage: openroad -exit -no_init block/route.tcl, from the project's root, with PDK_ROOT set
# writes build/block/final.odb and final.def; the Makefile streams the GDS from the DEF
set out build/block
set threads [expr {[info exists ::env(BLOCK_THREADS)] ? $::env(BLOCK_THREADS) : 2}]
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

set site_width 0.48
set slice_height 7.56
set rows 10
set row_sites 200
# The tap/end columns start every 40 sites (19.2 um), and the last one closes the row's right end.
set tap_sites 3
set tap_pitch_sites 40
# supply stripe centres and width within the tap/end slice, from the slice template
set tap_vss_x 0.36
set tap_vdd_x 1.08
set stripe_width 0.40
# room between core and die for the IO pins
set margin_x 4.80
set margin_y 7.56

file mkdir $out
set_thread_count $threads

# libraries and netlist
read_lef $tech_lef
read_lef lef/ogslice_site.lef
foreach lef [lsort [glob lef/ogslice_*.lef]] {
    if {[file tail $lef] ne "ogslice_site.lef"} {
        read_lef $lef
    }
}
read_verilog block/ogslice_block.v
link_design ogslice_block

# floorplan
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $slice_height}]
set core [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
set die [list 0 0 [expr {2 * $margin_x + $core_width}] [expr {2 * $margin_y + $core_height}]]
initialize_floorplan -site ogslice_slice -die_area $die -core_area $core

# Metal2 and Metal4 tracks run on the site centres, where the slices' Metal2 pin stubs lie.
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset [expr {fmod($margin_x + $site_width / 2, 0.48)}] -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset [expr {fmod($margin_x + $site_width / 2, 0.48)}] -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc dbu {microns} {
    return [expr {round($microns * $::dbu)}]
}
proc place {inst row site orient} {
    set origin [$row getOrigin]
    $inst setOrient $orient
    $inst setLocation [expr {[lindex $origin 0] + [dbu [expr {$site * $::site_width}]]}] [lindex $origin 1]
    $inst setPlacementStatus FIRM
}

# Tap/end columns at the same x in every row. tapcell staggers its interior taps from row to row, and the
# Metal4 stripes must meet a tap/end slice in every row, so the script places every column itself.
set columns {}
for {set site 0} {$site + $tap_sites < $row_sites} {incr site $tap_pitch_sites} {
    lappend columns $site
}
lappend columns [expr {$row_sites - $tap_sites}]
set tap_master [[ord::get_db] findMaster ogslice_tapend]
set row_index 0
foreach row [$block getRows] {
    foreach site $columns {
        place [odb::dbInst_create $block $tap_master [format "tap_%d_%d" $row_index $site]] $row $site \
            [$row getOrient]
    }
    incr row_index
}

# Design review case O2: the two first latches stand against both sides of the second tap/end column, the
# nearest that a clocked slice can come to a stripe, with their clock spines on the column's side.
set column [lindex $columns 1]
set row [lindex [$block getRows] 0]
set latch_master [[ord::get_db] findMaster ogslice_dice_latch_1]
set latch_sites [expr {round([$latch_master getWidth] / [dbu $site_width])}]
foreach name {latch_00 latch_01} site [list [expr {$column + $tap_sites}] [expr {$column - $latch_sites}]] \
        orient {R0 MY} {
    place [$block findInst $name] $row $site $orient
}

# supply nets and the Metal4 stripes over the tap/end columns
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set metal4 [[ord::get_db_tech] findLayer Metal4]
set low [dbu $margin_y]
set high [dbu [expr {$margin_y + $core_height}]]
foreach name {VDD VSS} centre [list $tap_vdd_x $tap_vss_x] {
    set net [$block findNet $name]
    $net setSpecial
    set wire [odb::dbSWire_create $net ROUTED]
    set term [odb::dbBTerm_create $net $name]
    $term setIoType INOUT
    $term setSigType [expr {$name eq "VDD" ? "POWER" : "GROUND"}]
    set pin [odb::dbBPin_create $term]
    foreach site $columns {
        set x [expr {$margin_x + $site * $site_width + $centre}]
        set left [dbu [expr {$x - $stripe_width / 2}]]
        set right [dbu [expr {$x + $stripe_width / 2}]]
        odb::dbSBox_create $wire $metal4 $left $low $right $high STRIPE
        if {$site == [lindex $columns 0]} {
            odb::dbBox_create $pin $metal4 $left $low $right $high
        }
    }
    $pin setPlacementStatus FIRM
}

# IO pins on Metal3 at the left and right edges and on Metal4 at the top and bottom, clear of the stripes
set excluded {}
foreach site $columns {
    set left [expr {$margin_x + $site * $site_width - 0.48}]
    set right [expr {$margin_x + ($site + $tap_sites) * $site_width + 0.48}]
    lappend excluded -exclude "top:$left-$right" -exclude "bottom:$left-$right"
}
place_pins -hor_layers Metal3 -ver_layers Metal4 -min_distance 0.96 {*}$excluded

# placement
global_placement -skip_io -density 0.75
detailed_placement
filler_placement {ogslice_fill_4 ogslice_fill_2 ogslice_fill_1}
check_placement -verbose

# routing, bounded by the router's iteration count
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -droute_end_iter 64 -output_drc $out/route_drc.rpt -verbose 0

write_db $out/final.odb
write_def $out/final.def

# figures
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![string match ogslice_fill_* [$master getName]]} {
        incr cells
        set cell_area [expr {$cell_area + [$master getWidth] * double([$master getHeight])}]
    }
}
set signals {}
foreach net [$block getNets] {
    if {![$net isSpecial]} {
        lappend signals [$net getName]
    }
}
report_wire_length -net [get_nets $signals] -detailed_route -file $out/wire_length.rpt
set stream [open $out/wire_length.rpt]
set wire_length 0
foreach {all length} [regexp -all -inline -line {^drt: \S+ ([0-9.]+) \d+$} [read $stream]] {
    set wire_length [expr {$wire_length + $length}]
}
close $stream
if {$wire_length == 0} {
    error "route.tcl: no routed wire length in $out/wire_length.rpt"
}
set core_area [expr {$core_width * $core_height}]
puts [format "block: die %.2f x %.2f um, core %.2f x %.2f um" [lindex $die 2] [lindex $die 3] $core_width $core_height]
puts [format "block: %d cells and tap/end slices, %d instances with fill" $cells [llength [$block getInsts]]]
puts [format "block: utilisation %.1f %% of the core without fill" [expr {100.0 * $cell_area / $dbu / $dbu / $core_area}]]
puts [format "block: routed wire length %.1f um" $wire_length]
