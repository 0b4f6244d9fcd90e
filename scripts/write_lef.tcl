# usage: magic -dnull -noconsole -rcfile MAGICRC scripts/write_lef.tcl CELL GDS OUT_FOLDER
# port directions are read from verilog/CELL.v beside this folder
set cell [lindex $argv end-2]
set gds [lindex $argv end-1]
set out [lindex $argv end]

gds readonly true
gds read $gds
load $cell
select top cell

# every text label on a metal becomes a port; directions come from the cell's Verilog model
port makeall
set directions {}
set model [file join [file dirname [file dirname [file normalize [info script]]]] verilog $cell.v]
set stream [open $model]
foreach {all direction name} [regexp -all -inline {\m(input|output|inout)\s+(\w+)} [read $stream]] {
    dict set directions $name $direction
}
close $stream
foreach net [dict keys $directions] {
    if {[catch {port $net index}]} {
        puts stderr "write_lef: port $net of $model has no label in $gds"
        exit 1
    }
    switch -- $net {
        VDD {port $net use power; port $net class inout}
        VSS {port $net use ground; port $net class inout}
        default {port $net use signal; port $net class [dict get $directions $net]}
    }
}

switch -glob -- $cell {
    ogslice_fill_* {property LEFclass "CORE SPACER"}
    ogslice_tapend {property LEFclass "CORE WELLTAP"}
    default {property LEFclass "CORE"}
}
property LEFsite "ogslice_slice"
property LEFsymmetry "X Y"
property FIXED_BBOX [property FIXED_BBOX]

# -pinonly: each port is its pin shapes, and the rest of its net an obstruction
lef write $out/$cell.lef -toplayer -pinonly
quit -noprompt
