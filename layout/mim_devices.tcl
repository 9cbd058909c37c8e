package require json

set folder build/layout/devices
file mkdir $folder

set channel [open design/plan.json]
set plan [json::json2dict [read $channel]]
close $channel

source layout/devices.tcl

set model [dict get $plan model]
set unit_w [dict get $plan unit w_um]
set unit_l [dict get $plan unit l_um]

# cap_array.py looks each piece up by this name; the length keeps the plan's 5 nm grid.
proc mim_name {model w l} {
    return [string map {. p} [format "%s_w%.3f_l%.3f" $model $w $l]]
}

# The generator's own defaults otherwise: one capacitor, both plates contacted, no dummy.
proc write_mim {folder name model w l} {
    set generator sky130::${model}
    set parameters [generator_parameters $generator [dict create w $w l $l nx 1 ny 1]]
    if {[dict get $parameters l] != $l || [dict get $parameters w] != $w} {
        puts stderr "$name: the generator changed $w x $l um to [dict get $parameters w] x [dict get $parameters l] um"
    }
    draw_generated $name $generator $parameters

    # The generator grows the plate by l/2 each way from the origin, and Magic rounds each half to
    # its 5 nm grid, so an odd multiple of 5 nm comes out 5 nm long. Trim that row off the top edge
    # to keep the planned length, which the layout script checks.
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    box values -100um -100um 100um 100um
    select area mimcap
    lassign [select bbox] left bottom right top
    select clear
    set planned [expr {round($l * $per_um)}]
    if {$top - $bottom == $planned + 1} {
        box values $left [expr {$top - 1}] $right $top
        erase mimcap
    }
    write_gds $folder $name
}

# UNIT AND ODD PIECES
set lengths [list $unit_l]
dict for {capacitor entry} [dict get $plan capacitors] {
    set piece [dict get $entry piece_um]
    if {$piece ne "null" && [format %.3f $piece] ni [lmap length $lengths {format %.3f $length}]} {
        lappend lengths $piece
    }
}
foreach length $lengths {
    write_mim $folder [mim_name $model $unit_w $length] $model $unit_w $length
}

quit -noprompt
