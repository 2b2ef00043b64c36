# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/unit.tcl
# with UNIT_OUT (GDS path), UNIT_RUN (an empty run folder), UNIT_WF (finger width, um), UNIT_NF (fingers) and
# UNIT_L (length, um) in the environment.

set out [file normalize $::env(UNIT_OUT)]
set finger_width $::env(UNIT_WF)
set fingers $::env(UNIT_NF)
set length $::env(UNIT_L)

# a cell of the same name left on disk would be loaded in place of a new one
cd $::env(UNIT_RUN)

# one device, gates contacted at the top only
load pair_unit -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt device \
    w $finger_width l $length nf $fingers guard 0 topc 1 botc 0 \
    viasrc 100 viadrn 100 viagate 100 full_metal 1

gds write $out
quit -noprompt
