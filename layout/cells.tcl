# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cells.tcl
# with CELLS_LIST (lines of cell name, kit device and parameters), CELLS_OUT (a folder for the GDS files) and
# CELLS_RUN (an empty run folder) in the environment.

set out [file normalize $::env(CELLS_OUT)]
set list [file normalize $::env(CELLS_LIST)]

# a cell of the same name left on disk would be loaded in place of a new one
cd $::env(CELLS_RUN)

set stream [open $list]
set lines [split [read $stream] "\n"]
close $stream

foreach line $lines {
    if {[llength $line] != 3} { continue }
    lassign $line name device parameters
    load $name -force
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device device {*}$parameters
    gds write $out/$name.gds
}
quit -noprompt
