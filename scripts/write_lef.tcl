# usage: magic -dnull -noconsole -rcfile MAGICRC scripts/write_lef.tcl CELL GDS OUT_FOLDER
set cell [lindex $argv end-2]
set gds [lindex $argv end-1]
set out [lindex $argv end]

gds readonly true
gds read $gds
load $cell
select top cell

# every text label on a metal becomes a port; supplies get their use
port makeall
set supplies {VDD power VSS ground}
foreach {net use} $supplies {
    if {![catch {port $net index}]} {
        port $net use $use
        port $net class inout
    }
}

property LEFclass "CORE"
property LEFsite "ogslice_slice"
property LEFsymmetry "X Y"
property FIXED_BBOX [property FIXED_BBOX]

lef write $out/$cell.lef -toplayer
quit -noprompt
